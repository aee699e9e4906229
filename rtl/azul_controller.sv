// azul-rail event controller

module azul_controller (
    input  logic        en,
    input  logic        ready,
    input  logic        clk,
    input  logic        range_hi,
    input  logic        below,
    input  logic        above,
    input  logic        droop,
    output logic [63:0] unit_on,
    output logic        sel_hi,
    output logic        sel_lo
);

    localparam int PULSE_CELLS = 15;
    localparam int SETTLE_CELLS = 3;

    logic rst_n;
    assign rst_n = en & ready;

    // Integral code, last row that a droop fills, above-tick exponent
    logic [6:0] code;
    logic [2:0] step_last_row;
    logic [2:0] tick_exp;
    logic [3:0] burst_left;
    logic       bank;

    // Event pulse and the request that it serves
    logic pulse, pulse_early, serving;
    logic serve_range, serve_droop, serve_below, serve_tick_below;
    logic serve_above, serve_tick_above, serve_burst, serve_release, droop_level;

    // Requests, one flop each, cleared in reset or while the pulse serves them.
    // The serve flags of the previous pulse are still set when the next pulse
    // rises, so every use of them waits until the capture has settled.
    logic req_below, req_above, req_droop, req_tick_below, req_tick_above, req_release;
    logic clr_below, clr_above, clr_droop, clr_tick_below, clr_tick_above, clr_release, clr_real_event;

    assign clr_below      = ~rst_n | (serving & serve_below);
    assign clr_above      = ~rst_n | (serving & serve_above);
    assign clr_droop      = ~rst_n | (serving & serve_droop);
    assign clr_tick_below = ~rst_n | (serving & serve_tick_below);
    assign clr_tick_above = ~rst_n | (serving & serve_tick_above);
    assign clr_release    = ~rst_n | (serving & serve_release);

    always_ff @(posedge below or posedge clr_below)
        if (clr_below) req_below <= 1'b0;
        else           req_below <= 1'b1;

    always_ff @(posedge droop or posedge clr_droop)
        if (clr_droop) req_droop <= 1'b0;
        else           req_droop <= 1'b1;

    // Mask above from droop until the event pulse that the droop release
    // starts has ended. The release overshoot then never counts against the
    // droop edge, and an output still above the window when the mask ends
    // raises a request. The release request is set on the rising droop edge,
    // so the mask has no gap when droop falls.
    logic above_seen;
    assign above_seen = above & ~droop & ~req_release & ~(serving & serve_release);

    always_ff @(posedge droop or posedge clr_release)
        if (clr_release) req_release <= 1'b0;
        else             req_release <= 1'b1;

    always_ff @(posedge above_seen or posedge clr_above)
        if (clr_above) req_above <= 1'b0;
        else           req_above <= 1'b1;

    // Synchronise RANGE, loaded from the pin while in reset
    logic range_meta, range_sync;
    azul_load_flop range_stage1 (.clk(clk), .d(range_hi),   .load(~rst_n), .value(range_hi), .q(range_meta));
    azul_load_flop range_stage2 (.clk(clk), .d(range_meta), .load(~rst_n), .value(range_hi), .q(range_sync));

    // Watchdog on CLK
    logic below_meta, above_meta;
    logic [2:0] quiet;
    logic real_event, burst_active;

    assign real_event     = serving & (serve_below | serve_above | serve_droop);
    assign clr_real_event = ~rst_n | real_event;

    // A tick's remaining units are removed only while the output is still
    // above the window, so a burst stops once the output has come back
    assign burst_active = |burst_left & above;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            below_meta <= 1'b0;
            above_meta <= 1'b0;
        end else begin
            below_meta <= below;
            above_meta <= above;
        end

    // Count whole CLK cycles since the last comparator event
    always_ff @(posedge clk or posedge clr_real_event)
        if (clr_real_event)     quiet <= 3'd0;
        else if (quiet != 3'd4) quiet <= quiet + 3'd1;

    // Tick below after one quiet cycle, above after four. The comparator
    // must be outside at this edge and the last one, so a level that has
    // already cleared never raises a tick. The live level is sampled here on
    // purpose: a flop that resolves late only delays the request.
    always_ff @(posedge clk or posedge clr_tick_below)
        if (clr_tick_below)                             req_tick_below <= 1'b0;
        else if (below && below_meta && quiet != 3'd0) req_tick_below <= 1'b1;

    always_ff @(posedge clk or posedge clr_tick_above)
        if (clr_tick_above)                                           req_tick_above <= 1'b0;
        else if (above && above_meta && quiet == 3'd4 && !burst_active) req_tick_above <= 1'b1;

    // Serve one request a pulse: rescale, then raises, then lowers
    logic range_change, raise_req, lower_req, pending;
    assign range_change = range_sync ^ bank;
    assign raise_req    = req_droop | req_below | req_tick_below;
    assign lower_req    = req_above | req_tick_above | burst_active;
    assign pending      = range_change | raise_req | lower_req | (req_release & ~droop);

    // Event pulse: a ring of kit delay cells, high and low for one line delay.
    // Reset holds the ring still, so it never starts from an unknown state.
    azul_delay_line #(.CELLS(PULSE_CELLS), .EARLY(SETTLE_CELLS)) pulse_line (
        .in(rst_n & pending & ~pulse), .early(pulse_early), .out(pulse));

    // Serve from a few cells after the rising edge until the falling edge
    assign serving = pulse & ~pulse_early;

    // Capture on the rising edge
    always_ff @(posedge pulse or negedge rst_n)
        if (!rst_n) begin
            serve_range      <= 1'b0;
            serve_droop      <= 1'b0;
            serve_below      <= 1'b0;
            serve_tick_below <= 1'b0;
            serve_above      <= 1'b0;
            serve_tick_above <= 1'b0;
            serve_burst      <= 1'b0;
            serve_release    <= 1'b0;
            droop_level      <= 1'b0;
        end else begin
            serve_range      <= range_change;
            serve_droop      <= !range_change && req_droop;
            serve_below      <= !range_change && !req_droop && req_below;
            serve_tick_below <= !range_change && !req_droop && !req_below && req_tick_below;
            serve_above      <= !range_change && !raise_req && req_above;
            serve_tick_above <= !range_change && !raise_req && !req_above && req_tick_above;
            serve_burst      <= !range_change && !raise_req && !req_above && !req_tick_above && burst_active;
            serve_release    <= !range_change && !raise_req && !lower_req && req_release && !droop;
            droop_level      <= droop;
        end

    // Step direction: the request in flight, else the one to be served next
    logic serve_raise, serve_lower, step_up, step_down;
    assign serve_raise = serve_droop | serve_below | serve_tick_below;
    assign serve_lower = serve_above | serve_tick_above | serve_burst;
    assign step_up     = serving ? serve_raise : !range_change && raise_req;
    assign step_down   = serving ? serve_lower : !range_change && !raise_req && lower_req;

    // Form I + 1 and I - 1 ahead, saturating at 64 and 0
    logic [6:0] code_up, code_down, shown, rescaled, code_next;
    assign code_up   = code[6] ? code : code + 7'd1;
    assign code_down = (code == 7'd0) ? code : code - 7'd1;
    assign shown     = step_up ? code_up : step_down ? code_down : code;

    // Rescale on a bank change: eight low units per high unit
    assign rescaled  = bank ? ((code > 7'd7) ? 7'd64 : {code[3:0], 3'b000})
                            : {3'b000, code[6:3]} + {6'd0, |code[2:0]};
    assign code_next = serve_range ? rescaled : serve_raise ? code_up : serve_lower ? code_down : code;

    // Commit on the falling edge
    logic window_event;
    assign window_event = serve_range | serve_below | serve_tick_below | serve_lower;

    always_ff @(negedge pulse or negedge rst_n)
        if (!rst_n) begin
            code          <= 7'd0;
            step_last_row <= 3'd0;
            tick_exp      <= 3'd0;
            burst_left    <= 4'd0;
        end else begin
            code <= code_next;

            // Double the droop step on a tick during droop, else follow I + 1
            if (droop_level) begin
                if (serve_tick_below) step_last_row <= step_last_row[2] ? 3'd7 : {step_last_row[1:0], 1'b1};
            end else if (window_event) begin
                step_last_row <= (code_next > 7'd7) ? 3'd7 : code_next[2:0];
            end

            // Consecutive above ticks remove 1, 2, 4, 8 and 16 units, one a pulse
            if (serve_droop | serve_below | serve_above) begin
                tick_exp   <= 3'd0;
                burst_left <= 4'd0;
            end else if (serve_tick_above) begin
                tick_exp   <= tick_exp[2] ? tick_exp : tick_exp + 3'd1;
                burst_left <= {tick_exp[2], tick_exp >= 3'd3, tick_exp >= 3'd2, tick_exp != 3'd0};
            end else if (serve_burst) begin
                burst_left <= burst_left - 4'd1;
            end
        end

    // Bank select, loaded from the pin while in reset
    azul_load_flop bank_flop (.clk(~pulse), .d(bank ^ serve_range), .load(~rst_n), .value(range_hi), .q(bank));
    assign sel_hi = bank;
    assign sel_lo = ~bank;

    // Decode rows of eight; a droop fills whole rows up to the step
    logic [3:0] row;
    logic [2:0] column;
    logic [7:0] row_full, row_part, column_on;

    assign row    = shown[6:3];
    assign column = shown[2:0];

    always_comb
        for (int r = 0; r < 8; r++) begin
            row_full[r]  = (row > 4'(r)) | (droop & (step_last_row >= 3'(r)));
            row_part[r]  = (row == 4'(r));
            column_on[r] = (column > 3'(r));
        end

    always_comb
        for (int k = 0; k < 64; k++)
            unit_on[k] = row_full[k / 8] | (row_part[k / 8] & column_on[k % 8]);

endmodule

// Chain of kit delay cells, kept through synthesis
module azul_delay_line #(
    parameter int CELLS = 15,
    parameter int EARLY = 3
) (
    input  logic in,
    output logic early,
    output logic out
);
    logic [CELLS:0] tap;
    assign tap[0] = in;

    for (genvar i = 0; i < CELLS; i++) begin : stage
        sky130_fd_sc_hd__dlygate4sd3_1 delay (.A(tap[i]), .X(tap[i + 1]));
    end

    assign early = tap[EARLY];
    assign out   = tap[CELLS];
endmodule

// Flop that takes a given value while load is high
module azul_load_flop (
    input  logic clk,
    input  logic d,
    input  logic load,
    input  logic value,
    output logic q
);
    sky130_fd_sc_hd__dfbbp_1 flop (
        .CLK(clk), .D(d),
        .SET_B(~(load & value)), .RESET_B(~(load & ~value)),
        .Q(q), .Q_N()
    );
endmodule
