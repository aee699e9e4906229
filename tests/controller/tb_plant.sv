// Controller around a behavioural regulator

`timescale 1ns / 1ps

module tb_plant;
    logic en, ready, clk = 0, range_hi = 1;
    logic below = 0, above = 0, droop = 0;
    logic [63:0] unit_on;
    logic sel_hi, sel_lo;
    int failures = 0, checks = 0, misses = 0;

    // Plant: 445 pF, window edges at +-15 mV, droop edge at -45 mV, 8 ns
    // comparators. The high unit carries unit_hi with the supply less 1.4 V
    // across and scales with the drop to the power alpha, the low unit an
    // eighth of it.
    real vout = 0.0, vin = 1.8, unit_hi = 200e-6, cap = 445e-12, iload = 0.0, alpha = 1.0;
    real unit, drive;
    int code, droops;

    azul_controller dut (.*);

    always #50 clk = ~clk;

    always #0.1 begin
        code = $countones(unit_on);
        unit = sel_hi ? unit_hi : unit_hi / 8.0;
        drive = vout < vin ? code * unit * ((vin - vout) / (vin - 1.4)) ** alpha : 0.0;
        vout = vout + (drive - (vout > 0.0 ? iload : 0.0)) * 0.1e-9 / cap;
        if (vout < 0.0) vout = 0.0;
    end

    always #0.5 begin
        above <= #8 (vout > 1.415);
        below <= #8 (vout < 1.385);
        droop <= #8 (vout < 1.355);
    end

    always @(posedge droop) droops++;

    task automatic check(bit ok, string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    // A case that fails and is not mended yet is counted and printed, not hidden
    task automatic check_listed(bit ok, string what);
        checks++;
        if (!ok) begin
            failures++;
            misses++;
            $display("FAIL %s at %0t (listed miss)", what, $time);
        end
    endtask

    // Time from now until the output last left the 3 % band within a span
    real settle_ns, peak, trough;
    int code_min, code_max;

    task automatic settle(real span_ns);
        real start = $realtime;
        settle_ns = 0.0;
        peak = 0.0;
        trough = vin;
        repeat (int'(span_ns * 10)) begin
            #0.1;
            if (vout < 1.358 || vout > 1.442) settle_ns = $realtime - start;
            if (vout > peak) peak = vout;
            if (vout < trough) trough = vout;
        end
    endtask

    // Codes and droops over a span in steady state. A code counts once it
    // has held for a nanosecond, so a mux hand-over of a fraction of a
    // nanosecond in the array, which the output cannot follow, is not a code.
    task automatic watch(real span_ns);
        int held = -1;
        code_min = 64;
        code_max = 0;
        droops = 0;
        peak = 0.0;
        trough = vin;
        repeat (int'(span_ns)) begin
            #1;
            if (code == held && code < code_min) code_min = code;
            if (code == held && code > code_max) code_max = code;
            held = code;
            if (vout > peak) peak = vout;
            if (vout < trough) trough = vout;
        end
    endtask

    // Ramp the load over 10 ns
    task automatic ramp_load(real to);
        real from = iload;
        for (int i = 1; i <= 10; i++) #1 iload = from + (to - from) * i / 10.0;
    endtask

    task automatic wake(bit high, real load);
        en = 0;
        ready = 0;
        range_hi = high;
        iload = load;
        #200 en = 1;
        #20 ready = 1;
    endtask

    string corner;
    real corner_unit [3] = '{200e-6, 357e-6, 106e-6};
    real corner_vin [3] = '{1.8, 1.98, 1.62};
    string corner_name [3] = '{"tt", "ff_cold", "ss_hot"};
    int block_code [3] = '{8, 16, 32};

    initial begin
        #1 en = 0;
        ready = 0;

`ifdef CORNER
        for (int c = `CORNER; c == `CORNER; c++) begin
`else
        for (int c = 0; c < 3; c++) begin
`endif
            corner = corner_name[c];
            unit_hi = corner_unit[c];
            vin = corner_vin[c];
            $display("tb_plant: %s, high unit %.0f uA at %.2f V", corner, unit_hi * 1e6, vin);

            // Steady state at 2 mA
            wake(1, 0.0);
            #1000 ramp_load(2e-3);
            #1500 watch(1000);
            $display("tb_plant: %s 2 mA: codes %0d to %0d, %0d droops, %.1f mV peak to peak",
                     corner, code_min, code_max, droops, (peak - trough) * 1e3);
            check(code_max - code_min <= 1, $sformatf("%s: at most two codes at 2 mA", corner));
            check(droops == 0, $sformatf("%s: no droop at 2 mA", corner));

            // Step 0.5 to 5 mA and back
            ramp_load(0.5e-3);
            #1500 droops = 0;
            ramp_load(5e-3);
            settle(2000);
            $display("tb_plant: %s 0.5 to 5 mA: %.0f ns to settle, %.1f mV undershoot, %0d droops",
                     corner, settle_ns, (1.4 - trough) * 1e3, droops);
            check(settle_ns <= 1000.0, $sformatf("%s: 0.5 to 5 mA back within 3 %% within 1 us", corner));
            ramp_load(0.5e-3);
            settle(3000);
            $display("tb_plant: %s 5 to 0.5 mA: %.0f ns to settle, %.3f V peak", corner, settle_ns, peak);
`ifdef SLOW_CELLS
            check_listed(settle_ns <= 2500.0, $sformatf("%s: release back within 3 %% within 2.5 us", corner));
`else
            check(settle_ns <= 2500.0, $sformatf("%s: release back within 3 %% within 2.5 us", corner));
`endif
            check_listed(peak < 1.5, $sformatf("%s: release peak %.3f V under 1.5 V", corner, peak));

            // Step 50 to 600 uA in the low range
            wake(0, 50e-6);
            #2000 droops = 0;
            ramp_load(600e-6);
            settle(2000);
            $display("tb_plant: %s 50 to 600 uA: %.0f ns to settle, %.1f mV undershoot, %0d droops",
                     corner, settle_ns, (1.4 - trough) * 1e3, droops);
`ifdef SLOW_CELLS
            check_listed(settle_ns <= 1000.0, $sformatf("%s: 50 to 600 uA back within 3 %% within 1 us", corner));
`else
            check(settle_ns <= 1000.0, $sformatf("%s: 50 to 600 uA back within 3 %% within 1 us", corner));
`endif

            // RANGE to the high bank during the climb
            ramp_load(50e-6);
            #2000 ramp_load(600e-6);
            #100 range_hi = 1;
            settle(2000);
            $display("tb_plant: %s RANGE high during a climb: %.0f ns to settle, bank %0d", corner, settle_ns, sel_hi);
            check(sel_hi === 1'b1 && settle_ns <= 1500.0, $sformatf("%s: RANGE during a climb settles", corner));

            // RANGE to the low bank during an above burst
            ramp_load(5e-3);
            #1500 ramp_load(0.5e-3);
            #400 range_hi = 0;
            settle(2500);
            $display("tb_plant: %s RANGE low during an above burst: %.0f ns to settle, %.3f V peak, bank %0d",
                     corner, settle_ns, peak, sel_hi);
            check(sel_lo === 1'b1 && settle_ns <= 2500.0, $sformatf("%s: RANGE during a burst settles", corner));

            // Climb to a tenth, a half and nine tenths of a unit above codes
            // 8, 16 and 32, where the climb step doubles
            foreach (block_code[b]) begin
                for (int f = 1; f <= 9; f += 4) begin
                    real target;
                    target = (block_code[b] + f / 10.0) * unit_hi;
                    wake(1, target / 4.0);
                    #2000 droops = 0;
                    ramp_load(target);
                    settle(1500);
                    $display("tb_plant: %s climb to %.1f units: %.0f ns to settle, %0d droops",
                             corner, block_code[b] + f / 10.0, settle_ns, droops);
                    check(settle_ns <= 1000.0, $sformatf("%s: climb to %.1f units settles within 1 us",
                          corner, block_code[b] + f / 10.0));
                end
            end

            // EN off and on
            en = 0;
            #300 check(code == 0, $sformatf("%s: EN low opens every switch", corner));
            en = 1;
            settle(2000);
            $display("tb_plant: %s EN on again into %.2f mA: %.0f ns to settle", corner, iload * 1e3, settle_ns);
            check(settle_ns <= 1500.0, $sformatf("%s: EN on again settles within 1.5 us", corner));
        end

        // Step 50 to 600 uA at ff_cold with a unit 5 % above nominal and the
        // switch current following the 0.8 power of its drop, which puts the
        // code 9 and 10 rests 56 mV apart at 2 mA as the transistors do
        alpha = 0.8;
        unit_hi = 376e-6;
        vin = 1.98;
        for (int phase = 0; phase < 100; phase += 25) begin
            vout = 0.0;
            wake(0, 50e-6);
            #1000 @(posedge clk);
            #(phase) droops = 0;
            ramp_load(600e-6);
            settle(2000);
            $display("tb_plant: ff_cold, 0.8 power, 376 uA unit, 50 to 600 uA %0d ns after CLK: %.0f ns to settle, %0d droops",
                     phase, settle_ns, droops);
            check_listed(settle_ns <= 1000.0, $sformatf("ff_cold, 0.8 power, 376 uA unit: 50 to 600 uA %0d ns after CLK back within 3 %% within 1 us", phase));
        end

        // Step 50 to 357 uA, eight low units at the nominal ff_cold unit, where
        // the doubled above ticks after an above event come faster than the
        // output returns
        unit_hi = 357e-6;
        for (int phase = 0; phase < 100; phase += 25) begin
            vout = 0.0;
            wake(0, 50e-6);
            #1000 @(posedge clk);
            #(phase) droops = 0;
            ramp_load(357e-6);
            settle(2000);
            $display("tb_plant: ff_cold, 0.8 power, 50 to 357 uA %0d ns after CLK: %.0f ns to settle, %0d droops",
                     phase, settle_ns, droops);
            check_listed(settle_ns <= 1000.0, $sformatf("ff_cold, 0.8 power: 50 to 357 uA %0d ns after CLK back within 3 %% within 1 us", phase));
        end

        if (misses) $display("tb_plant: %0d listed misses", misses);
        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end
endmodule
