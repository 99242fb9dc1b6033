Design review
=============

R1 to R12 are the findings of the Design review of the architecture, S1 to S4 are four cases from a second review of the plan, worked by reasoning with nothing simulated, V1 to V4 come from the review of the change to one net per deck, held receivers and the budget, W1 to W4 from the review of the path gate on our own driver model, and X4 from the review of the corners, power and pole-residue sections. T1 is the settling case that the windows repair was built for, and T2 the constraint case that the constraint-methods repair was built for. Each row gives the failing case, its severity, the fix taken into the plan and the test or run that covers it, and a part that is not built yet names its row on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The playback gate was judged against transistor receivers. For dfxtp_1 into 1 fF of wire with no resistance and four dfxtp_1 D pins the pi model is exact, yet transistor receivers give 218.1 ps rise delay and 65.6 ps rise slew while the kit's 1.674 fF per pin gives 240.2 ps and 87.9 ps (10% and 34% off). Even a charge-over-swing 1.09 fF leaves fall slew 2.2 ps off.
     - high
     - The playback deck is compared with the linear tree, which carries the same per-edge pin capacitances as the reduction. The transistor-receiver run stays the ground truth, and the receiver-model error is its own findings column.
     - ``python -m keffaudit audit`` compares the playback deck with the linear tree, which carries the reduction's per-edge pin capacitances, and the spec row ``playback`` of ``signoff run signoff/keffaudit.toml`` gates it. The transistor-receiver run is the ground truth, and ``build/reports/audit.csv`` holds the receiver-model difference in its own column. ``tests/test_audit.py`` checks the linear tree against the analytic ramp response of one RC segment.
   * - R2
     - An ideal clock gives report_dcalc an input transition of zero. dfrtp_4 launching into a dfxtp_1 D pin through 20 fF arrives at 0.4849 ns, against 0.5780 ns with a clock transition of 0.2823 ns. The two are 16% apart, past the 10% path bound.
     - high
     - Clock and launching-port transitions are set, rise and fall, to the slew of the ngspice run, and a test reads them back from report_dcalc. The path gate was to name dmp_ceff_elmore, but it is carried by OpenSTA timing our SDF instead, because on the fixed list the DMP solver fails on three points with our Liberty, prints so only under its dcalc debug flag and then uses the total capacitance, up to 24.70% late (``python -m keffaudit paths``, run recorded in the README).
     - Every path design of ``python -m keffaudit paths`` sets the clock or input transition, rise and fall, to the audit's input slew, and the run fails where report_dcalc's input_net_transition differs from it by more than 1e-7 ns. ``tests/test_paths.py`` reads it back for a flop, the latch's D and the clock gate at both slews of the fixed list. The gate is the spec row ``paths``, OpenSTA timing the SDF of our driver model (rows W1 to W4).
   * - R3
     - One capacitance per pin does not match OpenSTA's per-edge reduction. 300 µm of met1 to two dlxtp_1 D pins gives C1 of 24.164 fF with ``capacitance``, 24.293 fF with rise_capacitance and 24.035 fF with fall_capacitance. A fan-out-4 dfrtp_4 net gives find_elmore 20.546 ps rise and 20.112 ps fall against 20.325 ps with one value. Both miss 1e-6 by orders of magnitude.
     - medium
     - Moments, pi model, Elmore delays and pi subcircuits are computed per output edge with the pin capacitances of the Liberty used in the comparison. The OpenSTA proof runs per edge after a delay calculation.
     - ``python -m keffaudit reduction`` reduces each committed net once per edge with that edge's pin capacitances, and the spec rows ``reduction_sympy`` and ``reduction_opensta`` of ``signoff run signoff/keffaudit.toml`` hold it to 1e-6 against sympy and against find_pi_elmore and find_elmore after a delay calculation. ``tests/test_reduction.py`` checks that the two edges take their own pin capacitances.
   * - R4
     - Every node carries its segment capacitance, so no node has exactly two terminals. The pinned joint of two 100 µm met1 segments holds R1, R2 and 8.5 fF, and the merge fault changes no item from pass to fail.
     - medium
     - Vias are resistors of the tech LEF's per-cut resistance with no capacitance, so two-terminal nodes occur. A committed case places a receiving pin on a via node, and the fault entry names it.
     - The generator writes vias as capacitance-free resistors, and ``tests/test_net_generate.py`` finds two-terminal via nodes in generated nets and sees them merged. The committed case ``tests/cases/nets/tap2_s4.spef`` places a load on the via node under an mcon, and the fault ``pinned_merge`` is caught there by the spec row ``reduction_missing_elmore``.
   * - R5
     - For dfxtp_1 CLK to Q at 9 fF and 10 ps the kit table gives 328.0 ps and the plain netlist 234.5 ps. A shielding rule defined by the total-C lookup's miss therefore sits at Rpi = 0 for every net, and with our own tables a 3% table error moves the boundary by a factor of 4.
     - medium
     - The shielding effect is measured from transistor runs only (ground truth against the same driver into a lumped total capacitance). Lookup errors are reported beside it.
     - The ground-truth deck holds a lumped copy of every net with the same driver, so the shielding effect comes from transistor runs only (``shielding_largest_delay_shift_pct`` of ``python -m keffaudit audit``). The rule itself is not built yet (``unbuilt:shielding``).
   * - R6
     - The audit sample was undercounted. 12 nets, 6 drivers and 2 slews make 144 cases (168 with the latch D arc), not 72. A fan-out-4 ground-truth point costs 7.7 s, and a deck per net adds a library load of 8.15 s, so the audit alone took 20.6 min on 2 cores.
     - high
     - Independent nets share one deck per arc, the counts are restated, and the CI sample is 8 nets per arc.
     - The batching was given up again once a deck loaded only the cells' device models (0.3 s), because netlist expansion grows faster than the netlist. Each net now has one deck per variant, 168 decks for 7 arcs and 8 nets at 2 slews, and ``make ci`` prints the audit stage's CPU seconds. The findings table is not built yet (``unbuilt:findings``).
   * - R7
     - CI took 69 to 72 min on 2 cores: tables 14.8 min with one library load per row, constraints 5.7 min, audit 20.6 min, other stages 10 min, and fault runs 17.5 to 20.5 min because the C1 and C2 swap replayed all 168 playback points.
     - high
     - One library load serves many points of an arc, audit decks are batched, each fault build remakes only what its patch touches, the budget is kept in CPU seconds from measured constants (about 41 min on 2 cores), and CI prints each stage's time.
     - A deck loads only the cells' device models, each arc state's doubled grid runs in two decks of alternate input slews, the audit runs one deck per net and variant, and ``make ci`` prints each stage's wall and CPU seconds (V2). The C1 and C2 swap fault replays one net (the bench ``playback_shielded``), and the dfrtp_4 fault only writes the Liberty again from the cache. The remaining fault builds are not built yet (``unbuilt:fault:*`` rows).
   * - R8
     - dfrtp_4 RESET_B to Q fall_transition at 16.6 fF is flat at 86 to 87 ps up to 0.651 ns and reaches 115.4 ps at 1.5 ns. With the knee at 1.0 ns, bilinear lookup at 1.075 ns is off by 10.8%, and 13 of the kit's 1080 intervals bend this much.
     - medium
     - The characteriser simulates the midpoint of every interval of both indices and keeps a midpoint where linear interpolation misses it by more than 2.5% or 1 ps.
     - Midpoint refinement in ``python -m keffaudit characterise`` for every arc of the six cells, judged by the between-point items of the arcs check in ``signoff run signoff/keffaudit.toml`` and by its bend items where a table bends sharply. On the dfrtp_4 RESET_B clear arc of the failing case it keeps an input slew of 0.467 ns and two loads, recorded in ``build/reports/characterise.json`` and in ``doc/reports/plain_tt.md``.
   * - R9
     - Eight halvings of a 1.46 ns window leave 5.7 ps, but signoff's test 30% short of a constraint needs 0.3 times the value above the resolution. A dfrtp_4 recovery of 2.0 ps needs 0.6 ps.
     - medium
     - Bisection stops at 1 ps or a share of the value, whichever is larger, bounded by a count of 14 steps, with a test just past that limit. S2 tightens the share from 10% to 1%.
     - ``bisect`` in ``keffaudit/characterise/constraint.py`` stops at 1 ps or 1% of the value, whichever is larger, within 14 halvings, and ``tests/test_constraint.py`` runs a bracket of 16 ns that needs exactly 14 and one of 17 ns that fails naming the check. The dfrtp_4 recovery reaches -88.8 ps at the fastest slews, and in the ``make full`` run of 2026-12-21 it passes the constraint bound at 0.88 of the allowed error.
   * - R10
     - dfrtp_4 removal with RESET_B held past the edge leaves Q at 0, so a clock-to-Q measurement finds no crossing and the run errors. dlxtp_1 setup_falling sees Q move 0.7 ns before GATE falls, and hold_falling sees no move at all. Five of nine kit recovery values and most latch holds are negative, outside a one-sided bracket.
     - high
     - Each timing_type has its own criterion (capture and push-out for setup and recovery, survival judged by the minimum or maximum of Q for hold and removal, D-to-Q push-out for the latch). The bracket spans both sides of the edge, its ends must disagree, and tests cover the removal and latch cases.
     - Each timing_type has its criterion in ``passes`` (push-out and a clean switch, or the whole-window extreme), the bracket spans both sides of the related edge, and both ends are simulated and must disagree. ``tests/test_constraint.py`` covers the removal state (Q held at 0 by the clear over either stored value), the latch roles and the bracket errors. The latch D setup_falling and hold_falling of a rising D and the dfrtp_4 removal are in the CI sample, written, and pass the arcs check of signoff and the constraint bound.
   * - R11
     - dfrtp_4 into 4.0 mm of met1 (3.57 kΩ, 339 fF) misses fall slew by 9.0% in playback, 5.9 mm by 11.8%, and a 200 µm li1 run (15.1 kΩ) misses rise slew by 5.5%. All lay inside the plan's range of 10 Ω to 10 kΩ, and the C1 and C2 swap could not turn a pass into a fail on a net that already fails.
     - high
     - Nets stay within what a placed design leaves unbuffered (metal up to 1000 µm, li1 stubs up to 20 µm, total capacitance within the driver's max_capacitance). The shielding sweep beyond that is findings only. The swap fault sits on a committed net inside the range where shielding moves delay past 5% and the unpatched playback passes.
     - The generator keeps metal within 1000 µm, li1 stubs within 20 µm and the load within max_capacitance (``tests/test_net_generate.py``), and the fixed list comes from it. On the committed case line1_s1 the ground truth moves 11.0% from the lumped run while the playback passes, and the fault ``c1_c2_swap`` is caught there by the spec row ``playback_shielded``.
   * - R12
     - With dfrtp_4 left out of the plain library the Yosys shift register loses its reset flop, and OpenSTA prints "Warning 198: module sky130_fd_sc_hd__dfrtp_4 not found" on every path that uses it, so the path gate cannot run. Paths timed with the kit's Liberty would miss 10% by construction.
     - medium
     - The path gate uses our Liberty of the same view, and kit-Liberty paths are findings. Path designs, receivers, SDF and the Yosys design use only cells present in the written library, and a dropped cell is carried by its present row. S4 keeps the kit-Liberty audit whole.
     - All six cells are in the written library, and a cell that misses would be left out by its present row, which ``python -m keffaudit misses`` prints from signoff's report (``tests/test_cells.py`` on a made-up miss). ``tests/test_mapping.py`` maps the shift register with reset, enable, scan and a clock gate onto our cells only. ``python -m keffaudit paths`` times the own-Liberty path designs and our SDF only where every cell of the design is in our Liberty, and fails with the cell's name otherwise. The path gate comes with the driver model (``unbuilt:paths``).
   * - S1
     - For GATE falling setup of dlclkp_4 a correct disable produces no GCLK edge. A criterion that only looks for a crossing can then pass a runt pulse on GCLK, and only a test over the whole window decides.
     - high
     - A disable passes only when the maximum of GCLK over the whole CLK-high phase stays below the lower slew threshold. The same whole-window test is used wherever the correct output does not switch.
     - An output that must not move passes only while its extreme over the whole window stays beyond the slew threshold on its own side, and ``tests/test_constraint.py`` fails a runt of 25% of the swing that never crosses 50%. The dlclkp_4 checks are built with this rule by ``make full``. In its last run of 2026-12-21 signoff's arcs check passed them and all five tables passed the constraint bound.
   * - S2
     - Bisection that stops at 10% of the value resolves a constraint only to 10% (a 200 ps setup to 20 ps), and no row holds constraint values to 5% or 2 ps.
     - medium
     - Bisection stops at 1 ps or 1% of the value, whichever is larger. A bench with a spec row re-simulates constraints on and off the grid and holds them to 5% or 2 ps.
     - Bisection stops at 1 ps or 1%, and the bench ``constraint_bound`` of ``signoff run signoff/keffaudit.toml`` searches the written constraints again on and between the grid points, ten times finer, under the spec row ``constraint_bound``. After refinement by levels (V3) every table of the CI sample passes it, and all 49 tables of ``make full`` in its last run of 2026-12-21, at 0.68 of the allowed error at worst.
   * - S3
     - A shielding table in Rpi and total capacitance cannot tell a far-heavy net from a near-heavy one. At Rpi = 500 Ω and 100 fF in total, C1 = 83 fF with C2 = 17 fF gives a Ceff of about 52 fF, while C1 = 20 fF with C2 = 80 fF gives about 96 fF.
     - medium
     - The rule is stated in Rpi, C1 and C2 (or C1 as a share of the total), tested on nets outside the fit, and reported with its missed and false alarms.
     - Not built yet (``unbuilt:shielding`` carries the rule).
   * - S4
     - A miss in our own table removes the cell from our library, and with R12 as written the same cell then drops out of the OpenSTA audit of the shipped library, whose tables are not affected by our miss.
     - medium
     - Every net and receiver is kept fixed, the kit-Liberty audit runs for all six cells whatever our library holds, and only the own-Liberty runs that a missing cell prevents are listed, each by name.
     - ``python -m keffaudit paths`` writes the kit-Liberty path designs for the arcs of all six cells from the kit's own cells, whatever our library holds. Their ground truth still comes from the audit, which needs every cell in our Liberty, so the rule is not met yet (``unbuilt:findings:kit_liberty``).
   * - V1
     - A dfrtp_4 RESET_B removal probe on its passing side has no Q crossing, so stopped at its last measured crossing it never shows the failing side's Q one clock-to-Q later. Internal power stopped at an 80% crossing has drawn only 0.8·C·VDD², 15 fJ short for dfxtp_1 at 23.6 fF.
     - high
     - Only a point whose every reading is a threshold crossing stops early. Constraint probes, held receivers and supply-energy integrations run to the end of their windows.
     - Delay and slew points and the linear-tree and playback decks stop at the first timepoint past their last crossing and check that they reached it (``tests/test_collect.py``, ``tests/test_audit.py``). ``tests/test_audit.py`` also checks that only decks without held receivers carry a stop and that a ground truth ending before its window fails, and ``tests/test_constraint.py`` that a probe runs past its window. Pin capacitance integrates over its whole window. Internal power is not built yet (``unbuilt:power``).
   * - V2
     - The budget rows did not match the doubled grid (12 arc states of 169 points are about 2,030 transients, not 950), CI took 1664 s on one host and 2,621 s on another, and the extracted view had no row.
     - high
     - CI times a reference deck at its start and prints each stage in its units, and the rows are restated from recorded stage times.
     - ``make ci`` first runs the benchmark's dfxtp_1 CLK-to-Q decks and prints every stage's wall seconds, CPU seconds and CPU in units of that reference (``keffaudit/stages.py``, ``tests/test_stages.py``). The README's CI table gives a clean-clone run on 2 cores beside the budget rows. The extracted view is not built yet (``unbuilt:extracted_view``).
   * - V3
     - The plan still said 10% while the code and S2 stop bisection at 1%. At 1% or 1 ps a hold near zero can be refined or not depending on where its brackets ended, and every level of refinement adds a row of searches.
     - medium
     - A midpoint is kept only where interpolation misses it by more than 2.5% or 1 ps plus the bracket widths of the three points involved, and the number of levels is capped by a count. A miss between 2.5% or 1 ps and that allowance is decided by searching its three points again to narrower brackets.
     - ``keffaudit/characterise/levels.py`` judges every midpoint on each axis where it is one, against its two kept neighbours, with that allowance, and searches the two halves of each kept interval at the next level up to ``LEVELS``. ``tests/test_levels.py`` keeps a miss just past the allowance and not one just inside, does not keep a miss within the three widths alone, searches an undecided miss again at a quarter and a sixteenth of the stop and keeps it only where it stays past 2.5% or 1 ps, needs exactly two levels for a knee in the first interval and reports the table with its error when one level short. A table that still misses at the last level is not written and ``python -m keffaudit characterise`` fails until it has a ``left_out:constraint:`` row.
   * - V4
     - With DE low an edfxtp_1 receiver's pulse stores its own value again, and a dlclkp_4 receiver with CLK low is transparent, so its GCLK stays low whatever its latch does. On generator seed 47005 a dfxtp_1 receiver settling from its operating point failed a held check taken over the whole run.
     - medium
     - Each receiver stores the driver's settled level with its own clock pulse, with side inputs set from its function, latch-type receivers are opaque while the driver moves, and the held output is judged from the first driver edge after the capture against its level there.
     - ``python -m keffaudit audit`` gives every ground truth a capture slot. ``tests/test_audit.py`` runs the seed-47005 case (``tests/cases/nets/line1_s47005.spef``), fails a receiver clocked during the measured edges and a dlclkp_4 receiver whose latch flips in the window, and starts an edfxtp_1 receiver from the opposite stored value, which its pulse replaces with the driver's level.
   * - X4
     - The rows of today in the budget added up to 4,130 CPU s (2,065 s wall on 2 cores) against 2,326 s measured, because the reference deck and the install and unit-test stage, which runs mostly on one core, stood in no row. Adding the same 261 s to the budget rows gave 48.7 minutes.
     - medium
     - The reference deck and the install and test stage have rows at their measured wall time, and the new rows are cut so that the total stays under 45 minutes.
     - The README's CI table sets every stage that ``make ci`` and ``.ci/run`` print (install and unit tests, reference, tables and pin capacitance, constraints, audit, signoff, mapping, Ceff and report) beside its budget row, from the clean-clone run on 2 cores recorded there.
   * - T1
     - The dlxtp_1 D-to-Q rise into the fixed-list net fanout3_s20007 at input slew 0.0531 ns has a 1.38 ns slew at the driver and is still 15 mV below the rail when D falls 4.08 ns after it. Given 12 ns instead, a separately written deck put the fall delay 6.5 ps later (1.8%), and the characterisation's check of delay plus twice the slew let the same kind of wait through.
     - high
     - Every wait after an edge that can move the output lasts until the output's delay threshold plus three of its slews, sized from bound decks before the tables and from our Liberty's lookup in the audit. Each point is judged afterwards on its own measured delay and slew, at every measured node in the audit, and runs again with twice its waits, at most twice, before it is an error.
     - ``tests/test_settling.py`` fails the old wait of that case on the measured ground truth, holds the new wait's fall delay within 0.1 ps or 0.1% of a run given 12 ns more, fails a point whose output settles one step after its next edge and passes one that settles a step before, and ends a point far past max_capacitance after two reruns with no value written. ``python -m keffaudit settling`` judges the rule against waits 10 ns longer on the corners of every arc state (README, Settling and time step).
   * - T2
     - A separately written deck (the whole ``tt`` section, its own stimulus and measurements, the constrained edge stepped by 1 ps, gear at 2 ps) put the dfrtp_4 removal at related and constrained slew 0.5 ns at 412.44 to 413.44 ps against the written 421.44 ps, and the dlxtp_1 setup of a rising D at 104.72 to 105.72 ps against the written 108.72 ps, each further than the bisection's stop plus the step. Asserting the clear only 0.52 ns before the clock ramp, as the schedule does, moved that deck's removal flip by up to 4 ps, which pointed at waits that end before the cell has settled.
     - medium
     - The waits of the constraint schedule are judged as the delay tables' are: every kit grid point of the CI sample is searched again with each wait 10 ns longer, both runs to an eighth of the stop, and a value may move by no more than the bisection's stop. A second, separately written method sweeps one point of every check kind of the CI sample, and its flip must lie at or below the written value and within the stop and a step of it.
     - ``python -m keffaudit settling --constraints`` (README, Waits of the constraint schedule): 30 ns more moved no removal or pulse width by more than 0.20 of the stop, so the clear's wait stands, while 10 of 48 values of the latch and the dfxtp_1 hold drift with the time a latch stays transparent and stand in ``signoff/pending`` as ``unbuilt:constraints:slow_drift``. ``python -m keffaudit sweep`` and the slow tests of ``tests/test_sweep.py`` sweep the six tables of the CI sample at 0.5 ns with waits of 3 ns or more (README, Constraints), and their flips are recorded there.
   * - W1
     - On the dfrtp_4 pi (C2 0.95 fF, Rpi 1.62 kohm, C1 118.7 fF) the far pin's 50% point moves from 519 to 656 ps as the source resistance goes from 0.69 to 2.63 kohm, and the fall delay table's slope is 2.63 ns/pF between 5.2 and 16.6 fF but 1.00 ns/pF between 53 and 171 fF, so a source fitted at Ceff alone lands anywhere in that range.
     - high
     - The source is fitted at Ceff and at C1 + C2: the delay and slew at Ceff and the slew at C1 + C2 set t0, T and R (design note Driver model, section The fit). The plan's check that the source into a lumped C1 + C2 reproduces the table there within 2% is met for the slew and missed for the delay, up to 18.2% low, because a ramp behind one resistance cannot follow our tables in both; it stands as ``unbuilt:driver:total_fit``, and the two fits that meet it put 155 and 160 of 532 arrivals past 10%.
     - ``tests/test_driver.py`` checks the fit on a made-up table (delay and slew at Ceff, slew at the second load), drives the dfrtp_4 pi of fanout3_s20007 in a separate ngspice deck from the fitted source (within 0.5% of the closed form; swapped C1 and C2 land 34% away), and holds that net's arrivals, both edges and both slews, within 10% of the audit's ground truth. The gate reports ``total_fit_misses`` and ``worst_total_fit_pct``.
   * - W2
     - No ramp through R into C gives a 20 to 80% slew below ln 4 R C. At 16.2 fF the fall table slew is 65.1 ps, so any R above 3.0 kohm has no solution, and a solver that errors there fails on the same nets where OpenSTA falls back.
     - high
     - R and T are solved together, T bracketed from the end of the step-like part to slew over the thresholds' span, R from 0 to the bound slew(Ceff)/(ln 4 Ceff) where T is 0. Where the slews ask for more than the bound, R is set to it, T to 0 and the point is flagged. Every unknown is bracketed and solved by Brent's method within 100 steps, and a point without a solution raises an error naming the arc, net, edge, input slew and pi model.
     - ``tests/test_driver.py``: a table whose slew over load grows gives R at the bound, T of 0 and the flag; a slew that does not grow raises with the point named; the two committed nets on which OpenSTA's solver fails (``tests/cases/nets/fanout3_s20007`` with dfrtp_4, ``fanout3_s20003`` with dlclkp_4) solve at both fixed slews and both edges, and one step fewer than the most any unknown needed raises, naming the arc, net, edge and pi. No point of the fixed list is flagged.
   * - W3
     - For a committed case the ngspice decks are built from the SPEF as read, so a wrong SPEF writer moves the ground truth and the SDF together, and a fault that divides rather than multiplies barely moves a short net.
     - medium
     - The fault ``spef_resistance`` writes every SPEF resistance 1000 times too large and is caught by the one-path row ``paths_one`` on the fixed list's dfrtp_4 into fanout3_s20007, whose ground truth comes from the audit's decks, built from the generator's graph. The row ``paths_one_shielding`` holds Rpi C1 of that net above 20% of each arrival. The row ``paths_spef_pi`` holds OpenSTA's ``find_pi_elmore`` and ``find_elmore`` on every written SPEF of the fixed list to the generator graph's own within 1e-6, each edge.
     - The fault entry ``spef_resistance`` of ``signoff run signoff/keffaudit.toml``: in the clean-clone CI of commit a635ff8 recorded in the README (section Driver model and the timed-path gate) its patched copy put that path at a worst ratio of 2721.2, where the clean run gives 0.3571 and a least Rpi C1 share of 0.2962, and ``paths_spef_pi`` was 8.88e-8. ``tests/test_gate.py`` fails a garbled OpenSTA line of the SPEF check.
   * - W4
     - OpenSTA runs its own calculator on annotated arcs and keeps its slew, and fills a missing SDF entry with its own value without a warning. With the SPEF read, DMP fails again on the two nets; without it, the slews come from pin capacitance alone.
     - medium
     - The gate run reads no SPEF and uses lumped_cap, sets our driver and load-pin slews with ``set_assigned_transition``, and fails unless ``report_annotated_delay -report_unannotated`` (this OpenSTA's name for the plan's list of unannotated arcs) shows the driving arc and every wire of the path annotated. Each arrival must be the SDF's sum and each receiving pin's slew our assigned one, to 1e-6.
     - ``tests/test_sdf.py``: an SDF without its INTERCONNECT fails the annotation check, and one design's read-back arrival and load slew equal the model's. Every point of ``python -m keffaudit gate`` and ``paths`` runs the same checks.
