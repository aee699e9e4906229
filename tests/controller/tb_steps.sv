// Controller code steps

`timescale 1ns / 1ps

module tb_steps;
    logic en = 0, ready = 0, clk = 0, range_hi = 1;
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
        if ($isunknown({unit_on, sel_hi, sel_lo})) begin
            failures++;
            $display("FAIL %s: unknown output at %0t", what, $time);
        end else if (count_on() != want || unit_on != (want == 64 ? {64{1'b1}} : (64'd1 << want) - 64'd1)) begin
            failures++;
            $display("FAIL %s: %0d units on, expected %0d at %0t", what, count_on(), want, $time);
        end
    endtask

    // Pulse a comparator output for 3 ns, then wait for the event to commit
    task automatic edge_on(ref logic line, input real spacing);
        line = 1;
        #3 line = 0;
        #(spacing - 3);
    endtask

    initial begin
        $display("tb_steps: reset");
        #220 en = 1;
        #20 ready = 1;
        #30 expect_code(0, "after reset");
        if (sel_hi !== 1'b1 || sel_lo !== 1'b0) begin
            failures++;
            $display("FAIL bank select after reset: sel_hi=%b sel_lo=%b", sel_hi, sel_lo);
        end

        $display("tb_steps: 70 below edges at the fastest event rate");
        for (int i = 1; i <= 70; i++) begin
            edge_on(below, 10.6);
            #12;
            expect_code(i > 64 ? 64 : i, $sformatf("below step %0d", i));
        end

        $display("tb_steps: 70 above edges back to zero");
        for (int i = 1; i <= 70; i++) begin
            edge_on(above, 10.6);
            #12;
            expect_code(i > 64 ? 0 : 64 - i, $sformatf("above step %0d", i));
        end

        $display("tb_steps: droop fills rows of the step");
        for (int i = 1; i <= 3; i++) begin
            edge_on(below, 10.6);
            #12;
        end
        expect_code(3, "three units before droop");
        droop = 1;
        #30 expect_code(32, "droop step 8(I+1) with I=3");
        droop = 0;
        #40 expect_code(4, "code after droop");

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
