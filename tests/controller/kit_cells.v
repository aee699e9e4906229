// Kit cell models for RTL simulation

`timescale 1ns / 1ps

// dlygate4sd3_1 carries its fastest delay, 0.35 ns at ff_n40C_1v95, so the
// event pulse runs at its highest rate here.
module sky130_fd_sc_hd__dlygate4sd3_1 (input A, output X);
    assign #0.35 X = A;
endmodule

module sky130_fd_sc_hd__dfbbp_1 (input CLK, input D, input SET_B, input RESET_B, output reg Q, output Q_N);
    assign Q_N = ~Q;
    always @(posedge CLK or negedge SET_B or negedge RESET_B)
        if (!RESET_B)    Q <= 1'b0;
        else if (!SET_B) Q <= 1'b1;
        else             Q <= D;
endmodule
