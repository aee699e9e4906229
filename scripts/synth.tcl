# Synthesise the controller to sky130_fd_sc_hd

yosys -import

set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set outdir build/synth

# Read the kit cells as black boxes, then the design
read_liberty -lib $liberty
read_slang rtl/azul_controller.sv --top azul_controller

# Map to the kit. Every flop that holds its value unless enabled takes a
# scan flop, whose own input mux replaces the hold mux.
synth -top azul_controller -flatten
set map [open $outdir/scan_flops.v w]
puts $map {module \$_DFFE_NN0P_ (input D, C, R, E, output Q);
    sky130_fd_sc_hd__sdfrtn_1 _TECHMAP_REPLACE_ (.CLK_N(C), .D(Q), .SCD(D), .SCE(E), .RESET_B(R), .Q(Q));
endmodule
module \$_DFFE_PN0P_ (input D, C, R, E, output Q);
    sky130_fd_sc_hd__sdfrtp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(Q), .SCD(D), .SCE(E), .RESET_B(R), .Q(Q));
endmodule}
close $map
dfflegalize -cell {$_DFFE_NN0P_} 01 -cell {$_DFFE_PN0P_} 01 -cell {$_DFF_NN0_} 01 -cell {$_DFF_PN0_} 01
techmap -map $outdir/scan_flops.v
dfflibmap -liberty $liberty

# ABC maps for area. It reads a copy of the library with 8 added to the
# area of every cell, so that it also counts cells, which set the run time
# of every transistor bench. The ABC script is the default one with area
# recovery rounds added.
set in [open $liberty]
set out [open $outdir/abc_cells.lib w]
while {[gets $in line] >= 0} {
    if {[regexp {^(\s*area\s*:\s*)([0-9.]+)(\s*;.*)$} $line -> head area tail]} {
        set line "$head[format %.4f [expr {$area + 8.0}]]$tail"
    }
    puts $out $line
}
close $in
close $out
abc -liberty $outdir/abc_cells.lib -dont_use *lpflow* -dont_use *clkinv* -dont_use *probe* \
    -script "+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;&get,-n;&dch,-f;&nf,-R,1000;&put"
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Refuse latches and unmapped cells
select -assert-none t:\$* 
check -assert
tee -o $outdir/stat.txt stat -liberty $liberty

write_verilog -noattr $outdir/azul_controller.v
write_json $outdir/azul_controller.json
