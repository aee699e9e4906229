// Controller code steps

`timescale 1ns / 1ps

module tb_steps;
    logic en, ready, clk = 0, range_hi = 1;
    logic below = 0, above = 0, droop = 0;
    logic [63:0] unit_on;
    logic sel_hi, sel_lo;
    int failures = 0, checks = 0, pulses = 0;

    azul_controller dut (.*);

    always #50 clk = ~clk;
    always @(posedge dut.pulse) pulses++;

    function automatic int count_on();
        int n = 0;
        for (int k = 0; k < 64; k++) n += unit_on[k];
        return n;
    endfunction

    task automatic check(bit ok, string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    // Check the count, a thermometer and no unknown output
    task automatic expect_units(int want, string what);
        checks++;
        if ($isunknown(unit_on) || $isunknown(sel_hi) || $isunknown(sel_lo)) begin
            failures++;
            $display("FAIL %s: unknown output at %0t", what, $time);
        end else if (count_on() != want || unit_on != (want == 64 ? {64{1'b1}} : (64'd1 << want) - 64'd1)) begin
            failures++;
            $display("FAIL %s: %0d units on, expected %0d at %0t", what, count_on(), want, $time);
        end
    endtask

    task automatic expect_code(int want, string what);
        checks++;
        if (dut.code !== 7'(want)) begin
            failures++;
            $display("FAIL %s: code %0d, expected %0d at %0t", what, dut.code, want, $time);
        end
    endtask

    // Pulse a comparator output for 3 ns, then wait out one event period
    localparam int BELOW = 0, ABOVE = 1, DROOP = 2;
`ifdef EDGE_PERIOD
    localparam real PERIOD = `EDGE_PERIOD;
`else
    localparam real PERIOD = 10.6;
`endif

    task automatic edge_on(input int which);
        case (which)
            BELOW: below = 1;
            ABOVE: above = 1;
            default: droop = 1;
        endcase
        #3;
        below = 0;
        above = 0;
        droop = 0;
        #(PERIOD - 3.0);
    endtask

    // Reset, then step the code up with below edges
    task automatic restart(input bit high, input int code);
        en = 0;
        range_hi = high;
        #200;
        en = 1;
        #20 ready = 1;
        #30;
        repeat (code) edge_on(BELOW);
        #20;
    endtask

    // Wait for a number of CLK rising edges
    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
    endtask

    // Hold above from code 6, which must step down to 0 and stop the pulse
    task automatic hold_above(input string when);
        int held_pulses;
        @(negedge clk);
        above = 1;
        #40 expect_code(5, $sformatf("above edge %s", when));
        cycles(12);
        expect_code(0, $sformatf("above ticks down to code 0 %s", when));
        held_pulses = pulses;
        cycles(3);
        check(pulses == held_pulses, $sformatf("%0d pulses with above held at code 0 %s", pulses - held_pulses, when));
        above = 0;
    endtask

    int start_pulses, earlier, rescale_code = -1;
    logic upset;
    int climb_from [10] = '{3, 7, 8, 15, 16, 31, 32, 56, 60, 64};
    int from, step, to, fill;
    int tick_codes[$];

    // Record the code at every above tick and right after every rescale
    always @(posedge dut.req_tick_above) tick_codes.push_back(dut.code);
    always @(sel_hi) #1 rescale_code = dut.code;

    initial begin
        $display("tb_steps: reset");
        #1 en = 0;
        ready = 0;
        #220 en = 1;
        #20 ready = 1;
        #30 expect_units(0, "after reset");
        check(sel_hi === 1'b1 && sel_lo === 1'b0, "high bank after reset with RANGE high");

        $display("tb_steps: 70 below edges at the fastest event rate");
        for (int i = 1; i <= 70; i++) begin
            below = 1;
            #2 expect_units(i > 64 ? 64 : i, $sformatf("below %0d shown 2 ns after its edge", i));
            #1 below = 0;
            #(PERIOD - 3.0);
            expect_code(i > 64 ? 64 : i, $sformatf("below %0d committed", i));
        end

        $display("tb_steps: below held at 64 runs no pulse");
        start_pulses = pulses;
        below = 1;
        cycles(6);
        below = 0;
        #30 check(pulses - start_pulses <= 1, $sformatf("%0d pulses with below held at code 64", pulses - start_pulses));

        $display("tb_steps: 70 above edges back to zero");
        for (int i = 1; i <= 70; i++) begin
            above = 1;
            #2 expect_units(i > 64 ? 0 : 64 - i, $sformatf("above %0d shown 2 ns after its edge", i));
            #1 above = 0;
            #(PERIOD - 3.0);
            expect_code(i > 64 ? 0 : 64 - i, $sformatf("above %0d committed", i));
        end

        $display("tb_steps: above held at 0 runs no pulse");
        start_pulses = pulses;
        above = 1;
        cycles(8);
        above = 0;
        #30 check(pulses - start_pulses <= 1, $sformatf("%0d pulses with above held at code 0", pulses - start_pulses));

        $display("tb_steps: a droop climbs 1, 2, 4 or 8 units on its own pulse");
        for (int i = 0; i < 10; i++) begin
            from = climb_from[i];
            step = from < 8 ? 1 : from < 16 ? 2 : from < 32 ? 4 : 8;
            to = from + step > 64 ? 64 : from + step;
            fill = 8 * ((from > 7 ? 7 : from) + 1);
            restart(1, from);
            droop = 1;
            #20 expect_units(to > fill ? to : fill, $sformatf("droop from %0d shows max(I, P)", from));
            expect_code(to, $sformatf("droop from %0d climbs in one pulse", from));
            #10 droop = 0;
            #40 expect_units(to, $sformatf("after the droop from %0d", from));
        end

        $display("tb_steps: above inside the droop mask is ignored");
        restart(1, 20);
        droop = 1;
        #20 droop = 0;
        #3 above = 1;
        #3 above = 0;
        #60 expect_code(24, "overshoot right after the release is ignored");

        $display("tb_steps: above still high at the release check is counted once");
        restart(1, 20);
        droop = 1;
        #20 droop = 0;
        #3 above = 1;
        #60 expect_code(23, "above high through the mask counts as one above event");
        #20 above = 0;
        #60 expect_code(23, "no second count of the same above level");

        $display("tb_steps: below and droop edges together both count");
        restart(1, 10);
        below = 1;
        droop = 1;
        #20 droop = 0;
        below = 0;
        #60 expect_code(10 + 2 + 1, "droop climb and below step");

        $display("tb_steps: above ticks remove 1, 2, 4, 8 and 16 units");
        restart(1, 45);
        @(negedge clk);
        tick_codes = {};
        above = 1;
        #40 expect_code(44, "above event");
        cycles(16);
        check(tick_codes.size() == 6, $sformatf("%0d ticks down to code 0", tick_codes.size()));
        for (int i = 1; i < tick_codes.size(); i++)
            check(tick_codes[i - 1] - tick_codes[i] == (1 << (i - 1)),
                  $sformatf("tick %0d removed %0d units", i, tick_codes[i - 1] - tick_codes[i]));
        expect_code(0, "code 0 after the ticks");
        start_pulses = pulses;
        cycles(4);
        check(pulses == start_pulses, $sformatf("%0d pulses with above held at code 0", pulses - start_pulses));
        above = 0;

        $display("tb_steps: a burst stops when above falls");
        restart(1, 45);
        above = 1;
        cycles(9);
        #5 earlier = dut.code;
        #30 above = 0;
        #60 check(dut.code >= earlier - 4 && dut.code < earlier, $sformatf("burst from %0d stopped at %0d", earlier, dut.code));
        earlier = dut.code;
        start_pulses = pulses;
        cycles(3);
        check(dut.code == earlier && pulses == start_pulses, "no pulse after the burst stopped");

        $display("tb_steps: first tick after a coarse climb");
        restart(1, 20);
        droop = 1;
        #20 droop = 0;
        #100 expect_code(24, "climb of 4 from 20");
        @(negedge clk);
        above = 1;
        #30 expect_code(23, "overshoot counted");
        cycles(3);
        #80 expect_code(20, "coarse tick removes n - 1 = 3 within three cycles");
        above = 0;
        #100;

        $display("tb_steps: first tick after a climb of two waits four cycles");
        restart(1, 10);
        droop = 1;
        #20 droop = 0;
        #100 expect_code(12, "climb of 2 from 10");
        @(negedge clk);
        above = 1;
        #30 expect_code(11, "overshoot counted");
        cycles(3);
        #80 expect_code(11, "no tick within three cycles of a climb of two");
        cycles(2);
        #80 expect_code(10, "one unit off at the fifth cycle");
        above = 0;
        #100;

        $display("tb_steps: coarse tick stops with above");
        restart(1, 40);
        droop = 1;
        #20 droop = 0;
        #100 expect_code(48, "climb of 8 from 40");
        @(negedge clk);
        above = 1;
        #30 expect_code(47, "overshoot counted");
        @(posedge dut.req_tick_above);
        #25 above = 0;
        #60 check(dut.code < 47 && dut.code > 40, $sformatf("coarse tick stopped at %0d with above low", dut.code));

        $display("tb_steps: RANGE rescales the code");
        restart(1, 5);
        range_hi = 0;
        cycles(3);
        #30 expect_code(40, "high to low, times 8");
        check(sel_lo === 1'b1 && sel_hi === 1'b0, "low bank selected");
        restart(0, 20);
        range_hi = 1;
        cycles(3);
        #30 expect_code(3, "low to high, divided by 8 and rounded up");
        check(sel_hi === 1'b1 && sel_lo === 1'b0, "high bank selected");

        $display("tb_steps: RANGE during an above burst clears it");
        restart(0, 60);
        above = 1;
        cycles(8);
        @(posedge dut.req_tick_above);
        #20 range_hi = 1;
        rescale_code = -1;
        wait (rescale_code >= 0);
        check(rescale_code <= 8 && sel_hi === 1'b1, $sformatf("rescaled to %0d in the high bank", rescale_code));
        // A tick raised at the CLK edge that synchronised RANGE may follow
        #40 check(dut.code >= rescale_code - 1 && dut.code <= rescale_code,
                  $sformatf("at most a one-unit tick after the rescale to %0d, code %0d", rescale_code, dut.code));
        above = 0;

        $display("tb_steps: RANGE during a climb clears the coarse tick");
        restart(0, 40);
        droop = 1;
        #20 range_hi = 1;
        cycles(2);
        #40 expect_code(6, "climb from 40 to 48 low units, then 6 high units");
        droop = 0;
        #30 above = 1;
        #30 expect_code(5, "above event");
        cycles(2);
        #80 expect_code(5, "no one-cycle tick after the rescale");
        above = 0;

        $display("tb_steps: EN low clears everything");
        restart(1, 30);
        en = 0;
        ready = 0;
        #5 expect_units(0, "EN low opens every switch");
        droop = 1;
        #5 expect_units(0, "EN low opens every switch with droop asserted");
        droop = 0;
        #200 en = 1;
        #50 expect_units(0, "no switch earlier ready");
        ready = 1;
        #50 expect_units(0, "code 0 after EN");
        edge_on(BELOW);
        expect_code(1, "steps again after EN");

        // A reset that ends before the pulse has left the line lets the
        // commit edge through without the capture edge before it
        $display("tb_steps: reset shorter than the pulse line");
        restart(1, 0);
        below = 1;
        @(posedge dut.pulse);
        #0.2 en = 0;
        #0.6 en = 1;
        below = 0;
        #50 expect_code(0, "short reset clears the code");
        repeat (6) begin
            droop = 1;
            #20 droop = 0;
            #100;
        end
        expect_code(6, "six droop climbs after the short reset");
        edge_on(BELOW);
        expect_code(7, "below step after the short reset");
        edge_on(ABOVE);
        expect_code(6, "above step after the short reset");
        hold_above("after the short reset");

`ifndef SDF_FILE
        // Flip one flop of the serving pair between pulses, as a lost edge
        // or a solver flip would
        $display("tb_steps: serving flop upset between pulses");
        for (int which = 0; which < 2; which++) begin
            restart(1, 6);
            upset = which ? ~dut.committed : ~dut.captured;
            if (which) force dut.committed = upset;
            else       force dut.captured = upset;
            #1;
            if (which) release dut.committed;
            else       release dut.captured;
            #50 hold_above(which ? "after a committed upset" : "after a captured upset");
        end
`endif

        $display("tb_steps: %0d checks", checks);
        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

    initial begin
        #200000;
        $display("FAIL time-out");
        $display("0 passed, 1 failed");
        $finish;
    end
endmodule
