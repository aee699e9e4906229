// Controller around a behavioural regulator

`timescale 1ns / 1ps

module tb_plant;
    logic en, ready, clk = 0, range_hi = 1;
    logic below = 0, above = 0, droop = 0;
    logic [63:0] unit_on;
    logic sel_hi, sel_lo;
    int failures = 0, checks = 0;

    // Plant: 500 pF, high units fitted to the switch bench at tt
    // (130 uA at 0.22 V and 270 uA at 0.58 V across), comparators with
    // 9 to 10 ns delay at the tap levels that the bias bench printed
    real vout = 0.0, vin = 1.8, cap = 500e-12, iload = 0.0, drop, i_units;
    int code, code_min, code_max, droops;
    real vout_min, vout_max;

    azul_controller dut (.*);

    always #50 clk = ~clk;

    always #0.1 begin
        code = $countones(unit_on);
        drop = vin - vout;
        i_units = code * (667.5e-6 * drop - 348e-6 * drop * drop);
        vout = vout + (i_units - (vout > 0.0 ? iload : 0.0)) * 0.1e-9 / cap;
        if (vout < 0.0) vout = 0.0;
    end

    always #0.5 begin
        above <= #9.5 (vout > 1.4158);
        below <= #9.5 (vout < 1.3843);
        droop <= #9 (vout < 1.3527);
    end

    always @(posedge droop) droops++;

    task automatic check(bit ok, string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    // Track the codes visited in a window
    task automatic watch(real span_ns);
        code_min = 64;
        code_max = 0;
        vout_min = vin;
        vout_max = 0.0;
        droops = 0;
        repeat (int'(span_ns)) begin
            #1;
            if (code < code_min) code_min = code;
            if (code > code_max) code_max = code;
            if (vout < vout_min) vout_min = vout;
            if (vout > vout_max) vout_max = vout;
        end
    endtask

    initial begin
        #1 en = 0;
        ready = 0;
        #20 en = 1;
        #20 ready = 1;

        $display("tb_plant: wake-up unloaded, then 2 mA");
        #960 iload = 2e-3;
        #1000 watch(1000);
        $display("tb_plant: codes %0d to %0d at 2 mA, %0d droops, output %.4f to %.4f V", code_min, code_max, droops, vout_min, vout_max);
        check(code_max - code_min <= 1, "steady state toggles between two adjacent codes");
        check(droops == 0, "no droop in steady state");

        $display("tb_plant: 2 to 5 mA and back to 0.5 mA");
        iload = 5e-3;
        #1500 watch(500);
        $display("tb_plant: codes %0d to %0d at 5 mA, %0d droops", code_min, code_max, droops);
        check(code_max - code_min <= 1, "settled at 5 mA");
        iload = 0.5e-3;
        #2000 watch(500);
        $display("tb_plant: codes %0d to %0d at 0.5 mA, output %.3f V", code_min, code_max, vout);
        check(code_max - code_min <= 1 && code_max <= 4, "settled at 0.5 mA after the release");

        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end
endmodule
