# keffaudit

keffaudit tells delay-calculation developers how far a Liberty lookup lands from ngspice when sky130_fd_sc_hd sequential cells drive real RC nets. It characterises its own Liberty for those cells from ngspice runs on the kit's netlists, so that the error of a table can be told apart from the error of the delay calculation that uses it.

Eight parts are built: our plain-view Liberty of all six cells with every delay arc and pin capacitance, the setup, hold, recovery, removal and pulse-width checks of the six cells, the RC nets with their SPEF and Verilog, the reduction of each net to OpenSTA's pi model and Elmore delays, the effective capacitance of every delay arc on those pi models, the ngspice ground truth with the pi playback gate, OpenSTA's side of the audit, and our own driver model, whose SDF OpenSTA times within 10% of ngspice at every receiving pin of the fixed list (the timed-path gate). CI characterises and judges six constraint tables of dfxtp_1, dfrtp_4 and dlxtp_1, and `make full` builds the whole library of 49 tables, all of which pass the constraint bound and are committed. OpenSTA times the fixed list's paths with every calculator it offers and with our SDF. Leakage, power and the findings stand in `signoff/pending` until they are built.

## How a table is made

We read the kit's typical Liberty header (units, thresholds, slew derate, operating conditions, voltage map and the normalized driver waveform) and the cells' pins, ff, latch or statetable groups and timing groups. None of these values is typed into code or decks. Each arc state becomes two ngspice decks, rendered from templates in `keffaudit/decks/`, that run the alternate input slews of the doubled 13 by 13 grid at every load in a `.control` loop. The models load twice per arc state (0.37 CPU s each, timed on a copy of a table deck with its points taken out), and the ten arc states give two jobs per worker on 8 cores. The split depends only on the grid, never on the worker count, so a cache key stays the same on any machine. The decks with the most simulated time start first, and every stage prints its decks done of the total while it runs. Before each measured edge the state is set by a preceding clock, gate or data edge, and only the measured edges have the table's input slew.

| cell | arc (Liberty group) | stimulus before the measured edges |
|---|---|---|
| dfxtp_1 | CLK to Q, rising_edge | a clock cycle, then D moves |
| dfrtp_4 | CLK to Q, rising_edge | as dfxtp_1, RESET_B held high |
| dfrtp_4 | RESET_B to Q, clear | D rises and a clock cycle stores a 1, then RESET_B falls (fall tables only) |
| sdfxtp_2 | CLK to Q, rising_edge | each side state, the slowest kept per point and edge |
| edfxtp_1 | CLK to Q, rising_edge | as dfxtp_1, DE held high |
| dlxtp_1 | GATE to Q, rising_edge; D to Q, combinational | a gate cycle, then D moves; D rises, then GATE opens |
| dlclkp_4 | CLK to GCLK, combinational | GATE rises while CLK is low, then CLK rises and falls |

An arc without a `when` promises the delay of its slowest side state. The side states come from the ff group's next_state: for each input, the first level assignment of the other inputs (fewest high pins) under which Q follows that input for either stored value, with clear and preset held inactive. sdfxtp_2 gets three (D with SCE and SCD low, SCD with SCE high and D low, SCE with D low and SCD high), and edfxtp_1 one (D with DE high). Every state is simulated on the same grid, and per point and output edge we write the delay and slew of the state with the larger delay. `build/reports/characterise.json` records how many points each state won.

The grid starts as the kit's index values. We simulate the doubled grid (every interval midpoint of both indices) and keep a midpoint wherever linear interpolation misses it by more than 2.5% or 1 ps, which is half the specification's arc bound. In the run recorded in `doc/reports/plain_tt.md` this kept an input slew of 0.467 ns and loads of 0.0109 and 0.112 pF on the RESET_B clear arc, and a slew of 1.075 ns on the clock gate. Pin capacitance is charge over swing for each edge, with every other input low.

The clock gate is written with the kit's `clock_gating_integrated_cell`, statetable, internal pin and clock-gate pin attributes. max_capacitance and max_transition of each output are the largest load and input slew of our own tables. A cell whose written model fails signoff's arcs or liberty check is left out of the written library by a `keffaudit:liberty:CELL/tt/present` row in `signoff/pending`, and `python -m keffaudit misses` prints those rows, with the worst measured error, from signoff's report.json.

A point's waits follow its output's own delay and slew. After an edge that can move the output, the next edge waits until the output has settled, which we take as its delay threshold plus three of its slews, counted from the input's threshold crossing. Every other edge waits out its own ramp and 0.2 ns, and a data edge waits 0.5 ns before the clock or gate edge that captures it. The first edge starts at 0.02 ns, because the operating point holds from time zero. A flop's D moves together with its clock's falling edge, because nothing is captured there, but a latch's D waits for its gate to close.

The delay and slew that size the waits come from bound decks that run before the tables, one deck per arc state with the fastest and the slowest slew at every other load of the doubled grid. They start from a guess of 1 ns of delay and 0.1 ns of slew plus 2 ns of each at the largest load, and run at twice the time step. A table point takes the slowest slew's delay and slew plus 5%, interpolated between the bound loads, because delay and slew grow with the input slew. The edge that sets the state moves the output only where the operating point holds the other level (dfxtp_1, dlxtp_1 and the clear arc here), and only then does its wait follow the output.

After the run each point is judged on what it measured itself, the state-setting edge included, which is measured up to the first measured edge. A wait that ended before the output settled, or a measurement that found no crossing, sends the point through ngspice again with twice its waits. After two such reruns the point is an error that names the arc, slew and load, and no value is ever written for it. Tables with the old windows fail this check: the dlxtp_1 D-to-Q rise into the fixed-list net fanout3_s20007 (1.38 ns slew at the driver) settles 5.15 ns after its input starts (0.95 ns of delay and three slews), and the old schedule started the fall after 4.08 ns.

The maximum time step of a point is the smaller of a thirtieth of the fastest output slew and an eightieth of the smallest delay that the bound deck measured at the fastest slew, kept between 2 ps and 10 ps. ngspice 45 can end a transient early without a message at 1 ps, so the floor stays at 2 ps and every point checks its end time.

A delay and slew point reads only threshold crossings, so it saves only the driven inputs and the output and stops at the first timepoint past the far slew threshold of its last measured edge (`stop when time > T when v(Q) < X`, with T the start of that edge's input ramp). T is a corner of the input's PWL, so the stop adds no breakpoint of its own. The point also measures the time of its last crossing, and a transient that ends before it is an error. Points that judge or integrate over a window still run to its end: pin capacitance (charge over the whole edge), every constraint probe and the ground truth with its held receivers.

ngspice 45 can stop with "Timestep too small" exactly at a PWL corner, whatever the solver options. In the final settling study it happened in 13 of the decks whose waits were 10 ns longer, each time at the first corner after more than 10 ns at the maximum step, and in none of the table decks. Moving that corner, every later one and any stop time there by a fraction of a step clears it, so such a deck runs again with them 10 fs, 0.37 ps and then 1.3 ps later, and its results are kept under the deck's own key with a note of the nudge. A stop anywhere else, or after the third nudge, is an error.

Parsed results are cached under `build/cache/` with a key made from the rendered deck, its included netlist, the model section with every file it includes, and the ngspice version, together with the CPU seconds of that ngspice process alone. A failed run, an unparsed result line or a transient that ends before its last crossing or window raises an error and is never cached. A failed `.measure` raises too, except in a delay and slew deck, where it prints -1 for that point and the point runs again as above.

Every deck loads the files of the model library's `tt` section that define the devices its netlists use (nfet_01v8, pfet_01v8_hvt and special_nfet_01v8), with the section's parameter and option files, in the section's order. That cut the model load from 7.7 s to 0.3 s per deck, and the Liberty written before and after the change was the same byte for byte. The bipolar, diode, resistor and capacitor models are the ones left out.

### Settling and time step

`python -m keffaudit settling` judges the waits. It builds the fastest and slowest slew at the smallest, a middle and the largest kit load of every arc state (60 points, 240 values), then runs the same points with every wait 10 ns longer and lists each delay or slew that moved by more than 0.1 ps or 0.1%, whichever is larger. It does the same for the rule with each of its three parts shortened by a quarter, and writes every listed value to `build/reports/settling.csv`.

| rule (run of `python -m keffaudit settling --workers 8`, 1339 CPU s of ngspice) | values past the limit | worst, over the limit |
|---|---|---|
| in use: three slews, 0.2 ns gap, 0.5 ns setup gap | 29 of 240 | 11.0 (dlxtp_1 D to Q, fall delay at 0.01 ns and 0.5 fF, 137.11 against 138.64 ps) |
| 2.25 slews | 35 | 13.2 |
| 0.15 ns gap | 29 | 13.2 |
| 0.375 ns setup gap | 35 | 11.0, and the sdfxtp_2 fall delays now land up to 0.41 ps early in all three side states |

The rule in use leaves 29 values past the limit, listed in `signoff/pending` as `unbuilt:characterise:slow_drift`. 18 of them are dlxtp_1 and dlclkp_4, all but one lie at the smallest or the middle load, and all but seven moved by less than 1 ps. They do not come from the output's tail, which the slews bound. They come from a drift with no settled value in tens of ns. In a script run on copies of the dlxtp_1 D-to-Q deck at 0.01 ns and 0.5 fF, at half the step, the rise delay moved by 0.08 to 0.15 ps for each doubling of the time added to the wait after GATE opens, from 0.5 to 32 ns (209.66 to 210.52 ps in all), while starting the whole schedule 10 or 30 ns later moved nothing. Lengthening every gap to 1 ns still left 21 values past the limit in an earlier run of the study (`--rule 4 1 1`, with the bound decks of that time), so no gap that we could afford removes them. The setup gap of 0.5 ns is what the scan mux of sdfxtp_2 needs, because at 0.375 ns its fall delays land up to 0.41 ps early (2.2 times the limit).

Two cheaper schedules were tried in the session that finished the repair and dropped, because they move values that the rule in use holds:

| schedule tried | simulated timepoints (sum of stop over step) | what moved |
|---|---|---|
| setup gap ended at the capturing edge's threshold crossing, or at its lower slew threshold, never below the 0.2 ns gap | 0.94 and 0.96 of the rule in use | in the settling study four more values passed the limit, all at 1.5 ns and 0.5 fF, where the data edge now ends 0.2 ns before the clock starts: the sdfxtp_2 rise delays of all three side states (297.36 against 297.66 ps, 1.02 times the limit) and the dlxtp_1 GATE-to-Q fall delay (218.44 against 218.67 ps, 1.04 times) |
| waits from a third bound slew in the middle of the grid, each point taking the next bound slew up | 0.94 | the fall delays of dlclkp_4 and dlxtp_1 at the fastest slews moved by up to 0.97 ps, and the dlxtp_1 D-to-Q fall delay at 0.01 ns and 0.5 fF went from 137.11 to 136.15 ps, further from the 138.64 ps of waits 10 ns longer |

`python -m keffaudit convergence tables` judges the time step. It builds the whole CI sample (1690 points of the ten arc states on the doubled grid), then runs the same points at half the maximum step with the same waits and lists each delay or slew that moved by more than 0.1 ps or 0.1%. In its run (`python -m keffaudit convergence tables --workers 4`, 2129 CPU s of ngspice for both steps, the bound decks included) 49 of the 13,520 values moved past the limit, all of them at the 2 ps floor, and the worst moved 0.13 ps (1.31 times the limit, the dlxtp_1 D-to-Q fall slew of 10.54 ps at 0.282 ns and 0.5 fF). Above the floor the worst moved 0.64 of the limit (dfrtp_4 CLK to Q, fall delay at 0.01 ns and 0.551 pF), read from the run's decks and results with a script outside the project. The shares of a thirtieth of the slew and an eightieth of the delay come from an earlier run of the same command with a twentieth of the slew alone, which put 52 values past the limit at steps of 7 to 10 ps, none of them with a step below a sixty-sixth of its own delay or a twentieth of its own slew. The floor stays at 2 ps because ngspice can end a transient early at 1 ps, and the 49 values stand in `signoff/pending` as `unbuilt:characterise:step_floor`.

## Constraints

Each setup_rising, setup_falling, hold_rising, hold_falling, recovery_rising, removal_rising and min_pulse_width group of the kit's Liberty becomes one search per table (rise_constraint, fall_constraint) and side state, with the template's variable order kept. The value is the smallest passing value that bisection finds, and the table keeps the worst side state at each point.

| timing_type | passes when | judged on Q (GCLK) |
|---|---|---|
| setup_rising, setup_falling, recovery_rising | the new value is captured | reaches the far slew threshold, never comes back past it, and clock-to-Q (latch: D-to-Q) is less than 10% later than with the edges a full swing and 0.5 ns apart |
| hold_rising, hold_falling, removal_rising | the stored or reset value survives | the maximum (minimum) over the whole window stays below the lower (above the upper) slew threshold |
| min_pulse_width | the output reaches the new value | as for setup, with the delay taken from the edge that moves the output |

Every probe loads Q (GCLK) with the smallest load of the cell's delay tables (0.0005 pF), because the capture criterion's delay grows with the load.

Where the correct output does not move (a clock-gate disable, a hold that keeps Q, a setup of an enable that keeps the stored value), the whole-window rule of the hold row applies, so a runt pulse that never crosses 50% still fails. The side states come from the Liberty function: every level of the other inputs and every stored value for which the constrained edge changes what the clock stores. dfxtp_1 D therefore runs from Q=0 and from Q=1 (the Q=1 state sets the hold of a rising D), and sdfxtp_2 SCE stores both levels. Under an asserted clear the stored value is forced, but what was stored before the clear matters: dfrtp_4 removal over a stored 1 is 50 to 105 ps longer than over a stored 0 (181.89 against 131.56 ps at related and constrained slew 0.01 ns, 419.92 against 355.47 ps at 0.5 ns and 694.34 against 588.87 ps at 1.5 ns, each state searched alone to an eighth of the stop in a script run on 2026-12-21), so both are run. Every state is set by a clock cycle through the data path, then the measured levels are applied.

Each point is searched at its worst side state. The state that won most of the kept points around it goes first, and every other state is probed once at the value found. A state that passes there cannot be the worst, so it costs only its pass end and that probe, and one that fails is searched above it and becomes the worst. In a cold run of all eleven tables of dfxtp_1 D, dfrtp_4 RESET_B and dlxtp_1 D (before the steps away from a missed guess were added), the losing states took 2.0 to 3.5 probes a point, where a point searched in full from its bracket takes about 13 (two ends and eleven or twelve halvings).

A probe is one transient in an ngspice session that loads the models once (`ngspice -p`, commands on stdin, `keffaudit/characterise/session.py`). The earlier measured edge starts after the prior cycle, the output waveform is written as a raw file and read with spicelib, and the observation is cached under the deck, the probe's commands and the observer's version. The bracket runs from the constrained edge a full swing and 0.5 ns after the related one to the same distance before it (a pulse: from one that only touches 50% to one 0.5 ns longer than its edges). The pass end is simulated first, and it also gives the reference delay for the push-out. On the kit's grid the fail end follows, and the two must disagree. A point added by refinement starts from its interpolated value instead: probes a margin either side of it (2.5% or 1 ps), then steps of twice, four times and more that margin away from it while both land on one side, then halving. Its fail end is simulated only if the search reaches down to it, because any failing probe already shows that the two sides disagree. ngspice 45 now and then stops with "Timestep too small" exactly at the stop time, so a probe runs five steps past its window and lets that message, and the abort after it, through only when it names a time past the window. Every probe runs at a maximum time step of 5 ps. At 10 ps the dlxtp_1 setup of a rising D under a gate edge of 1.4375 ns scattered by up to 1.5 ps between neighbouring constrained slews (34.57, 33.91, 33.45 and 34.87 ps from 0.01 to 0.0215 ns), which refinement to 1 ps could not follow, and at 5 ps the same points rise smoothly (33.22, 34.12, 35.12 and 36.24 ps). Bisection stops at 1 ps or 1% of the value, whichever is larger, within 14 halvings. A bracket whose ends agree, a search past 14 halvings, a transient that ends early and an unreadable raw file are errors that name the check, pin and point.

The grid starts as the kit's index values and is refined by levels (`keffaudit/characterise/levels.py`). The first level searches every midpoint of the doubled grid. Each later level searches the two halves of every interval that the level before split, at every kept position of the other axis and at the midpoints of that axis's own new intervals. A midpoint is judged on each axis where it is one, against linear interpolation between its two kept neighbours, and kept where it misses by more than 2.5% or 1 ps plus the bracket widths of the three points, so that the bisection's resolution alone cannot keep a point. A miss past 2.5% or 1 ps that lies within that allowance is undecided. The level then waits while the three points of every undecided miss are searched again inside their last brackets with the stop divided by four, and it is judged again. A second round divides the stop by sixteen, and a miss still undecided after it is kept. A narrower search keeps the reference delay of the whole bracket's pass end, so its criterion is the one of the first search. Before this rule the `make full` run of 2026-12-21 let four tables through with a miss inside the allowance, and each then failed the constraint bound. Refinement ends when a level keeps nothing, or after six levels. With misses decided this way, four levels left the dfxtp_1 setup and the dlxtp_1 setup and hold of the CI sample missing by up to 1.51 times their allowance, each between 0.01 and 0.07 ns of one slew axis, and five levels left the dlxtp_1 setup missing by 1.05 times, in `make sample` runs of this code with four and five levels at the former 10 ps step. In the final `make sample` run every table of the CI sample ended within five levels, and in the `make full` run below one table of 49 needed the sixth. A table whose last level still keeps a point is not written, and `python -m keffaudit characterise` fails until it has a `left_out:constraint:` row. `build/reports/characterise.json` records each table's levels, and `build/reports/characterise_constraints.png` plots every table over the related slew with the added points marked.

Every round of searches is split into jobs of at most eight points of one table, small enough that each worker gets two jobs where the points allow, and the jobs with the most points and side states start first. A round holds the next level of every table that has one and the narrower searches of every table that waits for them, so no worker waits for the slowest table of a level. Each job loads the models once per side state, which is all that the split costs. The split changes no value. The CI sample's six tables, searched cold on two workers once with one job per table (commit 025f998) and once with jobs of four points, gave the same value, bracket width and worst state at all 402 points, and took 545 and 616 CPU s of ngspice. `tests/test_levels.py` runs the whole refinement with a made-up search, once in one job per table and once in jobs of two points, and the tables agree.

CI characterises six tables, a setup and a hold of a flop and of the latch and the reset's removal and pulse width (`CI_SAMPLE` in `keffaudit/characterise/constraint.py`). The other five tables of these pins (dfxtp_1 D setup_rising and hold_rising rise_constraint, dfrtp_4 RESET_B recovery_rising, dlxtp_1 D setup_falling and hold_falling fall_constraint) are dropped from CI for time and built by `make full` only. With four levels and the former rules all eleven took 1291 CPU s of ngspice in one cold run on 8 workers, more than twice the constraints row of 300 s wall on 2 cores. The dropped tables stand in `signoff/pending` under `unbuilt:constraints`. The six took 1540 CPU s of ngspice in the cold `make sample` run that wrote the committed Liberty (8 workers, with the settling study running beside it), where the former rules took 520 CPU s. Of the added cost, the 5 ps step accounts for about half: the same six tables, searched cold on 8 workers with narrower brackets and six levels, took 1024 CPU s at 10 ps, where the dlxtp_1 setup did not converge, and 1470 CPU s at 5 ps. In the `make sample` run all six converged and were written, signoff's arcs check passed all 82 items, and the bench passed every table:

| table (CI sample) | grid | points searched per level (again at narrower brackets) | bound, worst over the allowed error |
|---|---|---|---|
| dfxtp_1/D/setup_rising/fall_constraint | 10 x 6 | 16 (15), 56 (35), 82 (15), 12 (3) | 0.54 (2.63 ps at slews 0.0406 and 0.0713 ns) |
| dfxtp_1/D/hold_rising/fall_constraint | 11 x 6 | 16 (18), 56 (34), 82 (28), 12 (8), 12 | 0.32 (0.95 ps at 0.0253 and 0.0713 ns) |
| dfrtp_4/RESET_B/removal_rising/rise_constraint | 5 x 3 | 16 (6), 6 (3), 6 | 0.57 (16.35 ps at 1.0 and 1.0 ns) |
| dfrtp_4/RESET_B/min_pulse_width/fall_constraint | 4 | 2 (3), 2 | 0.26 (11.21 ps at 0.75 ns) |
| dlxtp_1/D/setup_falling/rise_constraint | 7 x 9 | 16 (21), 56 (6), 64 (46), 36 (3) | 0.44 (0.88 ps at 1.5 and 0.0406 ns) |
| dlxtp_1/D/hold_falling/rise_constraint | 7 x 10 | 16 (18), 56 (30), 64 (28), 36 (8), 14 | 0.50 (1.00 ps at 1.0 and 0.0253 ns) |

OpenSTA times both a setup and a hold check of a dfxtp_1 capture flop with this Liberty (`tests/test_sta_checks.py`), each the lookup of our table at the slews it reports.

The own exact bound (`python -m keffaudit constraint-bound`, the signoff bench `constraint_bound` and its spec row) searches each written constraint again at the first and last grid point, at the middles of the first and last intervals, and on each axis at the point where the characterisation's last level missed most, which it reads from the characterisation report. It searches ten times finer, starting from a band of 5% or 2 ps around the written value, and a missing report, a table that the report lacks or a report of another grid is an error. Its figure is the worst difference over the allowed 5% or 2 ps. A table that misses is left out of the written Liberty by a `left_out:constraint:CELL/PIN/TIMING_TYPE/TABLE` row in `signoff/pending`, with its measured error, and `python -m keffaudit characterise` neither searches nor writes it.

The bench reuses the characterisation's criterion and deck, so on the grid it checks only the bisection. A second method checks one point of each table of the CI sample at related and constrained slew 0.5 ns (`python -m keffaudit sweep`, `keffaudit/characterise/sweep.py`, `keffaudit/decks/constraint_sweep.sp`, and the slow tests of `tests/test_sweep.py`). It steps the constrained edge by 1 ps across the value in the Liberty file, runs each step as its own ngspice batch deck (gear, 2 ps maximum step) and judges it by that deck's `.measure` lines. Its schedule is its own and longer than the bisection's. The prior clock (or the opening gate) rises at 0.5 ns and stays high for 2 ns, the edges that set the state follow 2 ns after it falls, and the measured edges start 3 ns after those, so RESET_B is asserted 3 ns before the clock. Each run ends 2 ns after its last edge, and the reference run puts the constrained edge 2 ns on the passing side. With every wait doubled no flip moved by a step.

| check | stored before | passes when |
|---|---|---|
| dfxtp_1 D setup and hold | 0 and 1 | as the bisection's criteria above |
| dfrtp_4 RESET_B removal | 0 and 1, then D rises as RESET_B falls | Q stays below the lower slew threshold through the clock |
| dfrtp_4 RESET_B low pulse | 1 | Q falls within 10% of its delay under a 2 ns pulse, ends below the lower slew threshold and does not come back past 50% |
| dlxtp_1 D setup | 0, gate open | Q rises within 10% of the D-to-Q delay with D 2 ns earlier and holds |
| dlxtp_1 D hold | 0, gate open | Q stays below the lower slew threshold |

The latest flip over the stored values counts. At the dfxtp_1 points it must lie within 2 ps of the written value either way. Elsewhere it must lie at or below the written value, and below it by no more than the bisection's stop (1 ps or 1% of the value) plus one step. A planted value, the written one doubled or the other table of the same pin from the whole library, must fail the comparison.

| point at related and constrained slew 0.5 ns (run of `python -m keffaudit sweep --workers 3` on the committed sample, 2026-12-21) | written | flip | ngspice CPU s | result |
|---|---|---|---|---|
| dfxtp_1 D setup_rising fall_constraint | 216.30 ps | 217.30 ps (stored 1) | 13.1 | +1.00 ps, passes |
| dfxtp_1 D hold_rising fall_constraint | −166.02 ps | −166.02 ps (stored 0) | 13.9 | passes |
| dfrtp_4 RESET_B removal_rising rise_constraint | 421.44 ps | 420.44 ps (stored 1, stored 0 below the sweep) | 29.8 | −1.00 ps, passes |
| dfrtp_4 RESET_B min_pulse_width fall_constraint | 674.48 ps | 674.48 ps | 19.3 | passes |
| dlxtp_1 D setup_falling rise_constraint | 108.72 ps | 109.72 ps | 6.8 | +1.00 ps, misses |
| dlxtp_1 D hold_falling rise_constraint | −90.98 ps | −90.98 ps | 5.1 | passes |

The dlxtp_1 setup flips above its written value. With D 108.72 ps before GATE its D-to-Q is 283.01 ps against the 282.45 ps allowed (1.1 times 256.77 ps), which puts the flip near 109.17 ps. The sweep opens the gate 7 ns before its measured edges and the bisection 1.5 ns before, and a latch left open longer needs a longer setup (see the waits below). The bisection itself, searched to an eighth of its stop, puts this point at 108.64 ps with the schedule in use and at 109.70 ps with every wait 10 ns longer, so the miss is of the size of that drift. Neither a 5 ps step, trap integration, doubled waits nor a lead of 0.5 to 6 ns moved the sweep's flip by a step. The miss stands in `signoff/pending` as `unbuilt:sweep:dlxtp_1_setup`, and its slow test passes only while the miss stands, so the row must come off once the two agree.

`make full` characterises every constraint table of the six cells into `build/full/keffaudit_plain_tt.lib` and judges it with signoff; CI does not run it. Its run of 2026-12-21 on 8 cores (commit 128f076, with no `left_out:constraint:` row) took 3062 s of constraint searches, 19,492 CPU s of ngspice over 7335 points (375 on the kit's grids, then 630, 2034, 2732, 1248, 300 and 16 by level) and 3378 searches again at narrower brackets, which kept 6.4 of the 8 cores busy on average. All 49 tables converged: 4 after one level, 3 after two, 2 after three, 22 after four, 17 after five and 1 after six. The library was then committed as `liberty/full/keffaudit_plain_tt.lib`, and `signoff run` with the variables of `make full` passed liberty 22 of 22, arcs 125 of 125 and every spec row, with the constraint bound at 0.68 of the allowed error over 279 bench points of the 49 tables (4.38 ps, the dfrtp_4 recovery at related slew 1.25 ns and constrained slew 1.0 ns). In the run before this repair (commit 394bf21) 1473 s and 7140 CPU s of searches over 3771 points kept 4.8 cores busy, and 4 of the 49 tables missed the bound by up to 1.31 times, each after refinement had stopped at a miss inside the allowance of three bracket widths. The fault runs build the library of the run's own scope (`--constraints $scope --output $library` in the fault's build line), so the dfrtp_4 fault is caught on the whole library too.

| output | made by |
|---|---|
| `build/lib/keffaudit_plain_tt.lib` | `python -m keffaudit characterise` |
| `build/reports/characterise.json` | the same run: grids, added points, constraint levels, grids and side states, stage times |
| `build/reports/characterise_constraints.png` | the same run: every constraint table over the related slew, with the points refinement added |
| `build/full/keffaudit_plain_tt.lib`, `.json`, `_constraints.png` | `make full`: the whole library, its report and plot |
| `build/reports/constraint_bound.csv` | `python -m keffaudit constraint-bound`: each bench point, written and simulated |
| `build/reports/ceff.csv`, `build/reports/ceff_opensta.csv` | `python -m keffaudit ceff` |
| `build/reports/audit.csv` | `python -m keffaudit audit` |
| `build/signoff/keffaudit/report.json` | `signoff run signoff/keffaudit.toml` |
| `build/reports/plain_tt.md` | `python -m keffaudit report`, from the two files above |
| `liberty/keffaudit_plain_tt.lib`, `doc/reports/plain_tt.md` | committed samples, copied by `make sample` |
| `liberty/full/keffaudit_plain_tt.lib` | the whole library, committed by `make full-sample` |

### Waits of the constraint schedule

A probe starts with a clock cycle (for a latch, the gate opening) at 0.1 ns that stores the side state. The other inputs take their measured levels 0.5 ns after the clock falls, and a clear is asserted there too. The earlier measured edge starts 0.5 ns after that, so the dfrtp_4 removal asserts its clear 0.52 ns before the clock ramp. `python -m keffaudit settling --constraints` judges these waits. It searches every kit grid point of the six tables of the CI sample twice, with the schedule in use and with each of its three waits 10 ns longer, both to an eighth of the bisection's stop so that where a bracket happened to end can neither hide a move nor make one. It lists every value that moved by more than the stop (1 ps or 1% of the value) and writes all of them to `build/reports/constraint_settling.csv`.

| table (run of `python -m keffaudit settling --constraints --workers 4` on 2026-12-21, 2216 CPU s of ngspice) | kit points | past the stop | worst move over the stop |
|---|---|---|---|
| dfxtp_1 D setup_rising fall_constraint | 9 | 0 | 0.40 |
| dfxtp_1 D hold_rising fall_constraint | 9 | 1 | 1.02 (25.97 against 24.95 ps at 0.5 and 0.01 ns) |
| dfrtp_4 RESET_B removal_rising rise_constraint | 9 | 0 | 0.06 (419.90 against 419.80 ps at 0.5 and 0.5 ns) |
| dfrtp_4 RESET_B min_pulse_width fall_constraint | 3 | 0 | 0.20 |
| dlxtp_1 D setup_falling rise_constraint | 9 | 3 | 1.65 (43.67 against 45.32 ps at 1.5 and 1.5 ns) |
| dlxtp_1 D hold_falling rise_constraint | 9 | 6 | 1.74 (20.87 against 19.13 ps at 1.5 and 1.5 ns) |

The clear's wait is long enough, because 30 ns more moved no removal or pulse width by more than a fifth of the stop. The ten values past the stop drift with the time that a latch stays transparent. In dlxtp_1 the node between the keeper's two PMOS devices (`a_644_413#`) floats while the gate is open. The opening edge lifts it above VPWR, and from there it decays about logarithmically: a transient with the gate open and D low puts it at 2.22 V after 1 ns, 2.13 V after 10 ns, 2.05 V after 100 ns and 1.97 V after 1 µs. When the gate closes the node joins the storage node, so a setup grows and a hold shrinks the longer the gate was open. The master latch of dfxtp_1 is open while CLK is low, and its hold moves the same way with the low time before the measured edge.

| point, searched to an eighth of the stop (script run on 2026-12-21, at the former 10 ps step) | each wait as in use | 1 ns longer | 2 ns longer | 5 ns longer | 10 ns longer |
|---|---|---|---|---|---|
| dlxtp_1 setup at 1.5 and 0.01 ns | 30.37 ps | | 31.23 ps | 31.98 ps | 32.52 ps |
| dlxtp_1 hold at 1.5 and 1.5 ns | 20.78 ps | | 19.78 ps | 19.32 ps | 18.95 ps |
| dfxtp_1 hold at 0.5 and 0.5 ns | −166.34 ps | −166.99 ps | −167.32 ps | −167.81 ps | −168.13 ps |
| dlxtp_1 setup above, ngspice CPU of its search | 2.6 s | | 5.0 s | 8.7 s | 13.3 s |

No wait settles a node that decays logarithmically. A wait after which 10 ns more moves the latch values by less than the stop would keep the gate open for about 15 ns, which costs about four times the CPU of a latch search, as the last row shows. We keep the schedule in use, which opens the latch about 1.5 ns before its earlier measured edge, and the ten values stand in `signoff/pending` as `unbuilt:constraints:slow_drift`. The written values are therefore those of a latch that was opened 1.5 ns before it closes. The setup of a latch left open 30 ns longer is up to 1.7 ps larger, and its hold up to 1.7 ps smaller.

The waits were therefore not changed, and the written values of the CI sample moved only with the 5 ps step and the narrower brackets. Against the sample committed before (commit 025f998), at the 148 grid points that both hold, 130 values moved, by at most 2.93 ps (the dfrtp_4 pulse width at 1.5 ns, 1289.06 to 1286.13 ps, 0.23%) and by at most 2.73 ps in a setup or hold (the dfxtp_1 setup at 0.255 and 1.5 ns, 502.01 to 499.29 ps, and the dlxtp_1 setup at 1.5 and 0.1325 ns, 48.56 to 51.29 ps). The removal moved by at most 1.24 ps (183.42 to 182.18 ps at 0.01 ns). The removal at 0.5 and 0.5 ns stayed at 421.44 ps and the latch setup there at 108.72 ps. In the whole library the largest move was 4.37 ps (the edfxtp_1 DE setup at 0.5 and 1.5 ns, 499.88 to 495.50 ps, 0.9%).

## Nets

A net is a graph after KLayout's `db::Net`. Each node keeps its device terminals (resistor and capacitor ends), its outgoing pins (ports of the net) and its subcircuit pins (the driver's Q or GCLK and each receiving pin) in three lists, and networkx holds the resistor topology. A node is internal when it has exactly two terminals and no pin of either kind, and series resistors are merged only there. A node with no terminal and no subcircuit pin is floating. A net with a floating node, a piece that the driver cannot reach, a loop or a receiving pin on no node is rejected, and the error names the node or pin.

The generator (`python -m keffaudit nets`) draws lines, branches, stars of 1 to 4 loads and a tap net from fixed seeds. The driver is one of the six cells' outputs, and the loads are D pins (GATE for dlclkp_4). Wires take RPERSQ, CPERSQDIST, EDGECAPACITANCE and WIDTH of li1 and met1 to met3 from the kit's nominal tech LEF and are built from T sections of at most 50 µm. A layer change is a via resistor of the LEF's per-cut value with no capacitance, so every generated net holds two-terminal nodes that the merge removes. Metal runs at most 1000 µm from the driver to any load, li1 appears only in stubs of at most 20 µm, and a draw whose wire and pin capacitance passes the driver's max_capacitance is drawn again, up to 50 times.

| kind | loads | shape |
|---|---|---|
| line | 1 | one route of one to three metal segments |
| branch | 2 to 4 | a trunk, then one branch point, and a second one for three or four loads |
| fanout | 1 to 4 | a separate route from the driver to each load |
| tap | 2 | the first load sits on the via node under an mcon and li1 runs on to the second |

Each net is written as one SPEF file (IEEE 1481, femtofarads and ohms, `PIN_CAP NONE`) with the generator's command in its comment lines, and as a Verilog module of the driver and loads in which every other cell pin is a port. The SPEF reader takes our files and a routed design's SPEF back into the graph. It grounds coupling capacitors at this net's node, leaves out capacitors of exactly zero, and names the line of anything it cannot parse. The committed cases are in `tests/cases/nets/` and are written again by `python -m keffaudit nets --cases`. OpenSTA reads each of them with the kit's Liberty and, where every cell is ours, with our Liberty, and `report_parasitic_annotation` must list no driver of the net as unannotated. `tests/fixtures/routed/` holds five nets cut from the SPEF of the flow's routed gcd, with the command that made it.

## Reduction

For each output edge, every load pin gets its Liberty rise_capacitance or fall_capacitance (capacitance where the edge has none), because OpenSTA reduces each edge with its own pin capacitances. The net is merged, and the driving-point admittance moments y1, y2 and y3 are summed from the leaves towards the driver. The pi model follows OpenSTA's ConcretePi order (OpenSTA parasitics, ConcreteParasitics), so C2 is at the driver and C1 behind Rpi.

| value | from the moments |
|---|---|
| C2 | y1 − y2²/y3 |
| Rpi | −y3²/y2³ |
| C1 | y2²/y3 |

A net with y2 = y3 = 0 is all C1, as in OpenSTA, and y3 = 0 with y2 ≠ 0 is an error. The Elmore delay of each load pin is the sum over the resistors on its path of R times all capacitance downstream, load pin capacitance included, as OpenSTA's reduced pi-Elmore model does. A load pin left with no Elmore delay is an error.

The reference is exact. The moments and Elmore delays are solved again from the nodal equations of the unmerged net in sympy rationals, with the driver as an ideal source, and on a small tree these moments equal the series of the symbolic driving-point admittance. `python -m keffaudit reduction` compares our values on every committed case with that reference and with `sta::find_pi_elmore` and `sta::find_elmore` after a delay calculation, with the kit's Liberty and with ours where it holds every cell. It prints the worst relative errors, the count of load pins with no Elmore delay and the least C1 to C2 difference over the OpenSTA tolerance, and it writes each pi model as an ngspice subcircuit (`.subckt pi_NET_rise drv`, C2 at `drv`) under `build/reduction/`. OpenSTA keeps these values as single-precision floats, so they are held to 1e-6 relative, the specification's bound for sympy too. On the shielded case (branch4_s3, C1 about 37 times C2) a swapped reading misses by about 1e6 times that tolerance.

| figure (signoff spec row) | bound | last run (`signoff run signoff/keffaudit.toml --only spec,faults`) |
|---|---|---|
| worst error against sympy (`reduction_sympy`) | at most 1e-6 | 9.5e-16 |
| worst error against OpenSTA (`reduction_opensta`) | at most 1e-6 | 8.7e-8 |
| load pins with no Elmore delay (`reduction_missing_elmore`) | 0 | 0 |
| C1 to C2 difference over the tolerance (`reduction_pi_order_margin`) | at least 1000 | 9.7e5 |

Two planted faults are patches in `tests/faults/` that signoff applies to a copy. `elmore_pin_cap` drops the load pin capacitance from the Elmore sum and is caught by `reduction_sympy`. `pinned_merge` merges through a node that holds a pin, which loses the first load of the tap case, and is caught by `reduction_missing_elmore`.

## Effective capacitance

`python -m keffaudit ceff` takes every timing group of the six cells that ends at an output with timing_type rising_edge, falling_edge or combinational (the seven audited arcs on the kit's Liberty, and those of our cells on ours), with related_pin, timing_type, timing_sense and `when` as the Liberty writes them. For each output edge, committed net and input slew index it solves one Ceff for delay and one for slew on that edge's pi model and looks the tables up at the total capacitance and at Ceff. The derivation, a worked example and its sources are in `doc/ceff.rst`. Receiving pins take the capacitance of the Liberty under study where it holds their cell and the kit's where it does not, and the `receiver_capacitance` column says which.

| output | contents |
|---|---|
| `build/reports/ceff.csv` | library, arc, edge, net, input slew, C_total, C2, Rpi, C1, both Ceffs and their steps, total-C and Ceff lookups of delay and slew, extrapolation flags |
| `build/reports/ceff_opensta.csv` | OpenSTA's dmp_ceff_elmore Ceff, delay and slew from `report_dcalc` beside ours, for each committed net's own driving arcs, with the solver's failure message where it failed (a finding, and a failed row is left out of the printed Ceff ratios) |

## Ground truth and playback

`python -m keffaudit audit` drives each net with its arc's cell in ngspice, with the same stimulus, thresholds and model section as the characterisation. The seven audited arcs are the timing groups that `ceff` takes (clock-to-Q of the four flops, GATE to Q and D to Q of dlxtp_1, CLK to GCLK of dlclkp_4), and sdfxtp_2 is driven in its first side state (D with SCE and SCD low). Each net gets one deck per variant, which covers both input slews, and its waits follow the characterisation's settling rule, which the audit takes from `keffaudit/characterise/stimulus.py` with the waits, settling check and time step. The first bound of a net's waits is our Liberty's lookup at the net's total capacitance, with the largest Elmore delay of its loads added to the delay and twice that to the slew, plus 20%. After the run every measured node (the driver, each receiving pin and the lumped copies) must have settled before each later edge, judged on the delay and slew measured at that node, and a net that fails runs again in all three variants with twice its waits, at most twice, so the variants always share one stimulus. The maximum time step follows the characterisation's rule on half the lookup's slew and on its delay at the fastest input slew, because shielding makes the driver pin's edge faster than the lumped load's. `python -m keffaudit convergence audit` runs the fixed list again at half that step with the same waits: in its run (`--workers 4`, 3379 CPU s of ngspice for both steps) no value of the 224 points moved past 0.1 ps or 0.1%, and the worst moved 0.73 of the limit (dlxtp_1 D to Q into fanout3_s20003, playback fall delay at the driver). The audit at the step in use needed no rerun there and took 1325 CPU s of ngspice.

| deck | load on the driver | measured |
|---|---|---|
| ground truth | the merged RC tree, each receiver a transistor netlist with every other input held (clear and preset inactive, the rest low) | delay and slew at the driver and at every receiving pin, both output edges |
| ground truth, lumped copy | one capacitor of the net's total capacitance with the edge's Liberty pin capacitances | delay and slew at the driver, each edge in its own copy |
| linear tree | the merged RC tree with the edge's pin capacitances of our Liberty, the same values the reduction used | as the ground truth, each edge in its own copy |
| playback | the edge's pi subcircuit | delay and slew at the driver, each edge in its own copy |

Every held receiver stores a defined value before the driver's measured edges. Once the driver's output has settled at its first level (low for the seven audited arcs), the driver's remaining edges wait for a capture slot of 2 ns plus two fast edges, in which each receiver's own clock pulses for 1 ns and then settles for 1 ns. That pulse stores the driver's level, so the DC operating point no longer decides the receiver's state. The side inputs are held for the whole run at the levels under which the pulse stores the receiving pin, taken from the cell's function, and latch-type receivers are opaque while the driver moves.

| receiver | pin on the net | clock during the capture, then held | side inputs |
|---|---|---|---|
| dfxtp_1, dfrtp_4, sdfxtp_2, edfxtp_1 | D | CLK high pulse, then low | RESET_B high, SCE and SCD low, DE high |
| dlxtp_1 | D | GATE high pulse, then low (opaque) | none |
| dlclkp_4 | GATE | CLK low pulse (its latch is transparent), then high (opaque) | none |

A held receiver must not switch while the driver moves. Its output is sampled at the start of the held window, the first driver edge after the capture, and must be below the lower or above the upper slew threshold there. Its maximum and minimum from then to the end of the run must stay on that side, or the run fails and names the receiver. On the committed case line1_s47005 (generator seed 47005) the dfxtp_1 receiver starts from the operating point at 1.137 V and settles high during the first nanosecond, which failed the former check over the whole run. It now captures a 0 and holds it.

A deck without held receivers (the linear tree and the playback) stops at the first timepoint past the far slew threshold of its last measured edge at every measured node. The ground truth runs to the end of its held window. Every point also measures the time of its last crossing and the time its transient ended, and a transient that ends before that crossing, or a ground truth that ends before its window does, is an error.

We gave up the batching of all eight nets of an arc into one deck per variant, because netlist expansion grows faster than the netlist and a shared deck runs every net at the time step of the heaviest one. On the fixed list the last batched code took 1405 CPU s (user and system time of the whole command, 2 workers). One deck per net at the batch's time step and settling took 857 CPU s of ngspice, and the per-net step and settling by load that followed took 1427 CPU s, because small nets got a maximum step of 2 ps instead of the batch's 6 to 20 ps. The step alone moved a value by at most 0.6 ps (dlxtp_1 D to Q into fanout3_s20007, linear tree at 2 ps against 7.2 ps). The per-net settling moved the same point's fall delay by 5.1 ps, because its rise at the driver (1.38 ns slew) was still settling when the next edge started, which the settling rule above now catches. The CPU seconds of ngspice are each process's own, read with wait4, and were measured on 2026-12-20 in runs of `python -m keffaudit audit --workers 6` and of copies of its decks.

The fixed list is eight nets per arc from the generator with seeds 20001 to 20008, which no test or benchmark draws, at the third and sixth input slew index of the kit's table. The same list is the CI sample, so the 224 points (7 arcs, 8 nets, 2 slews, 2 edges) are built on a cold cache in every CI run. The playback gate takes the worst of |playback − linear| over the allowed error, the larger of 5% of the linear-tree value and 2 ps, for delay and slew at the driver pin, and the spec row `playback` holds it to at most 1. `build/reports/audit.csv` holds every point's values in the library's time unit with the receiver-model difference (ground truth against linear tree at the driver) in its own column.

| figure (the audit of the cold `make` on 8 cores of commit 80762da, 163 s wall, 1215 CPU s) | value |
|---|---|
| worst playback error over the allowed error, spec row `playback` | 0.096 (dlclkp_4 CLK to GCLK, fanout3_s20007, fall slew, 0.38 ps on 79.7 ps) |
| largest ground-truth delay shift against the lumped run | 46.9% |

When the batched decks gave way to one deck per net (an earlier change), the largest move of any audit value was 8.2 ps (edfxtp_1 CLK to Q, tap2_s20004, ground-truth rise slew at the driver, 798.6 to 806.8 ps), because its edfxtp_1 receivers then began to hold DE high.

A second deck checks the ground truth at one point (`tests/test_arrival_second_deck.py`). It is written apart from the audit's deck builder, with its own sources, ramp conversion and `.measure` lines, for dfxtp_1 driving one 600 Ω segment (10 fF at the driver, 20 fF at the far end) into one dfxtp_1 D pin at an input slew of 0.122 ns. Its receiver arrivals agreed with the audit's within 0.003% on both edges (0.43956 and 0.29924 ns) when the test was written, and the test holds them to 1%.

The committed case line1_s1 shields: the ground truth moves the driver delay 11.0% away from the lumped run, and its playback passes the gate (spec rows `playback_shielded_shift` and `playback_shielded`). The fault `c1_c2_swap` puts C1 at the driver in the pi subcircuit writer, which gave a playback error of 2.41 times the allowed error on that net in a patched copy, and the spec row `playback_shielded` catches it. `python -m keffaudit benchmark audit` prints the CPU seconds of one uncached ground-truth point (the transistor-receiver copy and its two lumped copies) at fan-out 1 and 4 and the share of the model load.

## OpenSTA paths and our SDF

`python -m keffaudit paths` times the audit's fixed list in OpenSTA. Each arc and net of the fixed list becomes a path design under `build/paths/`: the Verilog module and SPEF that our writers make from the generator's graph (the launch cell, the net and its receiving cells, every other cell pin a port) and one Tcl setup per input slew. The clock is ideal, and its transition, or the input transition of the launching port, is set rise and fall to the input slew of the ngspice run it is compared with. The run fails where `report_dcalc` reads back an `input_net_transition` more than 1e-7 ns away from that slew.

| arc kind | clock | launching input | side inputs |
|---|---|---|---|
| clock to Q of the four flops, GATE to Q of dlxtp_1 | on the clock or gate port, with the transition | the clock | `set_case_analysis` at the arc's levels (RESET_B high, SCE and SCD low, DE high) |
| D to Q of dlxtp_1 | on GATE | D, with an input delay of 1 ns into the open phase, so that the path runs through D to Q | none |
| CLK to GCLK of dlclkp_4 | a virtual clock | CLK, with an input delay of 0, because an ideal clock through the gate would reach the loads with no delay | none |

The installed OpenSTA (3.1.0) offers the delay calculators arnoldi, ccs_ceff, dmp_ceff_elmore, dmp_ceff_two_pole, lumped_cap, prima and unit, and the run takes them from `sta::delay_calc_names` at run time. One `sta` process per arc and library reads the Liberty once and loops over the arc's designs. For each calculator it runs the graph's delay calculation, prints `report_dcalc` of the driving arc (delay, the table slew and the driver waveform slew where the calculator has one, Ceff and the pi model) and `report_checks` through every receiving pin on each edge. The arrival of a pin is its time in that path less the time of the launching pin, so it runs from the launching input's threshold crossing as the ground truth does. A path that misses the launching, driving or receiving pin, a receiver without a path and any line that the parser does not know are errors.

OpenSTA's DMP solver can fail on a pi with a small C2 behind a large Rpi, and it then uses the total capacitance without a warning. It prints the failure ("DMP failed - LU decomposition: no non-zero row element", with the pi and the drive resistance) only under `sta::set_debug dcalc_error 1`, so every OpenSTA run of the project sets that flag. The runner takes those lines out of the Warning and Error check, and each failure is recorded on its point with its message and pi. A failure that `report_dcalc` prints under an edge belongs to that edge. A failure of the graph's calculation that `report_dcalc` does not repeat (ccs_ceff and prima report the table at the total capacitance) belongs to both edges, because the message names no edge, so those two calculators count the converged edge of such a point as failed too.

Our SDF (SDF 3.0, IEEE 1497) of each point holds the IOPATH of the driving arc and an INTERCONNECT to each load, both edges, from our driver model (next section) on the net that our SPEF reader reads back from the SPEF as written. OpenSTA reads it back with our Liberty, the lumped_cap calculator and no SPEF, so that no delay outside the SDF comes from a solver, and our model's slews at the driver pin and at every load pin are set with `set_assigned_transition`, so that none comes from lumped_cap's pin capacitance either. `report_annotated_delay` must list the driving arc and every wire of the path as annotated, because OpenSTA fills a missing entry with its own value and says nothing; the plan's `-list_not_annotated` is `-report_unannotated` in this OpenSTA. `report_dcalc` must show each IOPATH as the arc's annotated value and read back the input slew, every arrival must equal IOPATH plus INTERCONNECT, and every receiving pin's slew our assigned one, to 1e-6 of the path's time (OpenSTA keeps times in single precision).

| output | contents |
|---|---|
| `build/reports/paths.csv` | one row per library, arc, net, input slew, output edge, receiving pin and calculator (and `sdf`): status, failure message and pi, the read-back input slew, report_dcalc's delay, slew, driver waveform slew, Ceff and pi, the path's driver and wire delays, the arrival and the ground truth's, the signed error and the error in ps |
| `build/reports/paths.md` | worst signed path error per library, arc and calculator, with the failed points |
| `build/reports/paths.png` | every path error per calculator for each library, failed points marked |

The path error is (OpenSTA − ngspice) / ngspice at each receiving pin. In the clean-clone CI of commit a635ff8 (532 receiving pins per calculator and library, 26.1 s wall on 2 cores with our SDF's driver model), whose `paths.md` is committed as `doc/reports/paths.md` with the worst error of every arc, the calculators' figures are those of the CIs of f8b0bad and c4b2a22, and our SDF is the driver model's:

| library | calculator | worst path error | worst where the solver converged | failed points |
|---|---|---|---|---|
| ours | dmp_ceff_elmore | +24.70% | −5.66% | 3 |
| ours | ccs_ceff, prima | +24.70% | −5.66% | 6 |
| ours | dmp_ceff_two_pole | −56.68% | −56.68% | 3 |
| ours | arnoldi | +22.96% | +22.96% | 0 |
| ours | lumped_cap | −25.91% | −25.91% | 0 |
| ours | our SDF (driver model) | +8.34% | +8.34% | 0 |
| kit | dmp_ceff_elmore | +53.15% | +53.15% | 1 |
| kit | lumped_cap | +49.51% | +49.51% | 0 |

With our Liberty dmp_ceff_elmore lands within 10% of ngspice at every receiving pin except the nine of its three failed points: the fall edge of dfrtp_4 into fanout3_s20007 at both slews (C2 0.95 fF, Rpi 1.62 kΩ, C1 118.7 fF, up to +24.70%) and of dlclkp_4 into fanout3_s20003 at 0.65 ns (up to +24.54%). With the kit's Liberty the same solver fails only on the dlclkp_4 point and converges on the dfrtp_4 net. dmp_ceff_two_pole gives every load a wire delay of zero on these nets, and unit gives every arc one time unit. arnoldi, ccs_ceff and prima print the table at the total capacitance in `report_dcalc` while their paths use another driver delay, so the CSV holds both (`delay_dcalc` and `driver_delay_path`). The kit's Liberty lands up to 53% late on every calculator, because its tables run about 25% above the plain netlists (signoff's reference median). The committed net `tests/cases/nets/fanout3_s20007.spef`, driven by dfrtp_4, keeps the failing case for `tests/test_paths.py` and `tests/test_driver.py`, and `tests/cases/nets/fanout3_s20003.spef` the dlclkp_4 one.

## Driver model and the timed-path gate

Our delay calculator (`keffaudit/driver.py`, derivation, worked example and sources in `doc/driver.rst`) replaces the driving cell by a Thevenin source, a ramp from t0 lasting T behind a resistance R. For each arc, edge and input slew it is fitted to our Liberty's tables at two loads: the delay and slew at the effective load Ceff and the slew at C1 + C2 set t0, T and R. Ceff is the capacitance that holds the pi's charge when the driver pin crosses the delay threshold, solved together with the source. The source's waveform on the pi is found in closed form, and the arrival and slew at each load come from that waveform through the net's whole RC tree, solved exactly by its modes. Every unknown is bracketed and solved by Brent's method within 100 steps; a point without a root raises an error that names the arc, net, edge, input slew and pi. Where the two slews ask for a resistance whose step slew into Ceff is above the table's, R is lowered to that bound, the ramp becomes a step and the point is flagged (design review W2).

`python -m keffaudit gate` is the timed-path gate. It writes every path design of the fixed list, reads each SPEF back with our reader, runs the model, writes the SDF and the slews, and has OpenSTA time them as the previous section describes. It prints, as `name = value` lines with its worst point:

| figure | meaning | spec row and bound |
|---|---|---|
| `worst_ratio` | worst \|OpenSTA − ngspice\| over 10% of the ngspice arrival, every receiving pin, edge, net, input slew and arc of the fixed list | `paths`, at most 1 |
| `spef_pi_worst_relative_error` | OpenSTA's `find_pi_elmore` and `find_elmore` on every written SPEF against the generator graph's own, each edge | `paths_spef_pi`, at most 1e-6 |
| `flagged_points`, `most_steps` | points whose R was lowered to the step-slew bound, and the most steps one unknown took | none |
| `worst_total_fit_pct`, `total_fit_misses` | the source into a lumped C1 + C2 against the table there, and the points past 2% | none (`unbuilt:driver:total_fit`) |
| `least_shielding_share` | least Rpi C1 over the ngspice arrival | `paths_one_shielding`, at least 0.2, on the one-path run |

The one-path run (`gate --cell sky130_fd_sc_hd__dfrtp_4 --net fanout3_s20007`) holds the same figure on the fixed list's dfrtp_4 into fanout3_s20007 alone (spec row `paths_one`), where Rpi C1 is 30% of the arrival. The fault `spef_resistance` writes every SPEF resistance 1000 times too large, and that row catches it: the ground truth comes from the audit's decks, which are built from the generator's graph and not from the SPEF, so a wrong writer cannot move both. In signoff's fault run of the CI below, the patched copy put that path at a worst ratio of 2721.2.

| output | contents |
|---|---|
| `build/reports/gate.csv` | the path table's columns for our SDF, with the model's flag, steps, source, fit into C1 + C2, load slew and Rpi C1 share |
| `build/reports/driver.csv` | per arc, net, input slew, edge and receiving pin: the driver delay, driver slew and arrival errors of the model, of the single-Ceff lookup (with the Elmore wire delay) and of the total-C lookup, and the arrival error of each OpenSTA calculator with our Liberty (`python -m keffaudit driver`) |
| `build/reports/driver.md`, `driver.png` | the worst error of each column per arc, and histograms of the arrival errors |
| `build/reports/driver_draw.*` | the same on a draw of other nets, seeds 30001 to 30008 at the kit's second and fifth input slews (`make driver-draw`, outside CI) |

In the clean-clone CI of commit a635ff8 (signoff's benches `paths` and `paths_one`, which run `gate`, the `paths` and `driver` stages, and the spec rows `paths` 0.8337, `paths_spef_pi` 8.88e-8, `paths_one` 0.3571 and `paths_one_shielding` 0.2962, with the fault `spef_resistance` caught at 2721.2; a `make report` of commit 7ef86e7 on this repository's build gave every one of these figures and both reports line for line), the worst arrival error is +8.34% (dlclkp_4 CLK to GCLK into fanout3_s20003, u1/D, fall, input slew 0.0531329 ns: 0.3755 ns against 0.3466 ns), no point is flagged, no unknown took more than 49 steps, and OpenSTA's reading of every SPEF agrees with the graph's pi to 8.9e-8. Worst signed errors per arc from its `driver` stage, in percent (the fixed list, 532 receiving pins), committed as `doc/reports/driver.md`:

| arc | model delay | model slew | model arrival | Ceff delay | Ceff slew | Ceff + Elmore arrival | dmp_ceff_elmore delay | dmp_ceff_elmore slew | dmp_ceff_elmore arrival |
|---|---|---|---|---|---|---|---|---|---|
| dfrtp_4 CLK to Q | −4.81 | +63.99 | +3.85 | −19.53 | −62.11 | −15.74 | +25.94 | −63.65 | +24.70 |
| dfxtp_1 CLK to Q | +2.72 | +24.39 | +6.40 | −32.80 | −44.38 | −23.45 | −4.20 | −51.38 | −3.29 |
| dlclkp_4 CLK to GCLK | −10.13 | +111.09 | +8.34 | −34.45 | −67.83 | −22.55 | +28.29 | −68.77 | +24.54 |
| dlxtp_1 D to Q | +2.53 | +24.33 | +6.44 | −33.65 | −44.40 | −23.88 | −4.38 | −51.40 | −3.43 |
| dlxtp_1 GATE to Q | +2.69 | +24.34 | +6.42 | −33.16 | −44.39 | −23.63 | −4.28 | −51.39 | −3.32 |
| edfxtp_1 CLK to Q | +2.77 | +26.86 | +4.51 | −17.56 | −38.29 | −13.73 | −2.35 | −44.02 | −2.51 |
| sdfxtp_2 CLK to Q | −10.87 | +57.40 | +6.90 | −21.02 | −74.93 | −17.23 | −4.09 | −75.42 | −4.18 |

dmp_ceff_elmore's driver delay is the path's, and its slew is `report_dcalc`'s table slew at its Ceff; its worst delays and arrivals are on the three points where its solver failed and used the total capacitance.

On the draw (`make driver-draw` of commit a635ff8 on this repository's build, whose Liberty is the committed CI sample's; 532 receiving pins, run after the fit's equations were chosen on the fixed list) the model's worst arrival error is +5.78% (dlclkp_4 into fanout3_s30007), its worst driver delay −6.97% and its worst driver slew +81.23%, against −18.31%, −24.80% and −65.97% for the single-Ceff lookup; `doc/reports/driver_draw.md` holds the table per arc.

The model's arrivals at the loads, which the gate judges, hold; its driver-pin slew on shielded nets does not (up to +111%), because a linear R keeps charging C1 slowly where the transistor's output is stiffer, and its arrivals lie above ngspice's by 2.2% in median. The source into a lumped C1 + C2 reproduces the table's slew but misses its delay by up to 18.2% (204 of 224 points past the plan's 2%, `unbuilt:driver:total_fit`): no ramp behind one resistance follows our tables' delay and slew together across Ceff and C1 + C2, and the fits that meet the 2% put 155 or 160 of 532 arrivals past 10%.

## Mapping

`python -m keffaudit.sta.mapping` maps `tests/cases/mapping/shift_register.v` with Yosys, taking the registers and the clock gate from our Liberty and the logic from the kit's. Yosys `clockgate -liberty` puts one dlclkp_4 in front of the two flops that share an enable, and `dfflibmap` maps the reset flop to dfrtp_4, the lone enable flop to edfxtp_1, the plain flops to dfxtp_1 and the latch to dlxtp_1. Yosys has no scan insertion, so the design instantiates sdfxtp_2, and the check is that it survives. The run fails when any register is left unmapped or maps to a cell outside our Liberty.

A third planted fault, `dfrtp_4_rise_fall`, exchanges the rise and fall tables of the written dfrtp_4 CLK to Q arc. Its build writes the Liberty again from the cached runs, and signoff's arcs check catches it.

## Set-up on a fresh machine

The machine needs `$PDK_ROOT` with sky130A, ngspice 45, Yosys, OpenSTA (`sta`), Python 3.11 and `signoff`. Each command creates `.venv` and installs the package first.

```
make          # characterise, write the models, sign off and write the report
make test     # unit tests
```

`make driver-draw` runs the audit's ground truth on a draw of other nets and tables our driver model, the single-Ceff lookup and the total-C lookup against it; it is outside `make` and CI.

`make ci` runs the main job on a cold cache. It first times the reference deck (the benchmark's dfxtp_1 CLK-to-Q decks, 49 points), then prints each stage's wall seconds, CPU seconds and CPU in units of that reference, and ends with a table of all stages, so stage times compare across hosts. The characterisation also prints the ngspice CPU of its delay and slew tables (bound decks and reruns included), of its pin capacitance and of its constraint searches in the same units, and the points that each refinement level of the constraints searched. `python -m keffaudit.stages` does the timing and keeps the record in `build/reports/stages.jsonl`. CI runs `.ci/run`, which calls `make test` and `make ci` and then checks `signoff/pending`.

## Sign-off

The project needs the `signoff` command, configured in `signoff/keffaudit.toml` with the locked limits in `signoff/keffaudit.limits.toml`. It reads our Liberty in OpenSTA and Yosys, simulates our tables again on and off the grid, checks roughly that each cell works at its written constraints and is disturbed 30% short of them, and compares the tables with the kit's for the reference median. The configuration's variables `library`, `committed` and `scope` point it at the CI sample by default and at the whole library with `make full`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

`signoff/pending` holds one row for every unmet figure and every part of the specification that is not built yet. Rows under `keffaudit:` name a signoff check item; rows under `unbuilt:` are our own. Only rows that name a missing part may stand on the list: a cell left out of the written library (`keffaudit:liberty:CELL/tt/present`), a constraint table left out of it (`left_out:constraint:CELL/PIN/TIMING_TYPE/TABLE`), an arc under a key without the project's name, and `unbuilt:` rows. CI fails on any `keffaudit:reference`, `keffaudit:arcs` or `keffaudit:spec` row and on a kit-median goal, whatever the item or reason, because every spec row of ours is an exactness or accuracy gate and an arcs item means that the written library holds a model that misses.

## Layout

| path | contents |
|---|---|
| `keffaudit/kit.py` | kit paths, cell netlists and areas |
| `keffaudit/liberty/` | reading, tables and lookup, our writer |
| `keffaudit/decks/` | ngspice deck templates |
| `keffaudit/spice.py` | rendering, running, cache and result parsing |
| `keffaudit/arcs.py` | each cell's delay arcs and checks from its timing groups and function, with the side states and pin levels of every one, and the table of them (`python -m keffaudit arcs`) |
| `keffaudit/characterise/` | stimulus edges with the delay arcs' schedule, waits, settling check, time step, supplies and stop lines that the audit shares (`stimulus.py`), bound and table decks with their reruns and refinement (`delay.py`), the settling studies of the delay tables and of the constraint schedule and the convergence run (`settling.py`), pin capacitance, constraints and their ngspice session (`constraint.py`, `session.py`), their refinement by levels (`levels.py`), the constraint bound (`bound.py`), the swept second method of every check kind of the CI sample (`sweep.py`, `python -m keffaudit sweep`), the constraint plot (`plot.py`), the library build |
| `keffaudit/nets/` | net graph, tech LEF wires, generator, SPEF and Verilog |
| `keffaudit/reduce/` | moments, pi model, Elmore delays, the sympy reference, pi subcircuits, the reduction bench |
| `keffaudit/audit/` | ground-truth, linear-tree and playback decks, the fixed list and the playback gate |
| `keffaudit/stages.py` | wall and CPU seconds of each build stage, in reference decks too |
| `keffaudit/driver.py` | our driver model: the source's fit, its closed-form waveform on the pi and the arrival at each load through the tree |
| `keffaudit/findings/` | the driver findings table, its summary and histograms |
| `keffaudit/sta/` | OpenSTA scripts and runner, path designs with every calculator and our SDF read back, the timed-path gate and its SPEF check (`paths.py`, `sdf.py`), setup and hold of a flop-to-flop design, Yosys mapping of a small design with our cells |
| `signoff/` | configuration, locked limits, pending list |
| `tests/` | unit tests, `cases/` (our own inputs), `fixtures/` (inputs from elsewhere), `faults/` (planted bugs) |
| `doc/` | review table and reports |

## Benchmark

`make benchmark` prints the CPU seconds of the uncached dfxtp_1 CLK-to-Q arc on the kit's grid (49 points in 7 decks), which is the reference unit of CI's stages, and the share spent loading the models, the nets per CPU second that the generator writes for 100 nets of each kind, the time to reduce 1,000 generated nets on both edges, the Ceff solutions per CPU second over the committed nets, kit arcs, edges and slews, and the CPU seconds of one ground-truth point at fan-out 1 and 4 with the share of the model load. The CPU of a characterisation point and of each ground-truth point is also printed as a ratio to the reference.

## CI time

The last run of `.ci/run` on a clean clone (commit a635ff8), limited to 2 cores with taskset and with an empty HOME, took 2938 s wall and ended SIGNOFF PASS with exit 0 and 1048 tests passed, but 238 s past the 45-minute (2700 s) limit. Its reference deck took 23.6 CPU s, so the host ran at the speed of the slower host of the runs before. The run of commit c4b2a22 took 2696 s on the same kind of host (reference deck 24.7 CPU s) and that of f8b0bad 2037 s (19.6 CPU s). Earlier runs took 1993 s for commit 619b232 (reference deck 16.1 CPU s), 1804 s for commit f4c6eec (25.5 CPU s), 2257 s for commit 1ed63a5, 1654 s for commit 30f1016, 1344 s for commit 80762da and 2326 s before the windows repair (commit 354c142). The stages, from the table that `make ci` prints, stand beside the architecture's budget rows, which are wall seconds on 2 cores:

| stage | a635ff8, wall s on 2 cores | CPU s | reference decks | c4b2a22, wall s | budget, wall s on 2 cores |
|---|---|---|---|---|---|
| install and unit tests (1048 tests in 280 s; 997 in 237 s before) | about 357 | | | about 301 | 290 |
| reference: dfxtp_1 CLK to Q, 49 points in 7 decks | 15 | 24 | 1.15 | 15 | 28 |
| delay and slew tables (10 arc states in 10 bound decks and 20 table decks, 765 CPU s of ngspice) and pin capacitance (31 CPU s) | 421 | | 38.7 | 411 | 450 |
| constraints of the CI sample (six tables, 1890 CPU s of ngspice, 1905 in c4b2a22) | 1106 | | 91.8 | 1103 | 300 |
| characterise as a whole (the three rows above) | 1534 | 2923 | 142.0 | 1522 | |
| audit, 224 points in 168 decks | 621 | 1228 | 59.7 | 586 | 500 |
| signoff with its benches and five fault runs | 355 | 624 | 30.3 | 252 | 250 |
| Yosys mapping, Ceff, OpenSTA paths (21 `sta` runs), driver findings and report | 57 | 70 | 3.4 | 20 | 80 |
| leakage and internal power, pole-residue playback, extracted view, corners | not built | | | | 100, 20, 350 and 300 |
| total | 2938 | | | 2696 | 2668 |

The run is past the limit, and `unbuilt:ci:total` lists it. The constraints stand far over their row. Searches at a 5 ps step with narrower brackets and six levels cost 2.4 to 3.7 times the CPU of the four-level searches at 10 ps (1223 to 1905 against 515 CPU s of ngspice in the runs of f8b0bad, c4b2a22 and f4c6eec), and the row stays in `signoff/pending` as `unbuilt:ci:constraints_budget`. The audit took 621 s against its 500 s row (`unbuilt:ci:audit_budget`). Signoff took 355 s against its 250 s row (`unbuilt:ci:signoff_budget`): the driver model added the bench `paths`, which times the whole fixed list, the bench `paths_one` and the fault `spef_resistance`, whose copy of the project and its build is the fifth. The driver model also added 26 s of OpenSTA paths and 15 s of driver findings, inside their 80 s row, and its unit tests took 12 s of a local run of their three files (`tests/test_driver.py`, `tests/test_gate.py`, `tests/test_findings_driver.py`); the rest of the tests' rise from 237 to 280 s came with the host. The load on the host moved between and within these runs, so neither CPU seconds nor reference decks compare closely across them. The reference deck took 44.4 to 64.4 CPU s in the CI runs before the windows repair, so reference decks do not compare across that change either.

The tables stage was compared with the code before the windows repair (commit 354c142) on the same host in one session, each on a cold cache, the two runs side by side on their own two cores with taskset and two workers, as in CI, while `make sample` used the other four cores.

| run of `python -m keffaudit characterise --constraints none --workers 2` | before | after | after over before |
|---|---|---|---|
| delay and slew tables, CPU s of ngspice (bound decks included) | 1789.9 | 765.9 | 0.428 |
| delay and slew tables, wall s | 913.2 | 411.2 | 0.450 |
| pin capacitance, CPU s of ngspice (unchanged decks) | 26.5 | 28.2 | |

Two earlier pairs in the same session gave 0.436 (1739.6 and 758.8 CPU s, one deck per arc state) and 0.444 (1657.1 and 735.7 s, the same code), and the commit before the last changes of the repair took 783.7 s beside the second (0.473). Those changes are worth about 6% of the stage: the tables run two decks per arc state instead of one per load index, so the models load twice instead of 13 times, and the first edge starts at 0.02 ns instead of 0.1 ns. They moved no value of the Liberty by more than 0.001 ps, and the change from one deck to two moved none at all. The code before took 1458.9 to 1789.9 CPU s in four runs of this session and 1584.9 s in the session before, so the host moves these figures by a tenth, and we hold the repair to the side-by-side pairs. In the session before, counted with ngspice's rusage on copies of the dfxtp_1 CLK-to-Q decks, the smallest load took 0.38 of its former timepoints, the middle one 0.41 and the largest 0.88, because the settling rule's waits at large loads are about as long as the old windows, which left the fall early. The reference deck changed with the schedule as well (48.3 CPU s before and 21.8 after on one host), so reference decks do not compare across this change. The benchmark keeps one deck per load index, so its unit is the same workload as before the change of split.

A cold `make` on 8 cores of a fresh clone with an empty HOME (commit 619b232, venv install included) took 831 s wall and ended SIGNOFF PASS: 416 s of characterisation (99 s of them the tables and 307 s the constraints, 1724 CPU s of ngspice), 169 s of audit, 169 s of signoff and about 68 s of install and the rest. That is 231 s past the goal of under 10 minutes, and it stands in `signoff/pending` as `unbuilt:make:time`. The constraint searches now keep 5.6 of the 8 workers busy on average (1724 CPU s in 307 s), where one job per table could keep at most six busy on the CI sample. The cold make of commit f4c6eec took 732 s with 200 s of constraints, and the searches at a 5 ps step with narrower brackets and six levels now cost about three times the CPU of that code's (1540 against 520 CPU s of ngspice in the two `make sample` runs).
