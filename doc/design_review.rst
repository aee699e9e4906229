Design review
=============

The plan was reviewed before design work against the specification alone, by working concrete cases through it without simulation, and each fault was kept with its failing case. The table keeps each finding, the fix that went into the design, and the run that covers it. The last column says whether that run exists in this release and what it printed at tt, from the schematic.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering run, and what it printed at tt
   * - R1
     - A plain beta multiplier makes IT·R rise with temperature, so the window runs 23 mV at -40 C and 40 mV at 125 C, and the 30-sample gap can fall under 10 mV.
     - serious
     - A VGS/R branch on res_high_po cancels the multiplier's slope. Window comparator pair and mirror of 30 µm² each.
     - ``bias`` bench (IT·R at -40, 27 and 125 C) and ``sense`` with 30 samples. See `Results of the first circuit`_.
   * - R2
     - A 2 ns event pulse cannot carry the code update at the slow corner.
     - serious
     - The pulse comes from 15 kit delay cells (dlygate4sd3_1), high and low for at least 5.25 ns at ff. The code moves by one unit a pulse.
     - Icarus step test, 0 to 64 and back at the fastest pulse rate: 146 checks, 0 failed. The flow's slack is not built yet.
   * - R3
     - Merged below and droop edges stall the integral, and the output cycles without end at ff_cold.
     - serious
     - One request flop per edge, served one at a time. P is held during droop. Above is masked until the release pulse has ended.
     - ``load_step`` prints ``ripple_5ma_mv``. See `Results of the first circuit`_. The Icarus plant test checks that no droop fires in steady state at 2 mA.
   * - R4
     - A comparator whose first stage swings from a rail is too slow for the ripple budget.
     - serious
     - First stage clamped. Ripple budget redone as window plus Iu·tw/C.
     - ``comparator`` bench prints the window delay at 0.45 mV/ns on its input, and ``function`` prints ``ripple_mv``.
   * - R5
     - Wake-up misses 1.5 µs at ss_hot and 1.5 V at ff_cold.
     - serious
     - Flat thresholds, P doubling on ticks during droop, bias ready from the bias itself.
     - ``wakeup`` bench. See `Results of the first circuit`_: met at tt and ss_hot; at ff_cold the peak reached 1.860 V, which is open.
   * - R6
     - Undershoot at ss_hot near 200 mV with the droop comparator swinging from a rail.
     - serious
     - Droop comparator clamped, tail 20 µA, path budget 8 ns.
     - ``load_step`` prints ``undershoot_mv``; ``comparator`` prints ``droop_ns``.
   * - R7
     - Leaving reset on a CLK count lets a partly biased comparator fire a false droop, and a stopped CLK holds the regulator off.
     - moderate
     - Reset ends on the bias's READY.
     - ``wakeup`` (bias and controller start in one run). The wake-up run with CLK held low is in `CLK stopped`_.
   * - R8
     - The light bench starting from 0 V runs 15 to 20 µs.
     - moderate
     - The no-load phase starts from an initial condition at 1.4 V.
     - CPU time in `Simulation time`_.
   * - R9
     - The CPU budget left out the planted faults.
     - moderate
     - Faults aimed at short benches. No fault is built yet.
     - Wall time of ``signoff run`` in `Simulation time`_.
   * - R10
     - A window path through the event pulse adds about 7 ns and the ripple reaches 60 mV.
     - serious
     - I + 1 and I - 1 are formed ahead and a pending request selects one at once. The pulse only commits it.
     - Icarus step test checks the code shown 10.6 ns after each edge; ``function`` prints ``ripple_mv``.
   * - R11
     - The watchdog steps I a second time while the output returns slowly from above the window.
     - serious
     - The first above tick waits four whole CLK cycles. A tick also needs the comparator outside at the CLK edge that raises it and at the edge before, so a level that has already cleared never steps I.
     - The Icarus plant test runs the controller around a behavioural regulator and fails on more than two codes or any droop in steady state at 2 mA (it printed codes 9 to 10, no droop). The load sweep across one unit at ff_cold and ss_hot on transistors is not built yet and is listed as pending.
   * - R12
     - The LO-to-droop spacing had no mismatch budget.
     - serious
     - Droop pair of four times the window pair's area.
     - ``sense`` prints ``droop_gap_mv`` over 30 samples.
   * - R13
     - One eighth of a high unit falls under the minimum width.
     - moderate
     - Both banks at L = 0.3 µm, low unit one finger of 0.6 µm, high unit eight such fingers.
     - ``switch`` bench at tt: 130.3 µA and 16.30 µA at 0.22 V across, ratio 7.996.
   * - R14
     - A load release drives the output toward VIN for microseconds.
     - serious
     - Consecutive above ticks remove 1, 2, 4, 8 and 16 units, one unit a pulse.
     - ``load_step`` prints ``overshoot_mv`` and ``release_ns``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test
   * - 1
     - After a droop at ff_cold, an above edge inside the ignore interval is dropped. Two units then feed 1.5 mA into 1 mA and the output climbs past 1.5 V before a watchdog tick.
     - serious
     - The above request is masked while droop is high and until the release pulse has ended. An above level still high when the mask ends gives a rising edge into the request flop, so it is counted.
     - Icarus step test: "above still high when the droop mask ends" (counted) and "above pulse inside the mask" (ignored), both passed.
   * - 2
     - With CLK stopped, P never doubles and RANGE is never synchronised, so the regulator does not regulate in every case although the port table promised it.
     - moderate
     - CLK must run whenever EN is high. The port table and the datasheet say so, and no document claims regulation without CLK.
     - `CLK stopped`_ records a wake-up run with CLK held low.

Results of the first circuit
----------------------------

Block benches, from ``signoff sim signoff/azul_rail.toml BENCH --corner tt`` on the schematic:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures at tt
   * - ``bias``
     - IT·R 7.01, 7.90 and 8.49 mV at -40, 27 and 125 C (spread 10.1 %, against ±10 %); READY 17.3 ns and 90 % of IT 9.2 ns after EN; 3.89 µA; taps at +15.8, -15.7 and -47.3 mV from 1.4 V
   * - ``comparator``
     - window 9.58 ns rising and 6.59 ns falling at 0.45 mV/ns on the input; droop 8.88 ns at 5 mV/ns; systematic offset -0.007 mV; tails 38.9, 19.9 and 20.2 µA
   * - ``switch``
     - high unit 130.3 µA and low unit 16.30 µA at 0.22 V across (ratio 7.996); high unit 270 µA at 0.58 V; gate edges 0.21 ns falling and 0.31 ns rising; output capacitor 501 pF

Whole regulator, from the same ``signoff run``:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ``function``
     - 1.397 V, 35.9 mV ripple
     - 1.372 V, 118 mV
     - 1.553 V, 0.005 mV (bias not started correctly)
     - 1.406 V, 179 mV
   * - ``wakeup``
     - 737 ns, 1.466 V peak, bias 10.1 ns
     - 1239 ns, 1.462 V, bias 14.4 ns
     - no settling, 1.521 V, bias 56.2 ns
     - 1514 ns, 1.860 V peak, bias 6.9 ns
   * - ``load_step``
     - time-out; the same deck run again outside sign-off with no time-out printed undershoot 146.6 mV, error 1.66 %, 5 mA ripple 133 mV, overshoot 365 mV, release 1180 ns
     - undershoot 185 mV, error 2.09 %, 5 mA ripple 58.2 mV, overshoot 199 mV, no settling within 1.5 µs of the release
     - undershoot -33 mV, error 11.7 %
     - time-out
   * - ``sense`` (30 samples)
     - gap at least 24.9 mV, LO to droop at least 17.7 mV
     - 28.5 mV, 20.1 mV
     - no edge found in any sample
     - 23.0 mV, 16.3 mV

The smallest LO-to-droop spacing at ff_cold, 16.3 mV, is to be compared with the dip under LO after a below event at ff_cold, which has not been measured yet.

CLK stopped
-----------

``make clk-low`` runs the ``wakeup`` bench at tt with CLK held at 0 V. Read off the waveform file that it writes, the output last left the 3 % band 827 ns after EN, peaked at 1.414 V, and then toggled between codes 4 and 5 with 38 mV peak to peak. Without CLK, P stays at 8 units, so the output took about 500 ns to reach the droop edge instead of doubling its way there. This holds at tt only and proves no more than that; RANGE is never synchronised without CLK, so the rule that CLK must run whenever EN is high stands in the port table.

.. image:: wakeup_clk_low_tt.png

Simulation time
---------------

Analysis time printed by ngspice (``rusage time``) in the ``signoff run`` of the latest ``.ci/run``, one ngspice thread each, sense core extracted with the 60 µm² window pair and the 17 × 17 µm CDRIVE, 319-cell controller. Each whole-regulator deck stops at a fixed count of time points (14,000 for ``function``, 8,000 for ``load_step``, 4,000 for ``light`` and 5,000 for ``wakeup``), and the counts that ``rusage`` prints run past those limits, because ``stop after`` counts differently. Every whole-regulator bench is over the 8 CPU-minute budget at its slowest corner. The ``sense`` samples took 4.9 to 8.2 s of analysis each on average at the four corners and 11.8 s at most, within 15 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ``function``
     - 1086 s, 12,465 points
     - 742 s, 8,688
     - 1302 s, 13,029
     - 1971 s, 13,796
   * - ``load_step``
     - 1008 s, stopped
     - 922 s, stopped
     - 1146 s, stopped
     - 1643 s, stopped
   * - ``light``
     - 458 s, stopped
     - 486 s, stopped
     - 556 s, stopped
     - 777 s, stopped
   * - ``wakeup``
     - 705 s, stopped
     - 673 s, stopped
     - 764 s, stopped
     - 949 s, stopped

The whole ``.ci/run`` (install, build, own tests and ``signoff run`` of both configurations, six simulations at once on an eight-core machine, nothing else running) took 53.5 minutes of wall time and 298 CPU-minutes (user and system time from ``/usr/bin/time``) from a clean clone, against the 60-minute aim and about 150 CPU-minutes. Within it, the spec rows of ``azul_rail`` took 2,959 s of wall time, and its ngspice runs printed 15,913 s (265 CPU-minutes) of analysis. The release before took 89 minutes and 498 CPU-minutes, and every whole-regulator bench took longer there (``function`` at ff_cold 3356 s for 14,284 points against 1971 s for 13,796). That difference is not traced.

The first circuit took 916 s (``function``) and 443 s (``wakeup``) at tt in its sign-off run. The note on whole-regulator CPU time in ``doc/notes`` records what was tried and where the time points go.

Review of the droop burst
-------------------------

The droop burst was given with the specification to a reviewer who had no part in it, and every case below was worked by hand from the switch, comparator and pulse figures in this document, with nothing simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that must cover it
   * - B1
     - 0.5 to 5 mA at tt. The below event at the step refreshes P to 8(I + 1), 40 units or about 8.4 mA at the droop edge against the 5 mA load. The first release lifts the output at 7.6 mV/ns for the 8.9 ns droop path, 68 mV, past LO and UP, and every later P of 56 or 64 units lifts it further (D5 recorded peaks of 1.48 V). The output then falls back through LO ahead of every droop, and that below edge resets the exponent. Every droop still climbs one unit, and the train stays at 28 droop edges over 1.45 µs. At ff_cold P is never below 8 units, about 7 mA, so the first release already clears LO by 10 mV and no burst ever starts.
     - serious
     - Size the climb from the code, so that no count of droops is kept and no window event can undo it. Window edges keep their single unit.
     - ``load_step`` and ``light`` print the settling time after each step at every corner. The Icarus plant test counts the droop edges of a 0.5 to 5 mA step with the tt and ss_hot unit currents.
   * - B2
     - 0.5 to 5 mA at ss_hot. 56 units carry 5 mA and about 6 carry 0.5 mA, so the code must climb 50 units (50 to 600 µA at ss_hot climbs from 5 to 54 low units). The burst moves I by one unit a pulse and the pulse period is 20 to 25 ns at the slow corner, so the climb alone takes 1.0 to 1.25 µs while the output swings between about 1.27 V at each droop and LO. Each new droop event also reloads the burst, and the units that the previous burst had not yet added are lost. The pulse cannot be made shorter, because R2 holds it at 5 ns or more at ff.
     - serious
     - Commit each droop's climb whole on the droop's own pulse, with I + n formed at capture. The climb then takes one droop cycle (about 45 ns at ss_hot) a step instead of one pulse a unit.
     - ``load_step`` and ``light`` at ss_hot. The controller bench commits a block of 8 in one pulse at the 100 MHz rate, and the flow's slack covers the adder.
   * - B3
     - 50 to 600 µA at tt, low range. The low unit is 25 µA (0.056 mV/ns on 445 pF) and the pulse period about 15 ns. P of 32 low units lifts the output only 5 mV past the droop edge on release, so ``below`` never falls and the exponent reaches 4 by about 220 ns. I reaches the 24 units that carry 600 µA near 330 ns with the output still at about -44 mV. The output then needs about 130 ns to climb the 30 mV to LO, the burst adds a unit every pulse meanwhile, and it stops at 33 or 34 units after the window path. The output crosses UP near 530 ns and heads for about 1.53 V, where 33 units carry 600 µA. The first above tick comes four CLK cycles after the above event, near 1 µs, and the output is back within 3 % only after about 1.3 µs. The brake cannot act earlier, because ``below`` is always asserted while ``droop`` is and the array then shows max(I, P). The last burst overshoots by about sqrt(2 · 30 mV · C / (Iu · T)) + tw / T + 1 units, which is 10 low units here, 11 at ss_hot in the low range and 5 at ss_hot in the high range.
     - serious
     - Bound each climb to a fraction of the code. A droop adds 1 unit below code 8, 2 from 8, 4 from 16 and 8 from 32, so after the above edge at most n - 1 units, under a quarter of the load, are left over. The first above tick after such a climb waits one CLK cycle instead of four and removes at most n - 1 units, one a pulse while ``above`` stays asserted.
     - The Icarus plant test sweeps the load across one unit at the top of each block size (codes 8, 16 and 32) at tt and ss_hot and fails on settling later than 1 µs. ``light`` at every corner.
   * - B4
     - A RANGE change during a burst, low range at tt. A climb toward 600 µA has up to 15 units left when RANGE is synchronised to the high bank. The rescale takes I from 20 low units to 3 high units, about the load, but nothing clears the burst count (today only droop, below and above events do). With ``below`` still asserted the burst goes on in high units of 0.2 mA, each adding 0.45 mV/ns, and about 3 pass before the output clears LO. Six units then feed 1.2 mA into 0.6 mA, and the output heads for about 1.64 V for the four-cycle above wait. Today's above burst has the same hole in the other direction.
     - serious
     - A RANGE rescale clears the burst count, the above-tick exponent and any climb state in the same update.
     - An Icarus case that changes RANGE in the middle of each kind of burst and checks the code after the rescale.
   * - B5
     - The burst is started and shown from the live ``below`` level. The term ``|burst_left & below`` reaches the ring input through one gate and the array through the step select, and the count keeps its remainder after the burst has stopped. In the low range the output later returns to LO at about 0.03 mV/ns, and ``below`` then spends about 15 ns between the gate thresholds. This is the condition in which D11 recorded the array jumping to 49 units and the pulse running on with ``above`` high.
     - serious
     - Start the pulse only from request flops. With whole-block commits (B2) the climb needs no term in the ring's start at all.
     - The block bench that crosses each edge at 0.03 mV/ns on the output, and the controller in Icarus with its cells' delays and slow input edges.

The law was built as amended by these findings: a droop commits I + n on its own pulse, with n of 1, 2, 4 or 8 decoded from I, and the pulse starts only from request flops. The departures made while building it are in the notes on the controller in ``doc/notes``. The Icarus step test covers B4 (RANGE during a climb and during a burst) and B5 (no pulse at either end of the code), and the plant test covers B1 to B3 at the tt, ff_cold and ss_hot unit currents.

Review of the first above tick after a short climb
---------------------------------------------------

At tt the output hunted through the droop edge at 2 mA (the note on the limit cycle at tt). A droop climb of two units at codes 8 to 15 brought I to about the load, and the release check and the early above tick one CLK cycle later both counted the droop step's overshoot against it, because that overshoot decays only through the switches' own output conductance (about 100 ns at 2 mA at tt). The change makes the early above tick follow only a climb of four units or more, so a climb of one or two waits the four cycles of an ordinary window toggle. It was given with the specification to a reviewer who had no part in it, who worked the cases below in the Icarus plant, with the switch current following the 0.8 power of its drop where noted (that law puts the code 9 and 10 rests 56 mV apart at 2 mA, as the transistor trace does).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that must cover it
   * - T1
     - 50 to 600 µA in the low range at ff_cold with a high unit of 376 µA, 5 % above nominal, and the 0.8 power law. The droop at 389 ns after the step climbs from 10 to 12 low units, below ticks lift the code to 15 and an above event at 836 ns leaves 14, whose rest is near 1.464 V. Without the early tick the output reaches 1.445 V during the four-cycle wait, and the doubled ticks then come one cycle apart (13, 11, 9) while the output, with a time constant near 0.54 µs at 600 µA, has hardly moved. A droop follows at 1,712 ns and the output settles after 1.70 to 1.78 µs at every CLK phase, against 0.49 to 0.57 µs before the change. With the linear law nothing exceeds 1 µs.
     - serious
     - Not mended. The early tick that the change removes rescued this case only by chance. Spacing consecutive ticks in the low range by the output's return time was tried and fails the ss_hot 50 to 600 µA step of the plant test (1,174 ns). Reverting the change brings back the limit cycle at tt.
     - Plant test case at four CLK phases, a listed miss; ``light`` at ff_cold.
   * - T2
     - The same hazard without any climb, before and after the change: 50 to 357 µA in the low range at ff_cold with the 0.8 power law. An above event at 881 ns takes the code from 10 to 9, whose rest is near 1.479 V, and the doubled ticks at 1,300, 1,400 and 1,500 ns take it to 4. A droop follows at 1,694 ns and the output settles after 1.69 to 1.85 µs.
     - serious
     - Not mended, as T1.
     - Plant test case at four CLK phases, a listed miss.
   * - T3
     - Climbs of 4 and 8 still return to the code that drooped. At tt, 0 to 3.72 mA (18.6 units), a droop at code 17 climbs to 21, the release check leaves 20, and the early tick and its burst take the code to 17 by 1,022 ns, whose rest is at the droop edge. Only a below event at 1,086 ns prevents a second droop.
     - moderate
     - Not built. An early burst of n - 3 units would end one unit above the code that drooped, and the step test's case for the coarse tick would then expect 21.
     - Step test; a plant sweep over 16 to 20 units at tt with the 0.8 power law.
   * - T4
     - ``coarse_mask`` is cleared only by a droop, a RANGE rescale, a below event or an above tick, so it can still arm a one-cycle tick and a burst at an unrelated above event over a microsecond after a climb of four. No failure was seen from it.
     - minor
     - Not built. Clearing it on every window event and below tick would stop it.
     - Step test: a climb of four, a below tick, then an above event with no tick one cycle later.
   * - T5
     - 2 mA at tt with a need of 9.5 units. No fault found: the changed law toggles codes 9 and 10 with 30.9 to 31.4 mV of ripple and no droop, and with a runt on each fall of ``above`` it visits codes 8 to 10 with 36.7 to 41.5 mV. Over 8.5 to 10.5 units at ten CLK phases, ripple exceeds 50 mV in 3 of 210 runs, against 5 of 210 before the change.
     - none
     -
     - ``function`` at tt.
   * - T6
     - Time above 1.442 V in the high range after a climb, and 0.5 to 5 mA at every corner. No fault found: the worst time above 1.442 V is 372 to 431 ns at ff_cold after the change (372 to 465 ns before) and the settling times are unchanged at tt and ss_hot over 71 and 111 loads.
     - none
     -
     - ``load_step`` at every corner.

The change was built as reviewed. The step test checks that the first above tick after a climb of two comes at the fifth CLK cycle, and the plant test holds T1 and T2 as listed misses. ``function`` at tt with the change printed 1.397 V and 35.1 mV of ripple (``signoff sim``, drawn core extracted, sign-off options), against 1.420 V and 212 mV before.

A wider change was also tried and not taken. It dropped the release check's step, made the early tick follow only climbs of four or more, and made every above tick after a droop, until the next window event, remove one unit and restart the four-cycle wait. In the plant with one unit lost on every fall of ``above`` it hunted in 17 of 216 cases, against 132 of 216 for the law before and for the law as built, but the same ``function`` run at tt printed 1.462 V and 75.7 mV of ripple, because after a droop that left I two units over it took one unit off every 500 ns.

Review of a wake-up change
--------------------------

At wake-up the watchdog doubles the droop step while the output is still charging, and every droop climb afterwards turns on 8(I + 1) units, five to nine times a 1 mA load (the note on the wake-up overshoot). Two rules limited to the wake-up were proposed: during the droop asserted at reset release, a tick doubles P only every second tick, and until the first above event or tick a window event sets P to 8 units. The change was given with the specification to a reviewer who had no part in it, who worked the cases below in the Icarus plant, with the unit current saturating at a large drop and a slow first droop release as fitted to the transistor trace at tt ("sat" below). Nothing was run as transistors. The main case improves: at tt, 1 mA from 0 V, the peak falls from 1.505 to 1.536 V to 1.444 to 1.446 V and settling from 821 to 880 ns to 609 to 661 ns over ten CLK phases.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that must cover it
   * - W1
     - The wake-up state clears only at an above event, which may never come. At ss_hot, sat, 1 mA, the output rests at 1.413 V with no event and P stays 8 at every phase, so a 1 to 5 mA step at 3 µs undershoots by 828 mV, against 111 mV as built. The same holds at tt with the linear unit, at 5 mA and at 600 µA in the low range.
     - serious
     - End the state on a condition that always comes, such as one whole CLK cycle inside the window, and refresh P then. A variant that does so clears by 1.32 µs at ss_hot and gives 123 mV, and was not run through every case.
     - Plant case: wake into 1 mA at ss_hot, rest, step to 5 mA. ``load_step`` at ss_hot.
   * - W2
     - The pulse that ends the state still sets P to 8, so a 5 mA step after it at ss_hot undershoots by 200 mV (124 mV as built).
     - serious
     - Take P from the new state in that commit (123 mV).
     - As W1, and a step test of P on that pulse.
   * - W3
     - The longer start-up droop raises I by more ticks, so at tt the 0.5 mA wake-up of ``load_step`` leaves I at 4 against 2.5 units, takes 1.48 µs to settle (0.46 to 0.50 µs as built), and the 5 mA step meets it: 287 to 342 mV against 127 to 129 mV.
     - serious
     - None found. A tick that does not double P could also leave I alone, which was not tried.
     - The ``load_step`` timeline in the plant at four phases a corner; ``load_step`` at tt.
   * - W4
     - ``ready`` is not tied to CLK, so at some phase a doubling still lands just before the crossing. At ff_cold, sat, two of ten phases peak at 1.512 to 1.551 V, as built 1.534 to 1.554 V.
     - serious
     - None within this change. The 18 to 20 ns first droop release must be traced.
     - Plant wake-up at ten phases a corner; ``wakeup`` at ff_cold at two ``ready`` phases.
   * - W5
     - A climb made only of below edges leaves P at 8, so seven checks of the step test fail (a droop from codes 3 to 32 shows 8 to 40 units where 32 or 64 are expected).
     - moderate
     - Decide the rule after a climb with no above event, then update the step test.
     - Step test.
   * - W6
     - EN rises with the output already inside the window and no load, so no pulse runs and P keeps 8. A 5 mA step at 1 µs undershoots by 398 to 1,304 mV, against 141 to 622 mV as built, which also keeps P at its reset value.
     - moderate
     - End the wake-up on the first CLK cycle after ``ready`` with ``droop`` low, and load P from I. The law as built needs the same at reset release.
     - Plant cases starting at 1.40 and 1.43 V; ``light`` starts at 1.395 V.
   * - W7
     - Light and low-range wake-ups get slower: 50 µA in the low range at tt peaks at 1.497 V and settles in 2,061 ns (1.440 V and 638 ns as built).
     - moderate
     - No limit covers them. W3's remedy would apply.
     - Plant wake-ups at 0, 50 and 600 µA.
   * - W8
     - A 5 mA step at 700 ns during the wake-up at tt undershoots by 1,055 mV (116 mV as built). Steps inside the start-up droop fail under both laws.
     - serious
     - The 700 ns case is W1 and W2. Steps inside the start-up droop are a gap in both laws that no limit covers.
     - Plant case with the step at several times after EN.
   * - W9
     - RANGE from low to high during a 600 µA wake-up keeps P at 32 rows of high-bank units: 1.876 V at ff_cold, as the law as built already does earlier in the wake-up (1.873 V).
     - moderate
     - Existing fault: P is not rescaled on RANGE during a droop.
     - Plant case with RANGE changing during the start-up droop.
   * - W10
     - The change adds 16 cells (335 against 319 and a 300-cell budget).
     - moderate
     - The budget is already missed.
     - ``make synth``.
   * - W11
     - A 5 mA wake-up takes 1.48 to 1.79 µs at tt (0.82 to 0.93 µs as built).
     - minor
     - No limit covers it.
     - Plant test.
   * - W12
     - EN dropped for 50 ns during the wake-up.
     - none
     - Reset covers it.
     - Plant case of this review.

The change is not built. Rule 1 alone leaves tt at 1.516 V and ff_cold at 1.534 to 1.551 V, and a first droop release of 10 ns instead of 18 leaves the law as built at 1.505 V at tt and 1.520 V at ff_cold, so no smaller change at the cause was found. The wake-up rows stay open until a law answers W1 to W4 and W8, and W6 and W9 are faults of the law as built that stand on their own.

Repairs of the first circuit
----------------------------

Each finding of the review of the first circuit is listed with the fix made in this release and the run that covers it. Figures named "schematic" come from ``signoff sim`` on the schematic; figures from whole-regulator runs use the drawn comparators, extracted, and are in `Results`_.

.. list-table::
   :header-rows: 1
   :widths: 4 40 36

   * - Case
     - Fix made
     - Covering test or run
   * - D1
     - The bias chain needed more than 1.62 V at ss and -40 C, so MN7 fell into triode and the kick stayed on. MP7 and MP8 are now pfet_01v8_lvt. A small lvt device (MP19) feeds the kick again whenever NCORE sags, and MN11 is W=2 L=0.5.
     - ``bias`` bench at every corner and at ff, 1.62 V: IT·R 7.0 to 7.8 mV from -40 to 125 C, spread at most 3.5 %, READY at most 115 ns (schematic). ``sense`` and ``wakeup`` at ss_cold in the sign-off run.
   * - D2
     - ``wakeup`` times the bias only when the probe's final current, its mean from 0.6 to 0.8 µs, lies within 0.9 to 1.7 µA. The bias bench puts it at 1.07 to 1.44 µA over the corners.
     - Measurement case ``wakeup_bias_high`` (a bias that settles five times high prints no ``bias_up_ns``).
   * - D3
     - The window comparator's rising edge was slowed by the clamp gap at X. The low clamp now drains to DIODE. The window path still takes 8 to 10.5 ns on the schematic and 11 to 14 ns extracted against 5 ns. ``function`` prints ``dip_mv`` (output at the rise of ``below`` less the minimum that follows) for comparison with ``droop_gap_mv``.
     - ``comparator`` bench at every corner; ``function`` at ff_cold; ``sense`` over 30 samples at every corner (smallest LO-to-droop spacing 18.3 mV at ff_cold, schematic).
   * - D4
     - Not traced on the waveform. With the droop climb (D5) and the controller fixes (D11) ``function`` at ss_hot printed 10.2 mV of ripple at 1.414 V in the latest sign-off run, against 118 mV before.
     - ``function`` at ss_hot in the sign-off run. With the first above tick after a short climb waiting four cycles, ``function`` at ss_hot printed 128 mV (``signoff sim``, extracted core), so the ripple at ss_hot is open again; it is not traced.
   * - D5
     - The droop climb of the review above. The plant test settles 0.5 to 5 mA and 50 to 600 µA within 1 µs at the tt, ff_cold and ss_hot unit currents.
     - ``load_step`` and ``light`` print ``settle_ns`` after their steps. The Icarus plant test and the gate-level test.
   * - D6
     - ``undershoot_mv`` is taken from the higher of 1.4 V and the mean over the 200 ns before the step.
     - Measurement cases ``load_step_high_worse`` (pre-step level 1.41 V) and ``load_step_low_worse`` (1.38 V).
   * - D7
     - The ladder's sink and the bias mirror that feeds its source are 5 by 5 arrays of W=1 L=1 units, and the pfet mirrors are lvt W=1 L=8, for about 2.4 % of IT between source and sink. ``sense`` prints ``mid_mv``.
     - ``sense`` over 30 samples: edge sigma 4 to 6 mV at the output (17 to 20 mV before), ``mid_mv`` -9.0 to +16.0 mV over every corner, schematic.
   * - D8
     - ``make sweep`` runs ``bench/sweep.sp`` at ten loads across one unit at ff_cold and ss_hot and prints the ripple, the lowest and highest code and the droop edges.
     - Run at ff_cold only (the note on the load sweep at ff_cold): 3.6 to 99.0 mV of ripple and no droop, above 50 mV at five of the ten loads, where the code moves between 5 and 7 around a load of 5.6 units. ss_hot not run. Listed as open.
   * - D9
     - The phases of ``load_step`` and ``light`` were shortened and the benches print time points and iterations. Every whole-regulator deck now stops at a fixed count of accepted time points and prints only the figures whose windows it reached, so its cost and its verdict are the same on every machine. The benches start from rest (VIN ramped from 0 V, or ``uic`` in ``light``), because the operating point with the supply up converged to a false state drawing about 1 A at ff_cold, and every run there started from it. Trap and a looser ``chgtol`` were tried and dropped because they changed the figures. The budget is still missed. In a 1.6 µs profile of ``function`` at tt most time points fell where the output hunted between the droop edge and the top of the window after the step, so the cost now waits on the control law. A later trace of the same run at tt found controller flops that change state at single time points after long steps, with no clock or reset edge, and those changes start the hunting. The note on the limit cycle at tt lists them. With device bypass off the same run changed no code without a pulse edge and settled inside the window by 2 µs, at 1.8 times the analysis time a point, and one capture flop still changed alone, so sign-off keeps bypass until a controller-alone deck shows which option keeps every flop still.
     - `Simulation time`_ and the note on whole-regulator CPU time; measurement cases ``function_point_limit``, ``load_step_point_limit`` and ``wakeup_point_limit``.
   * - D10
     - The release peak is printed as ``overshoot_mv``. Not mended: the plant test puts it at 1.76 V at tt, 1.92 V at ff_cold and 1.60 V at ss_hot, because a single above comparator and the 10 MHz watchdog remove units only after the four-cycle wait or the one-cycle wait after a climb. The 1.5 V aim is out of reach of three comparators, worked by hand at tt with 445 pF. About 25 units carry 5 mA, so the release leaves 4.5 mA of excess and the output rises at 10 mV/ns. It reaches UP during the 10 ns load edge, and the extracted window path adds about 5 ns at that slope, so the output is near 1.47 V before any unit can come off. At the above edge the controller cannot tell a release from the overshoot of a steady toggle, and a step of half the code there would throw a 2 mA toggle across the window. The only faster evidence is time spent above, and the event pulse, 16 ns a period at tt, is the shortest timer. A burst doubling once a pulse removes 31 units only after five pulses (80 ns), by which time the output is limited by VIN, near 1.76 V. Holding 1.5 V needs a fourth comparator at +45 mV that drops the array to a fraction of I while it is asserted, as ``droop`` raises it. Even that peaks near 1.445 V plus 10 mV/ns over its 6 ns path, about 1.51 V at tt, 10 mV over the aim. The note on the release peak repeats the bound at tt, ff_cold and ss_hot with the window comparator's rise time measured on a 4.5 mV/ns ramp (5.0 to 6.6 ns, drawn and extracted): a law that knew the new load and removed the excess at the first above edge would peak at 1.50 V through the window path and at 1.53 to 1.55 V through an event pulse, and the law as built peaks where the switches carry only the 0.5 mA left, VIN less a tenth of their drop at 1.4 V.
     - ``load_step`` at every corner; listed misses of the plant and gate-level tests.
   * - D11
     - The ring's start opened on the same falling edge that committed the burst count, so a runt pulse entered the line and the code flops took an unsettled value (49, or above 64). The ring now starts from a kit latch, requests are cleared in a window of the rising wave, every asynchronous input is captured by exactly one flop, and no flop clock comes from a gate. The comparators gained a hysteretic output stage whose edges stay under 0.6 ns at 0.005 mV/ns on the input (schematic). A later ``wakeup`` run at tt showed the capture and commit flops out of phase, after which no window step was ever committed and the pulse ran without a stop. Each flop of that pair now loads from the other instead of toggling, so the pair is back in phase at the next pulse.
     - Gate-level Icarus test with SDF delays, with the cases of a short reset and of a flop upset while ``above`` is held; ``tests/controller/slow_edges.tcl`` (the controller as transistors with 15 ns input edges, 33 of 33 checks at tt, ff and ss); ``comparator`` prints ``slow_edge_ns`` and ``slow_edges``; ``light`` at every corner.
   * - D12
     - ``bench/bias.sp`` runs a double injection on a copy of the bias opened at MN7's gate, written by ``scripts/loop_probe.tcl``. It prints no margin when the copy's current strays from the transient's by more than 5 %.
     - ``bias`` at every corner: ``loop_pm_deg`` 92.5 to 93.9 degrees (row ``bias_stability``, schematic).
   * - D13
     - Every whole-regulator bench sinks its load as I·tanh(VOUT/0.1 V), so the sink falls to zero at 0 V.
     - ``wakeup`` and ``load_step`` at every corner.

Findings on the released circuits
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Case
     - Finding and fix
     - Covering run
   * - Step on an unsettled output
     - ``load_step`` steps 1.5 µs after EN, maybe before the wake-up settles, so ``undershoot_mv`` moves with the time step. Stated in the results and pending list.
     - ``load_step``, tt, 0.5 ns step, no point limit: 202.9 mV.
   * - Window gap read on a ramp
     - A fast one-range ramp read the window wide and hid an 8.5 mV gap. Edges now come from slow ramps in both ranges. Pair W=60, mirror in strong inversion.
     - ``sense``, extracted: 22.1 mV or more.
   * - Bias sag after the kick
     - At ff and -40 C, DRIVE fell too far after the kick, and the reference sagged for 900 ns. CDRIVE is now 17 x 17 µm.
     - ``bias`` at the four corners and three crossings, extracted: 46 ns at most.

Results
-------

This release has the whole sense core drawn and simulated extracted, with the 60 µm² window pair and the 17 × 17 µm CDRIVE, the 319-cell controller with the first above tick after a climb of one or two units waiting four CLK cycles, and benches that stop at a fixed count of time points and start from rest. The figures below come from one ``.ci/run`` on a clean clone of it. "Stopped" means that the run reached its point limit before the window of that figure.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ``function``
     - 1.413 V, 48.2 mV ripple
     - 1.393 V, 30.3 mV
     - 1.381 V, 42.3 mV
     - 1.401 V, 65.6 mV
   * - ``load_step`` undershoot
     - stopped before 2 µs
     - 181 mV
     - 72.7 mV
     - stopped before 2 µs
   * - ``load_step`` levels and settling
     - stopped before 3 µs
     - stopped before 3 µs
     - stopped before 3 µs
     - stopped before 3 µs
   * - ``light``
     - stopped before 7 µs
     - stopped before 7 µs
     - stopped before 7 µs
     - stopped before 7 µs
   * - ``wakeup`` bias start-up
     - 17.5 ns
     - 27.0 ns
     - 32.8 ns
     - 12.4 ns
   * - ``wakeup`` settling and peak
     - stopped before 2.5 µs
     - stopped before 2.5 µs
     - stopped before 2.5 µs
     - stopped before 2.5 µs
   * - ``bias`` start-up, 90 % held, 0.3 to 1 ns EN edges, -40 to 125 C
     - 19.3 to 21.7 ns
     - 31.5 to 44.2 ns
     - 29.9 to 36.5 ns
     - 13.0 to 16.0 ns
   * - ``bias`` loop phase margin
     - 92.8 degrees
     - 93.2
     - 92.6
     - 93.3
   * - ``sense`` (30 samples, extracted)
     - smallest gap 23.1 mV
     - 24.4 mV
     - 23.1 mV
     - 22.1 mV

``function`` meets its row at every corner, and the ripple misses at ff_cold only. The dip under LO after a below event is 0.2 mV at tt, 22.5 mV at ss_cold and 1.8 mV at ff_cold, and ``function`` printed no dip at ss_hot. The note on the load sweep at ff_cold shows the code moving between 5 and 7 there. ``azul_sense`` ended ``SIGNOFF PASS`` and ``azul_rail`` ``SIGNOFF OPEN``.

Two releases ago the wake-up at tt was traced on a 2.5 µs run (the note on the output resting under the window). After the droop climb the output hunted between the droop edge and the top of the window until about 1 µs, and from 1.65 µs the capture and commit flops were out of phase, so every above tick ran the pulse without committing a step and the output climbed to 1.48 V. The flops were mended in the release before, and a traced wake-up of that release to 1.6 µs at tt and 1 µs at ff_cold peaked at 1.541 and 1.554 V (the note on the wake-up overshoot). The whole 2.5 µs bench still stops at its point limit.

The drawn comparators take 11.6 to 17.6 ns on the window path in the high range, 16.6 to 21.1 ns in the low range and 7.3 to 9.8 ns on the droop path at the four corners (``comparator`` bench by ``signoff sim``, extracted), 26 to 42 % more than their schematics. In this run the drawn bias raised READY within 77, 111, 122 and 52 ns at tt, ss_hot, ss_cold and ff_cold (``bias`` bench, -40 to 125 C, extracted), within the 150 ns budget.
