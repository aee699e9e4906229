# Whole-regulator benches run far over 6 CPU-minutes

The first `function` run at tt (3 µs, method gear) took 14.7 CPU-minutes through `signoff sim`, against the 6 CPU-minute budget of a whole-regulator bench. ngspice spent most of it loading the 3400 transistors of the synthesised controller, at about eight Newton iterations per accepted time point around each event.

Measured on the controller alone, 200 ns with four events at tt:

| Options | CPU time |
|---|---|
| default solver, 0.1 ns print step (which also caps the time step) | 174 s |
| `tran 1n ... 0 10n`, KLU | 58 s |
| as above, plus `bypass=1` | 38 s |
| as above, method trap | 22 s |

The sign-off configuration now passes `method=gear klu bypass=1`, and every whole-regulator bench lets the time step grow to 5 or 10 ns between events. Trap was faster still, but it gave a different trajectory from gear within 300 ns of wake-up, so it is not used until the two agree on a settled run.

What will be done about it: bring the controller within its 300-cell budget (it has 385 cells now), which cuts the transistor count by about a quarter; shorten each bench's quiet phases; and run the benches of one corner in parallel only as far as the machine's cores allow. Until then a full `signoff run` of the four whole-regulator benches at four corners does not fit in the CI time.
