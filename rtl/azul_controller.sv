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
    localparam int DROOP_HOLD_CELLS = 15;

    logic rst_n;
    assign rst_n = en & ready;

    // Integral code, droop step and above-tick exponent
    logic [6:0] code;
    logic [3:0] step8;
    logic [2:0] above_exp;
    logic       bank;

    // Event pulse and captured requests
    logic pulse, pulse_start;
    logic cap_below, cap_above, cap_droop, cap_tick_below, cap_tick_above, cap_range, cap_droop_level;

    // Requests, one flop each so that no edge is merged into another
    logic req_below, req_above, req_droop, req_tick_below, req_tick_above;
    logic clr_below, clr_above, clr_droop, clr_tick_below, clr_tick_above;

    assign clr_below      = ~rst_n | (pulse & cap_below);
    assign clr_above      = ~rst_n | (pulse & cap_above);
    assign clr_droop      = ~rst_n | (pulse & cap_droop);
    assign clr_tick_below = ~rst_n | (pulse & cap_tick_below);
    assign clr_tick_above = ~rst_n | (pulse & cap_tick_above);

    always_ff @(posedge below or posedge clr_below)
        if (clr_below) req_below <= 1'b0;
        else           req_below <= 1'b1;

    always_ff @(posedge droop or posedge clr_droop)
        if (clr_droop) req_droop <= 1'b0;
        else           req_droop <= 1'b1;

    // Mask above while droop is high and for one pulse time after it falls.
    // The release overshoot then never counts against the droop edge, and an
    // output still above the window when the mask ends raises a request.
    logic droop_late, above_seen;
    azul_delay_line #(.CELLS(DROOP_HOLD_CELLS)) droop_hold (.in(droop), .out(droop_late));
    assign above_seen = above & ~droop & ~droop_late;

    always_ff @(posedge above_seen or posedge clr_above)
        if (clr_above) req_above <= 1'b0;
        else           req_above <= 1'b1;

    // Synchronise RANGE, loaded from the pin while in reset
    logic range_meta, range_sync;
    azul_load_flop range_stage1 (.clk(clk), .d(range_hi),   .load(~rst_n), .value(range_hi), .q(range_meta));
    azul_load_flop range_stage2 (.clk(clk), .d(range_meta), .load(~rst_n), .value(range_hi), .q(range_sync));

    // Watchdog on CLK
    logic below_meta, below_sync, above_meta, above_sync;
    logic [2:0] quiet;
    logic real_event, quiet_clear;

    assign real_event  = pulse & (cap_below | cap_above | cap_droop);
    assign quiet_clear = ~rst_n | real_event;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            below_meta <= 1'b0;
            below_sync <= 1'b0;
            above_meta <= 1'b0;
            above_sync <= 1'b0;
        end else begin
            below_meta <= below;
            below_sync <= below_meta;
            above_meta <= above;
            above_sync <= above_meta;
        end

    // Count whole CLK cycles since the last comparator event
    always_ff @(posedge clk or posedge quiet_clear)
        if (quiet_clear)       quiet <= 3'd0;
        else if (quiet != 3'd4) quiet <= quiet + 3'd1;

    // Tick below after one quiet cycle, above after four
    always_ff @(posedge clk or posedge clr_tick_below)
        if (clr_tick_below)                       req_tick_below <= 1'b0;
        else if (below_sync && quiet != 3'd0)     req_tick_below <= 1'b1;

    always_ff @(posedge clk or posedge clr_tick_above)
        if (clr_tick_above)                       req_tick_above <= 1'b0;
        else if (above_sync && quiet == 3'd4)     req_tick_above <= 1'b1;

    // Event pulse: a ring of kit delay cells, high and low for one line delay
    logic pending, range_change;
    assign range_change = range_sync ^ bank;
    assign pending = req_below | req_above | req_droop | req_tick_below | req_tick_above | range_change;
    assign pulse_start = pending & ~pulse;
    azul_delay_line #(.CELLS(PULSE_CELLS)) pulse_line (.in(pulse_start), .out(pulse));

    // Capture on the rising edge
    always_ff @(posedge pulse or negedge rst_n)
        if (!rst_n) begin
            cap_below       <= 1'b0;
            cap_above       <= 1'b0;
            cap_droop       <= 1'b0;
            cap_tick_below  <= 1'b0;
            cap_tick_above  <= 1'b0;
            cap_range       <= 1'b0;
            cap_droop_level <= 1'b0;
        end else begin
            cap_below       <= req_below;
            cap_above       <= req_above;
            cap_droop       <= req_droop;
            cap_tick_below  <= req_tick_below;
            cap_tick_above  <= req_tick_above;
            cap_range       <= range_change;
            cap_droop_level <= droop;
        end

    // Form the next code from the captured requests
    logic [1:0] raise;
    logic [4:0] lower;
    logic [7:0] sum;
    logic [6:0] summed, rescaled, code_next;

    assign raise = {1'b0, cap_below} + {1'b0, cap_droop} + {1'b0, cap_tick_below};
    assign lower = (cap_above ? 5'd1 : 5'd0) + (cap_tick_above ? 5'd1 << above_exp : 5'd0);
    assign sum   = {1'b0, code} + {6'd0, raise} - {3'd0, lower};

    always_comb begin
        if (sum[7])           summed = 7'd0;
        else if (sum > 8'd64) summed = 7'd64;
        else                  summed = sum[6:0];
    end

    // Rescale on a bank change: eight low units per high unit
    always_comb begin
        if (bank)                 rescaled = (summed > 7'd8) ? 7'd64 : {summed[3:0], 3'b000};
        else                      rescaled = {3'b000, summed[6:3]} + {6'd0, |summed[2:0]};
    end
    assign code_next = cap_range ? rescaled : summed;

    // Commit on the falling edge
    logic window_event;
    assign window_event = cap_below | cap_above | cap_tick_below | cap_tick_above | cap_range;

    always_ff @(negedge pulse or negedge rst_n)
        if (!rst_n) begin
            code      <= 7'd0;
            step8     <= 4'd1;
            above_exp <= 3'd0;
        end else begin
            code <= code_next;

            if (cap_droop_level) begin
                if (cap_tick_below) step8 <= (step8 > 4'd4) ? 4'd8 : {step8[2:0], 1'b0};
            end else if (window_event) begin
                step8 <= (code_next > 7'd7) ? 4'd8 : code_next[3:0] + 4'd1;
            end

            if (cap_below | cap_above | cap_droop) above_exp <= 3'd0;
            else if (cap_tick_above && above_exp != 3'd4) above_exp <= above_exp + 3'd1;
        end

    // Bank select, loaded from the pin while in reset
    azul_load_flop bank_flop (.clk(~pulse), .d(cap_range ? ~bank : bank), .load(~rst_n), .value(range_hi), .q(bank));
    assign sel_hi = bank;
    assign sel_lo = ~bank;

    // Show a pending window step at once; the pulse only commits it
    logic raise_pending, lower_pending;
    logic [6:0] shown;

    assign raise_pending = req_below | req_droop | req_tick_below | (pulse & (cap_below | cap_droop | cap_tick_below));
    assign lower_pending = req_above | req_tick_above | (pulse & (cap_above | cap_tick_above));

    always_comb begin
        if (raise_pending && !lower_pending)      shown = (code == 7'd64) ? 7'd64 : code + 7'd1;
        else if (lower_pending && !raise_pending) shown = (code == 7'd0) ? 7'd0 : code - 7'd1;
        else                                      shown = code;
    end

    // Decode rows of eight; a droop fills whole rows up to the step
    logic [3:0] row;
    logic [2:0] column;
    logic [7:0] row_full, row_part, column_on;

    assign row    = shown[6:3];
    assign column = shown[2:0];

    always_comb
        for (int r = 0; r < 8; r++) begin
            row_full[r]  = (row > 4'(r)) | (droop & (step8 > 4'(r)));
            row_part[r]  = (row == 4'(r));
            column_on[r] = (column > 3'(r));
        end

    always_comb
        for (int k = 0; k < 64; k++)
            unit_on[k] = row_full[k / 8] | (row_part[k / 8] & column_on[k % 8]);

endmodule

// Chain of kit delay cells, kept through synthesis
module azul_delay_line #(
    parameter int CELLS = 15
) (
    input  logic in,
    output logic out
);
    logic [CELLS:0] tap;
    assign tap[0] = in;

    for (genvar i = 0; i < CELLS; i++) begin : stage
        sky130_fd_sc_hd__dlygate4sd3_1 delay (.A(tap[i]), .X(tap[i + 1]));
    end

    assign out = tap[CELLS];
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
