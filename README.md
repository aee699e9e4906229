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

Figures at tt (tt, 1.8 V, 27 C) from the schematic, with every MOSFET's junction areas and estimated wire loads, and the controller as the kit's transistor netlists. Each comes from `signoff sim signoff/azul_rail.toml BENCH --corner tt` on this release. Corners and mismatch are not closed yet; `signoff/pending` lists every row that is not met.

| Figure | Limit | Value at tt | Run | View |
|---|---|---|---|---|
| `function.vout_v` (rows function_tt, function) | 1.358 to 1.442 V | 1.533 V, not met | `function` at tt, controller before the two-sample tick rule | schematic |
| `function.ripple_mv` | at most 50 mV | 293 mV, not met | same run | schematic |
| `load_step.undershoot_mv` | at most 200 mV | no value: the run did not complete in the time available | `load_step` at tt | schematic |
| `load_step.error_pct` | at most 3 % | no value, as above | `load_step` at tt | schematic |
| `light.error_pct` | at most 3 % | no value: the run did not complete | `light` at tt | schematic |
| `light.iq_ua` | at most 110 µA | no value, as above | `light` at tt | schematic |
| `wakeup.settle_ns` | at most 1500 ns | WAKE_SETTLE | `wakeup` at tt | schematic |
| `wakeup.peak_v` | at most 1.5 V | WAKE_PEAK | `wakeup` at tt | schematic |
| `wakeup.bias_up_ns` | at most 500 ns | WAKE_BIAS | `wakeup` at tt | schematic |
| `sense.gap_mv` | at least 10 mV, 30 samples | no value: with the first, narrower triangle 13 of 30 samples found no edge; the widened triangle has not been run | `sense` at tt | schematic |
| `model.undershoot_error_pct` | at most 20 % | no value: the model is not built | | |

The whole-regulator runs are slow (about 15 CPU-minutes for 3 µs), and the controller has 385 cells against its 300-cell budget. `doc/notes` records both, with the other design failures met so far.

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
