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

    localparam int LINE_CELLS = 21;
    localparam int CAPTURE_TAP = 4;
    localparam int CLEAR_CELLS = 3;

    logic rst_n;
    assign rst_n = en & ready;

    // Integral code, droop step row, above-tick state
    logic [6:0] code;
    logic [2:0] step_last_row;
    logic [3:0] tick_mask, burst_left;
    logic [2:0] coarse_mask;
    logic       release_check, bank;

    // Event pulse: captures on its rising edge, commits on its falling edge
    logic pulse, serving, clear_window;
    logic [6:0] shown, code_next;

    // Captured requests and comparator levels
    logic seen_range, seen_droop, seen_below, seen_tick_below;
    logic seen_above, seen_tick_above, seen_release, droop_level, above_level;

    // Choice made by this pulse
    logic take_range, take_droop, take_below, take_tick_below, take_above, take_tick_above;
    logic take_burst, take_check, take_release, drop_above, drop_tick_above;

    // Request flops. Comparator edges clock them directly with D tied high,
    // so a slow edge can only set them. Each is cleared in a window early in
    // the pulse that serves it, long before the ring may restart.
    logic req_below, req_above, req_droop, req_release, req_tick_below, req_tick_above;
    logic clr_below, clr_above, clr_droop, clr_release, clr_tick_below, clr_tick_above;

    assign clr_below      = ~rst_n | (clear_window & take_below);
    assign clr_above      = ~rst_n | (clear_window & (take_above | drop_above));
    assign clr_droop      = ~rst_n | (clear_window & take_droop);
    assign clr_release    = ~rst_n | (clear_window & take_release);
    assign clr_tick_below = ~rst_n | (clear_window & take_tick_below);
    assign clr_tick_above = ~rst_n | (clear_window & (take_tick_above | drop_tick_above));

    always_ff @(posedge below or posedge clr_below)
        if (clr_below) req_below <= 1'b0;
        else           req_below <= 1'b1;

    always_ff @(posedge above or posedge clr_above)
        if (clr_above) req_above <= 1'b0;
        else           req_above <= 1'b1;

    always_ff @(posedge droop or posedge clr_droop)
        if (clr_droop) req_droop <= 1'b0;
        else           req_droop <= 1'b1;

    always_ff @(negedge droop or posedge clr_release)
        if (clr_release) req_release <= 1'b0;
        else             req_release <= 1'b1;

    // Synchronise RANGE, loaded from the pin while in reset
    logic range_meta, range_sync, range_change;
    azul_load_flop range_stage1 (.clk(clk), .d(range_hi),   .load(~rst_n), .value(range_hi), .q(range_meta), .q_n());
    azul_load_flop range_stage2 (.clk(clk), .d(range_meta), .load(~rst_n), .value(range_hi), .q(range_sync), .q_n());
    assign range_change = range_sync ^ bank;

    // Watchdog on CLK
    logic below_meta, above_meta, real_event, clr_quiet, burst_on;
    logic [3:0] quiet;

    assign burst_on  = |burst_left;
    assign clr_quiet = ~rst_n | (clear_window & real_event);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            below_meta <= 1'b0;
            above_meta <= 1'b0;
        end else begin
            below_meta <= below;
            above_meta <= above;
        end

    // Count whole CLK cycles since the last comparator event, saturating at 4
    always_ff @(posedge clk or posedge clr_quiet)
        if (clr_quiet) quiet <= 4'd0;
        else           quiet <= {quiet[2:0], 1'b1};

    // Tick below after one quiet cycle; above after four, or after one
    // following a climb of four units or more. The comparator must be outside
    // at this edge and the last one. No tick is raised where it could not move
    // the code, so the pulse stays still at either end of the range.
    //
    // A climb of one or two leaves at most one unit over, as a window toggle
    // does, and the droop step's overshoot can hold above for a cycle or two
    // while I carries the load, so those climbs wait the four cycles.
    always_ff @(posedge clk or posedge clr_tick_below)
        if (clr_tick_below)
            req_tick_below <= 1'b0;
        else if (below && below_meta && quiet[0] && !code[6])
            req_tick_below <= 1'b1;

    always_ff @(posedge clk or posedge clr_tick_above)
        if (clr_tick_above)
            req_tick_above <= 1'b0;
        else if (above && above_meta && (quiet[3] || (coarse_mask[1] && quiet[0])) && code != 7'd0 && !burst_on)
            req_tick_above <= 1'b1;

    // Start the ring from a latch. A runt on the request sum either sets it,
    // and the pulse then runs its full length, or leaves it clear.
    logic pending, start, line_end;
    assign pending = range_change | req_droop | req_below | req_tick_below | req_above
                   | req_tick_above | req_release | release_check | (burst_on & above_level & code != 7'd0);

    sky130_fd_sc_hd__dlrtp_1 start_latch (
        .D(rst_n), .GATE(pending), .RESET_B(rst_n & ~line_end), .Q(start));

    azul_delay_line #(.CELLS(LINE_CELLS), .CAPTURE(CAPTURE_TAP), .CLEAR(CLEAR_CELLS)) pulse_line (
        .in(start), .capture(pulse), .clear(clear_window), .out(line_end));

    // Serve from the capture to the commit. Both ends follow a flop of the
    // same kind as the code, so the step shown hands over to the new code
    // with no gap and no double step. Each flop of the pair loads from the
    // other rather than toggling, so a lost or extra edge on either one is
    // undone by the next pulse. Two free toggles stay out of phase for good,
    // and then every step is shown between pulses and never committed.
    logic captured, committed;
    assign serving = captured ^ committed;

    // Capture every request and level in one flop each
    always_ff @(posedge pulse or negedge rst_n)
        if (!rst_n) begin
            seen_range      <= 1'b0;
            seen_droop      <= 1'b0;
            seen_below      <= 1'b0;
            seen_tick_below <= 1'b0;
            seen_above      <= 1'b0;
            seen_tick_above <= 1'b0;
            seen_release    <= 1'b0;
            droop_level     <= 1'b0;
            above_level     <= 1'b0;
            captured        <= 1'b0;
        end else begin
            seen_range      <= range_change;
            seen_droop      <= req_droop;
            seen_below      <= req_below;
            seen_tick_below <= req_tick_below;
            seen_above      <= req_above;
            seen_tick_above <= req_tick_above;
            seen_release    <= req_release;
            droop_level     <= droop;
            above_level     <= above;
            captured        <= ~committed;
        end

    // Serve one request a pulse: rescale, climb, raises, lowers, release.
    // Above is ignored from droop until the release check, and an above tick
    // whose comparator has already returned is dropped. A pulse that acts on
    // the above level also clears an above edge that set its request just
    // after the capture, because a slow edge can cross the flop's clock
    // threshold later than the capture flop's data threshold.
    logic hold_above, raise_seen, lower_seen, step_up, step_down;
    assign hold_above      = droop_level | seen_release | release_check;
    assign drop_above      = (seen_above & hold_above) | (above_level & (take_check | take_burst | take_tick_above));
    assign drop_tick_above = seen_tick_above & ~above_level;

    assign take_range      = seen_range;
    assign take_droop      = ~seen_range & seen_droop;
    assign take_below      = ~seen_range & ~seen_droop & seen_below;
    assign take_tick_below = ~seen_range & ~seen_droop & ~seen_below & seen_tick_below;
    assign raise_seen      = seen_range | seen_droop | seen_below | seen_tick_below;
    assign take_above      = ~raise_seen & seen_above & ~hold_above;
    assign take_tick_above = ~raise_seen & ~take_above & seen_tick_above & above_level;
    assign lower_seen      = raise_seen | take_above | take_tick_above;
    assign take_burst      = ~lower_seen & burst_on;
    assign take_check      = ~lower_seen & ~burst_on & release_check;
    assign take_release    = ~lower_seen & ~burst_on & ~release_check & seen_release;

    assign step_up    = take_below | take_tick_below;
    assign step_down  = take_above | take_tick_above | ((take_burst | take_check) & above_level);
    assign real_event = take_droop | take_below | take_above | (take_check & above_level);

    // Show a pending request's step at once. While serving show the
    // captured step instead, which is the value that the commit takes.
    logic show_up, show_down, move_up, move_down;
    assign show_up    = req_droop | req_below | req_tick_below;
    assign show_down  = (req_above | req_tick_above) & ~(req_release | release_check);

    assign move_up    = serving ? step_up   : show_up;
    assign move_down  = serving ? step_down : show_down & ~show_up;

    // Form I + 1 and I - 1 ahead, saturating at 64 and 0. Each is I with
    // the bits flipped up to its lowest 0 or lowest 1, and both masks come
    // from I alone. A request only selects a settled mask, so a carry never
    // reaches the array.
    logic [7:0] ones_below, zeros_below;
    logic flip_up, flip_down;

    assign ones_below  = {ones_below[6:0] & code, 1'b1};
    assign zeros_below = {zeros_below[6:0] & ~code, 1'b1};

    assign flip_up   = move_up & ~code[6];
    assign flip_down = move_down & ~move_up & ~zeros_below[7];
    assign shown     = code ^ ({7{flip_up}} & ones_below[6:0] | {7{flip_down}} & zeros_below[6:0]);

    // Climb by 1 below code 8, 2 from 8, 4 from 16 and 8 from 32, in one
    // commit, cutting a sum of 65 to 71 back to 64. The carry enters at the
    // climb's own bit.
    logic [3:0] climb_at;
    logic [2:0] climb_mask;
    logic [6:0] climb_carry, climb_sum, code_climb, rescaled;

    assign climb_at[3] = code[6] | code[5];
    assign climb_at[2] = ~climb_at[3] & code[4];
    assign climb_at[1] = ~climb_at[3] & ~code[4] & code[3];
    assign climb_at[0] = ~climb_at[3] & ~code[4] & ~code[3];
    assign climb_mask  = {climb_at[3], climb_at[3] | climb_at[2], ~climb_at[0]};

    assign climb_carry = {3'b000, climb_at} | {climb_carry[5:0] & code[5:0], 1'b0};

    assign climb_sum  = code ^ climb_carry;
    assign code_climb = climb_sum[6] ? 7'd64 : climb_sum;

    // Rescale on a bank change, eight low units per high unit. The array
    // shows the old code in the old bank until both change at the commit.
    assign rescaled = bank ? ((code > 7'd7) ? 7'd64 : {code[3:0], 3'b000})
                           : {3'b000, code[6:3]} + {6'd0, |code[2:0]};

    assign code_next = take_range ? rescaled : take_droop ? code_climb : shown;

    // Commit on the falling edge
    always_ff @(negedge pulse or negedge rst_n)
        if (!rst_n) begin
            code          <= 7'd0;
            step_last_row <= 3'd0;
            tick_mask     <= 4'd0;
            burst_left    <= 4'd0;
            coarse_mask   <= 3'd0;
            release_check <= 1'b0;
            committed     <= 1'b0;
        end else begin
            code      <= code_next;
            committed <= captured;

            // Double the droop step on a tick during droop, else follow I + 1
            if (droop_level) begin
                if (take_tick_below) step_last_row <= step_last_row[2] ? 3'd7 : {step_last_row[1:0], 1'b1};
            end else if (take_range | step_up | step_down) begin
                step_last_row <= (code_next[6:3] != 4'd0) ? 3'd7 : code_next[2:0];
            end

            // Above ticks remove 1, 2, 4, 8 and 16 units, the first after a
            // coarse climb n - 1, one unit a pulse while above stays asserted
            if (take_range | take_droop | take_below | take_above | take_check) begin
                tick_mask  <= 4'd0;
                burst_left <= 4'd0;
            end else if (take_tick_above) begin
                tick_mask  <= {tick_mask[2:0], 1'b1};
                burst_left <= coarse_mask[0] ? {1'b0, coarse_mask[2:1], 1'b0} : tick_mask;
            end else if (!above_level) begin
                burst_left <= 4'd0;
            end else if (take_burst) begin
                burst_left <= burst_left - 4'd1;
            end

            if (take_droop)
                coarse_mask <= climb_mask;
            else if (take_range | take_below | take_tick_above)
                coarse_mask <= 3'd0;

            // Check above once more a pulse after the release
            release_check <= take_release | (release_check & ~take_check);
        end

    // Bank select, loaded from the pin while in reset
    azul_load_flop bank_flop (.clk(~pulse), .d(bank ^ take_range), .load(~rst_n), .value(range_hi), .q(bank), .q_n(sel_lo));
    assign sel_hi = bank;

    // Decode rows of eight; a droop fills whole rows up to the step
    logic [3:0] row;
    logic [2:0] column;
    logic [7:0] row_above, row_full, row_reached, column_on;

    assign row    = shown[6:3];
    assign column = shown[2:0];

    always_comb
        for (int r = 0; r < 8; r++) begin
            row_above[r]   = row > 4'(r);
            row_full[r]    = row_above[r] | (droop & rst_n & (step_last_row >= 3'(r)));
            row_reached[r] = (r == 0) ? 1'b1 : row_above[r - 1];
            column_on[r]   = column > 3'(r);
        end

    // Every row above the shown one is full anyway, so the column code may
    // enable each row reached rather than the shown row alone
    always_comb
        for (int k = 0; k < 64; k++)
            unit_on[k] = row_full[k / 8] | (row_reached[k / 8] & column_on[k % 8]);

endmodule

// Chain of kit delay cells, kept through synthesis
module azul_delay_line #(
    parameter int CELLS = 21,
    parameter int CAPTURE = 4,
    parameter int CLEAR = 3
) (
    input  logic in,
    output logic capture,
    output logic clear,
    output logic out
);
    logic [CELLS:0] tap;
    assign tap[0] = in;

    for (genvar i = 0; i < CELLS; i++) begin : stage
        sky130_fd_sc_hd__dlygate4sd3_1 delay (.A(tap[i]), .X(tap[i + 1]));
    end

    // The clear window opens on the rising wave four cells after the capture,
    // once the choice has settled, and closes a few cells on. The falling
    // wave never opens it.
    assign capture = tap[CAPTURE];
    assign clear   = tap[CAPTURE + 4] & ~tap[CAPTURE + 4 + CLEAR];
    assign out     = tap[CELLS];
endmodule

// Flop that takes a given value while load is high
module azul_load_flop (
    input  logic clk,
    input  logic d,
    input  logic load,
    input  logic value,
    output logic q,
    output logic q_n
);
    sky130_fd_sc_hd__dfbbp_1 flop (
        .CLK(clk), .D(d),
        .SET_B(~(load & value)), .RESET_B(~(load & ~value)),
        .Q(q), .Q_N(q_n)
    );
endmodule
