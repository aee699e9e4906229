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

Figures at tt (tt, 1.8 V, 27 C) from the schematic, with every MOSFET's junction areas and estimated wire loads, and the controller as the kit's transistor netlists. Each comes from the whole `signoff run` that `.ci/run` made on this release's circuits, 87 minutes from a clean clone, which ended `SIGNOFF OPEN`. Corners and mismatch are not closed yet, and `signoff/pending` lists every row that is not met at every corner.

| Figure | Limit | Value at tt | Run | View |
|---|---|---|---|---|
| `function.vout_v` (rows function_tt, function) | 1.358 to 1.442 V | 1.397 V, met | `function` | schematic |
| `function.ripple_mv` (row ripple) | at most 50 mV | 35.9 mV, met | `function` | schematic |
| `load_step.undershoot_mv` (row undershoot) | at most 200 mV | no value in the sign-off run (45-minute time-out); 146.6 mV, met, when its deck ran again outside sign-off with no time-out | `load_step`, and its deck run again outside sign-off | schematic |
| `load_step.error_pct` (row regulation_high) | at most 3 % | no value in the sign-off run; 1.66 %, met, in the rerun | as above | schematic |
| `light.error_pct` (row regulation_low) | at most 3 % | no value in the sign-off run (45-minute time-out); 9.39 %, not met, when its deck ran again outside sign-off with no time-out | `light`, and its deck run again outside sign-off | schematic |
| `light.iq_ua` (row quiescent) | at most 110 µA | no value in the sign-off run; 82.9 µA, met, in the rerun (stretch goal of 60 µA missed) | as above | schematic |
| `wakeup.settle_ns` (row wakeup_time) | at most 1500 ns | 737 ns, met | `wakeup` | schematic |
| `wakeup.peak_v` (row wakeup_peak) | at most 1.5 V | 1.466 V, met | `wakeup` | schematic |
| `wakeup.bias_up_ns` (row bias_startup) | at most 500 ns | 10.1 ns, met | `wakeup` | schematic |
| `sense.gap_mv` (row window_gap) | at least 10 mV in 30 samples | 24.9 mV (smallest of 30), met | `sense`, 30 samples | schematic |
| `model.undershoot_error_pct` (row model_agreement) | at most 20 % | no value: the model is not built | | |

`sense` also printed a smallest LO-to-droop spacing of 17.7 mV over its 30 samples. The rerun of the `load_step` deck at tt (2668 s of analysis time, just under the 45-minute time-out that the run inside sign-off exceeded) also printed a ripple of 133 mV at 5 mA, and after the step back to 0.5 mA an overshoot of 365 mV and 1180 ns to settle. Those datasheet figures are far from where they should be and are the next work on the loop. The other corners are in the design review. The ss_cold corner does not work yet, because the bias does not start correctly at 1.62 V and -40 C.

![VOUT, code and load of the main run at tt](doc/function_tt.png)

The plot comes from `make plot` (the `function` bench's stimulus, tt, schematic). The output wakes up unloaded, the 2 mA step at 1 µs fires droop steps until the code carries the load, and the code then toggles between 9 and 10 units.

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

You need the tools that the build checks for (xschem, ngspice, Yosys with `read_slang`, Icarus Verilog, gnuplot, tclsh with tcllib) and the sky130A kit under `$PDK_ROOT`. The build stops with a message that names whatever is missing, including a wrong kit name in `$PDK`.

```
make plot     # builds everything, runs the whole regulator at tt, plots VOUT, the code and the load
make test     # own tests: controller steps in Icarus, environment check, bench measurements
```

`make plot` writes `build/main/function.png`. `make clk-low` runs the wake-up with CLK held low. `make all` netlists the leaf cells, synthesises the controller and writes the switch array.

| Step | Make target | Output |
|---|---|---|
| Leaf cells from xschem | `netlist` | `build/xschem/*.spice` |
| Controller through Yosys to the kit's transistors | `synth` | `build/spice/azul_controller.spice` |
| Switch array, unit by unit | `array` | `spice/azul_array.spice` (committed, generated) |
| Main run at tt | `sim`, `plot` | `build/main/function.png` |
| Own tests | `test` | pass or fail per test |
| Sign-off | `signoff` | `build/signoff/` |

## Sign-off

The project needs the `signoff` command, which runs every bench at every corner of `signoff/azul_rail.toml` and holds each figure to the specification's limits. Only its last line, `SIGNOFF PASS`, is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints. `.ci/run` installs what it needs, builds everything from source, runs `make test` and then `signoff run` on each configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: bias, ladder, comparators, driver, switch units, output capacitor |
| `spice/` | Switch array and top level |
| `rtl/` | Controller |
| `bench/` | ngspice benches |
| `scripts/` | Netlisting, synthesis, transistor netlist of the controller, array writer, main run |
| `tests/` | Controller test, measurement tests and their cases |
| `doc/` | Design review and notes on design failures |
