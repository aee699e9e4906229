# azul-rail

azul-rail is an event-driven digital LDO for SKY130. It regulates 1.4 V from a 1.62 to 1.98 V supply on a 500 pF cap_mim_m3_1 output capacitor, for loads up to 5 mA in the high range and 0.6 mA in the low range. It is meant for power-gated digital islands that must come back within microseconds, from -40 to 125 C.

Three continuous-time comparators watch the output through a resistor ladder. Their edges are the only events that move the controller, so nothing switches while the output sits inside its window. A droop edge turns on a large proportional step through a combinational path. A 10 MHz clock from the chip serves only as a watchdog that re-triggers the controller while the output sits outside the window.

```
 VREF ──────────────┬──────────┬──────────┐
                    │          │          │
 VOUT ─► ladder ─UP─►cmp_up   ─LO─►cmp_lo ─DR─►cmp_dr
           ▲         │above     │below      │droop
 bias ─NB──┘─tails──►│          │           │
  ▲ EN   └─READY─┐   ▼          ▼           ▼
                 └─► controller (sky130_fd_sc_hd) ◄── CLK, EN, RANGE
                     └─► unit_on[63:0], SEL_HI, SEL_LO ─► 128 drivers ─► 64 + 64 pfet_01v8 switches ─► VOUT
```

## Results

Figures from one `.ci/run` on a clean clone of this release (the `signoff run` of `signoff/azul_rail.toml`), with the whole sense core drawn and extracted (capacitance only) and the drivers, switches and output capacitor as schematics with junction areas. The controller is simulated as the kit's transistor netlists. Every whole-regulator deck stops at a fixed count of accepted time points and prints only the figures whose windows it reached; "stopped" below means that the run reached that count first. `signoff/pending` lists every row that is not met at every corner.

| Figure (row) | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| `function.vout_v` (function_tt, function) | 1.358 to 1.442 V | 1.413 V | 1.393 V | 1.381 V | 1.401 V |
| `function.ripple_mv` (ripple) | at most 50 mV | 48.2 mV | 30.3 mV | 42.3 mV | 65.6 mV |
| `load_step.undershoot_mv` (undershoot) | at most 200 mV | stopped at 1.995 µs | 181 mV | 72.7 mV | stopped before 2 µs |
| `load_step.error_pct` (regulation_high) | at most 3 % | stopped before 3 µs | stopped | stopped | stopped |
| `light.error_pct`, `light.iq_ua` (regulation_low, quiescent) | at most 3 %, 110 µA | stopped before 7 µs | stopped | stopped | stopped |
| `wakeup.settle_ns`, `wakeup.peak_v` (wakeup_time, wakeup_peak) | 1500 ns, 1.5 V | stopped before 2.5 µs | stopped | stopped | stopped |
| `wakeup.bias_up_ns` (bias_startup) | at most 500 ns | 17.5 ns | 27.0 ns | 32.8 ns | 12.4 ns |
| `bias.loop_pm_deg` (bias_stability) | at least 45 degrees | 92.8 | 93.2 | 92.6 | 93.3 |
| `sense.gap_mv`, smallest of 30 samples (window_gap) | at least 10 mV | 23.1 mV | 24.4 mV | 23.1 mV | 22.1 mV |
| `model.undershoot_error_pct` (model_agreement) | at most 20 % | no value: the model is not built | | | |

The `load_step` figures come from a step that lands 1.5 µs after EN, where the output may not have settled from the wake-up, so they move with the time step. At tt the run reached its point limit at 1.995 µs, 5 ns before the end of the undershoot window (the same deck rerun with the time reached printed). The same tt deck with no point limit found the output at 1.453 V before the step and printed 191.6 mV, and with its maximum step cut from 5 ns to 0.5 ns it found 1.464 V and printed 202.9 mV, over the 200 mV limit by the deck's own measure (both run on the sign-off deck of this release, drawn core extracted).

`signoff run signoff/azul_sense.toml` ended `SIGNOFF PASS`: DRC, LVS and extraction of the four drawn cells, `sense_window` on the extracted core and the planted layout fault.

The output regulates 2 mA inside the 3 % band at every corner. The ripple is within 50 mV at tt, ss_hot and ss_cold and misses at ff_cold, where the load sweep showed the code moving between 5 and 7 around a load of 5.6 units (the note on the load sweep at ff_cold). At ss_cold the mean sits at 1.381 V, under the nominal lower window edge, and the output reached 1.352 V, under the nominal droop edge. The ripple at ss_hot was 128 mV in the release before, whose circuits differ from these only in the sense core, and that difference is not traced. `load_step`, `light` and `wakeup` still stop at their point limits before the windows of most figures. Traced wake-ups of the release before, with a 1 ns step, peaked at 1.541 V at tt and 1.554 V at ff_cold (the note on the wake-up overshoot), so the wake-up rows are not met either. The whole-regulator benches are over their CPU budget (see the note on whole-regulator CPU time in `doc/notes`).

![VOUT, code and load of the main run at tt](doc/function_tt.png)

The plot comes from `make plot` on the first circuit and has not been redrawn for this release.

The sense core (bias, ladder, window and droop comparators) comes from `scripts/layout.tcl` and `make doc/sense_core_layout.png`. Every cell passes the kit's DRC in KLayout and Magic and matches its schematic in LVS (`signoff run signoff/azul_sense.toml`).

![Drawn sense core](doc/sense_core_layout.png)

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN | supply | 1.62 to 1.98 V. Feeds the switches, bias, comparators, drivers and logic |
| VSS | ground | |
| VOUT | output | 1.4 V, up to 5 mA (RANGE = 1) or 0.6 mA (RANGE = 0) |
| VREF | input | 0.7 V from outside. Drives comparator gates only |
| EN | input | 1 runs the regulator. 0 opens every switch, turns the bias off and resets the controller |
| RANGE | input | 1 selects the high bank, 0 the low bank. Synchronised to CLK inside |
| CLK | input | 10 MHz watchdog clock. It must run whenever EN is high, because the watchdog, the doubling of the droop step and the RANGE synchroniser depend on it |

The controller leaves reset when the bias raises READY, not on a CLK count.

## Using it

You need the tools that the build checks for (xschem, ngspice, Yosys with `read_slang`, Icarus Verilog, OpenSTA, Magic, gnuplot, tclsh with tcllib) and the sky130A kit under `$PDK_ROOT`. The build stops with a message that names whatever is missing, including a wrong kit name in `$PDK`.

```
make plot     # builds everything, runs the whole regulator at tt, plots VOUT, the code and the load
make test     # own tests: controller steps in Icarus, environment check, bench measurements
```

`make plot` writes `build/main/function.png`. `make clk-low` runs the wake-up with CLK held low. `make sweep` runs the 2 mA steady state at ten loads across one switch unit at ff_cold and ss_hot, and `make crossings` runs the block benches at the crossings of the specification's ranges. `make all` netlists the leaf cells, synthesises the controller, writes the switch array and draws the sense core.

| Step | Make target | Output |
|---|---|---|
| Leaf cells from xschem | `netlist` | `build/xschem/*.spice` |
| Controller through Yosys to the kit's transistors | `synth` | `build/spice/azul_controller.spice` |
| Switch array, unit by unit | `array` | `spice/azul_array.spice` (committed, generated) |
| Sense core drawn in Magic | `layout` | `build/layout/*.gds` |
| Layout picture | `doc/sense_core_layout.png` | `doc/sense_core_layout.png` (committed, generated) |
| Main run at tt | `sim`, `plot` | `build/main/function.png` |
| Own tests | `test` | pass or fail per test |
| Sign-off | `signoff` | `build/signoff/` |

## Sign-off

The project needs the `signoff` command, which runs every bench at every corner of `signoff/azul_rail.toml` and `signoff/azul_sense.toml` and holds each figure to the specification's limits. The second configuration also checks DRC, LVS and extraction of the drawn cells. Only its last line, `SIGNOFF PASS`, is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints. `.ci/run` installs what it needs, builds everything from source, runs `make test` and then `signoff run` on each configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: bias, ladder, comparators, driver, switch units, output capacitor |
| `spice/` | Switch array and top level |
| `rtl/` | Controller |
| `bench/` | ngspice benches |
| `scripts/` | Netlisting, synthesis, transistor netlist of the controller, array writer, main run |
| `tests/` | Controller tests (RTL, gate level, transistors), measurement tests and their cases, planted faults |
| `doc/` | Design review and notes on design failures |
