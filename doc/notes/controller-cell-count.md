# Controller: cell count

The controller now synthesises to 319 cells of sky130_fd_sc_hd, down from 385, with 3,174 transistors instead of 3,270. The budget of 300 cells is not met. The control law, its timing rules, the ports and every structure that the other controller notes rely on are unchanged: the delay line of 21 dlygate4sd3_1, the start latch, the request flops clocked by the comparator pins, the capture and commit pair that load from each other, and the load flops.

## Changes

| Where | Before | Now |
|---|---|---|
| I + 1 and I - 1 | two adders with saturation, then a three-way mux | I with the bits up to its lowest 0 (up) or lowest 1 (down) flipped. Both masks (`ones_below`, `zeros_below`) come from I alone, so a request still only selects a settled value |
| Droop climb | I plus a decoded addend of 1, 2, 4 or 8 | a carry injected at the climb's own bit (`climb_at`), then the same cut back to 64 |
| Array decoder | the partial row enabled by `row == r` | enabled by `row >= r` (`row_reached`). Every row above the shown one is full anyway, so the units are the same |
| `sel_lo` | inverter on the bank flop's output | Q_N of the same dfbbp_1 |
| Flops with a hold mux | dfrtn_1 or dfrtp_1 behind a mux | sdfrtn_1 or sdfrtp_1, whose scan mux does the hold: `step_last_row`, `tick_mask`, `burst_left`, `coarse_mask`, `req_tick_below` and `req_tick_above` |
| ABC | kit library as it is | a copy in `build/synth/abc_cells.lib` with 8 added to every cell's area, so that the mapping also counts cells |

The scan flops change no clock and no reset. Each flop keeps its own clock, and the mux in front of it is the one that was there before, now inside the cell.

## Results

| | Before | Now |
|---|---|---|
| Cells | 385 | 319 |
| Transistors | 3,270 | 3,174 |
| Flops and latches (delay cells excluded) | 49 | 49, of which 16 scan flops |

You will find that ABC's count moves by up to about 10 cells when the same logic is written in a different form. The prefix masks written as `always_comb` loops gave 331 cells, the vector form in the source gives 319. Check the count after any edit to the controller.

## Where the cells are

The count below splits the combinational cells by the flops or outputs that they alone feed.

| Structure | Cells |
|---|---|
| Delay line, start latch, load flops | 25 |
| Other flops | 45 |
| Array decoder (`unit_on` only) | 92 |
| I + 1 and I - 1, shared by the decoder and the commit | 27 |
| Climb, rescale and the commit's choice of code | 40 |
| Above-tick burst count | 14 |
| Droop step row | 8 |
| Requests, choice of the pulse, watchdog and the rest | 68 |

The decoder cannot go much lower. Each of the 64 `unit_on` bits needs its own driving cell, and the eight row fills, seven row compares and six column compares come on top, about 86 cells in all. With the 70 delay, latch and flop cells that stay, 300 cells would leave about 144 for the code arithmetic and the control, against 157 now. ABC already maps that logic close to a count by hand, and no rewrite of the same behaviour was found that closes the gap.

## Checks

The new RTL was checked against the previous one with Yosys (`equiv_make`, `equiv_simple`, `equiv_induct`). Every flop was matched by name, the kit cells were replaced by models on one global clock and the asynchronous resets were made synchronous (`async2sync`). All 314 equivalence points were proven. This check compares the logic in front of every flop, latch and output, not the clock pins, which are written exactly as before. The check script is not part of the repository.

`make synth` and `make test` were run before and after the change. Every summary line is the same, and the listed misses are the same eight.

| Test | Before | After |
|---|---|---|
| controller_tb_steps | PASS, 362 checks | PASS, 362 checks |
| controller_tb_plant | MISS, 54 passed, 3 failed, all listed | MISS, 54 passed, 3 failed, all listed |
| controller_gate_level | MISS, 408 passed, 5 failed, all listed | MISS, 408 passed, 5 failed, all listed |
| environment and bench measurement cases | 21 PASS | 21 PASS |

The 319-cell netlist was also run alone on transistors with slow edges (`tests/controller/slow_edges.tcl`) at two corners, with the bench's own solver settings (0.5 ns maximum step, reltol 1e-4). Every check passed, and the pulse widths are close to the 381-cell figures in the note on runt pulses.

| Corner | Checks | Pulses | Shortest high | Shortest low | Analysis time |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 33 passed, 0 failed | 16 | 8.33 ns | 8.76 ns | 1,789 s |
| ff, 1.98 V, -40 C | 33 passed, 0 failed | 17 | 5.40 ns | 5.84 ns | 2,278 s |

The ss corner and the whole-regulator benches were not run.
