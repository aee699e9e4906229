// Controller code steps

`timescale 1ns / 1ps

module tb_steps;
    logic en, ready, clk = 0, range_hi = 1;
    logic below = 0, above = 0, droop = 0;
    logic [63:0] unit_on;
    logic sel_hi, sel_lo;
    int failures = 0, checks = 0;

    azul_controller dut (.*);

    always #50 clk = ~clk;

    function automatic int count_on();
        int n = 0;
        for (int k = 0; k < 64; k++) n += unit_on[k];
        return n;
    endfunction

    // Check the code, a thermometer and no unknown output
    task automatic expect_code(int want, string what);
        checks++;
        if ($isunknown(unit_on) || $isunknown(sel_hi) || $isunknown(sel_lo)) begin
            failures++;
            $display("FAIL %s: unknown output at %0t", what, $time);
        end else if (count_on() != want || unit_on != (want == 64 ? {64{1'b1}} : (64'd1 << want) - 64'd1)) begin
            failures++;
            $display("FAIL %s: %0d units on, expected %0d at %0t", what, count_on(), want, $time);
        end
    endtask

    // Pulse a comparator output for 3 ns, then wait out the event period
    localparam int BELOW = 0, ABOVE = 1;

    task automatic edge_on(input int which);
        if (which == BELOW) below = 1; else above = 1;
        #3;
        below = 0;
        above = 0;
        #7.6;
    endtask

    initial begin
        $display("tb_steps: reset");
        #1 en = 0;
        ready = 0;
        #220 en = 1;
        #20 ready = 1;
        #30 expect_code(0, "after reset");
        if (sel_hi !== 1'b1 || sel_lo !== 1'b0) begin
            failures++;
            $display("FAIL bank select after reset: sel_hi=%b sel_lo=%b", sel_hi, sel_lo);
        end

        $display("tb_steps: 70 below edges at the fastest event rate");
        for (int i = 1; i <= 70; i++) begin
            edge_on(BELOW);
            expect_code(i > 64 ? 64 : i, $sformatf("below step %0d", i));
        end

        $display("tb_steps: 70 above edges back to zero");
        for (int i = 1; i <= 70; i++) begin
            edge_on(ABOVE);
            expect_code(i > 64 ? 0 : 64 - i, $sformatf("above step %0d", i));
        end

        $display("tb_steps: droop fills rows of the step");
        for (int i = 1; i <= 3; i++) begin
            edge_on(BELOW);
        end
        expect_code(3, "three units before droop");
        droop = 1;
        #30 expect_code(32, "droop step 8(I+1) with I=3");
        droop = 0;
        #40 expect_code(4, "code after droop");

        $display("tb_steps: above still high when the droop mask ends");
        droop = 1;
        #30 above = 1;
        #3 droop = 0;
        #30 above = 0;
        #20 expect_code(4, "droop +1, then above -1 after the mask");

        $display("tb_steps: above edge inside the droop mask");
        droop = 1;
        #30 above = 1;
        #1 droop = 0;
        #1 above = 0;
        #30 expect_code(5, "above pulse inside the mask is ignored");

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
