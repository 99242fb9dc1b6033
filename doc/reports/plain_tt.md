# Plain view, typical corner

Made by `make sample`, which runs `python -m keffaudit characterise` and `signoff run signoff/keffaudit.toml` (signoff 1.6c), verdict PASS. Written by `python -m keffaudit report` from signoff's report.json.

## Kit median

| figure | value | bound |
|---|---|---|
| kit_median_error_tt_constraints_pct | 35.1% | none, signoff does not judge constraints against the kit |
| kit_median_error_tt_plain_pct | 19.4% | 25% (the specification's, plain view) |

signoff: tt/plain pass: 19.44 % (at most 25), the median of 1544 entries; sky130_fd_sc_hd__dfxtp_1 is furthest, at 24.7%

Per cell, as the median of |own/kit - 1| over the entries of signoff's reference.tt.csv, which gives the library median of 19.44% over 1544 entries again.

| cell | entries | median |
|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 340 | 19.6% |
| sky130_fd_sc_hd__dfxtp_1 | 196 | 24.7% |
| sky130_fd_sc_hd__dlclkp_4 | 224 | 14.4% |
| sky130_fd_sc_hd__dlxtp_1 | 392 | 19.4% |
| sky130_fd_sc_hd__edfxtp_1 | 196 | 23.1% |
| sky130_fd_sc_hd__sdfxtp_2 | 196 | 22.6% |

## Our tables against ngspice

Worst error of signoff's re-simulation over its grid, between-point and bend items (bound 5% or 2 ps, whichever is larger). Where signoff gives a range of ngspice values for its side states, the error is taken to the nearest one.

| cell | arc | kind | worst error | in ps | where | status |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | CLK-Q | delay | -0.82% | -6.16 | fall between | pass |
| sky130_fd_sc_hd__dfrtp_4 | CLK-Q | slew | +0.62% | +2.54 | fall between | pass |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B-Q | delay | +0.79% | +2.54 | fall between | pass |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B-Q | slew | -1.39% | -1.16 | fall between | pass |
| sky130_fd_sc_hd__dfxtp_1 | CLK-Q | delay | -1.07% | -2.17 | fall between | pass |
| sky130_fd_sc_hd__dfxtp_1 | CLK-Q | slew | +0.46% | +0.05 | fall grid | pass |
| sky130_fd_sc_hd__dlclkp_4 | CLK-GCLK | delay | -1.58% | -4.53 | rise between | pass |
| sky130_fd_sc_hd__dlclkp_4 | CLK-GCLK | slew | -1.53% | -1.03 | rise between | pass |
| sky130_fd_sc_hd__dlxtp_1 | D-Q | delay | -1.80% | -5.12 | fall between | pass |
| sky130_fd_sc_hd__dlxtp_1 | D-Q | slew | -0.56% | -0.07 | fall between | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE-Q | delay | -0.55% | -1.53 | rise between | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE-Q | slew | -0.32% | -0.15 | fall grid | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK-Q | delay | -1.70% | -5.90 | fall between | pass |
| sky130_fd_sc_hd__edfxtp_1 | CLK-Q | slew | -1.30% | -0.66 | fall between | pass |
| sky130_fd_sc_hd__sdfxtp_2 | CLK-Q | delay | -2.11% | -6.17 | fall between | pass |
| sky130_fd_sc_hd__sdfxtp_2 | CLK-Q | slew | -0.73% | -0.22 | fall between | pass |

## Grid refinement

Midpoints kept where linear interpolation missed by more than 2.5% or 1 ps, and the worst miss of the written table at the simulated points it leaves out, relative to the value or 40 ps, whichever is larger (5% is the arc bound).

| arc | added slews (ns) | added loads (pF) | worst left-out miss |
|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1/CLK_to_Q | none | none | 2.21% |
| sky130_fd_sc_hd__dfrtp_4/CLK_to_Q | none | none | 1.89% |
| sky130_fd_sc_hd__dfrtp_4/RESET_B_to_Q | 0.466527 | 0.0108828, 0.112419 | 2.64% |
| sky130_fd_sc_hd__sdfxtp_2/CLK_to_Q | none | none | 2.13% |
| sky130_fd_sc_hd__edfxtp_1/CLK_to_Q | none | none | 2.27% |
| sky130_fd_sc_hd__dlxtp_1/D_to_Q | none | none | 1.41% |
| sky130_fd_sc_hd__dlxtp_1/GATE_to_Q | none | none | 2.20% |
| sky130_fd_sc_hd__dlclkp_4/CLK_to_GCLK | 1.07537 | none | 2.46% |

## Constraint grids

Refined by levels from the kit's grid, at most 6: a midpoint is kept where interpolation misses it by more than 2.5% or 1 ps plus the bracket widths of the three points. A miss past 2.5% or 1 ps but within the widths is decided by searching its three points again to narrower brackets (in parentheses). The last level's worst miss is given over its allowance; a table whose last level still kept a point is not written.

| table | grid | added related (ns) | added constrained (ns) | points by level | last level's worst | written |
|---|---|---|---|---|---|---|
| dfxtp_1/D/setup_rising/fall_constraint | 10 x 6 | 0.07125, 0.1325, 0.255, 0.3775, 0.75, 1, 1.25 | 0.1325, 0.255, 1 | 16 (15), 56 (35), 82 (15), 12 (3) | 0.72 (1.72 ps) | yes |
| dfxtp_1/D/hold_rising/fall_constraint | 11 x 6 | 0.040625, 0.07125, 0.1325, 0.255, 0.3775, 0.75, 1, 1.25 | 0.1325, 0.255, 1 | 16 (18), 56 (34), 82 (28), 12 (8), 12 | 0.32 (0.50 ps) | yes |
| dfrtp_4/RESET_B/removal_rising/rise_constraint | 5 x 3 | 0.1325, 0.255 | none | 16 (6), 6 (3), 6 | 0.35 (2.50 ps) | yes |
| dfrtp_4/RESET_B/min_pulse_width/fall_constraint | 4 | 1 | none | 2 (3), 2 | 0.53 (15.83 ps) | yes |
| dlxtp_1/D/setup_falling/rise_constraint | 7 x 9 | 0.07125, 0.1325, 0.255, 1 | 0.07125, 0.1325, 0.255, 0.3775, 0.75, 1 | 16 (21), 56 (6), 64 (46), 36 (3) | 0.60 (0.88 ps) | yes |
| dlxtp_1/D/hold_falling/rise_constraint | 7 x 10 | 0.07125, 0.1325, 0.255, 1 | 0.040625, 0.07125, 0.1325, 0.255, 0.3775, 0.75, 1 | 16 (18), 56 (30), 64 (28), 36 (8), 14 | 0.25 (1.00 ps) | yes |

## Stage times

Wall time with 8 ngspice workers; a cached deck takes no time.

| stage | wall s |
|---|---|
| kit reading | 1.0 |
| delay and slew tables | 168.1 |
| pin capacitance | 8.2 |
| constraints | 373.6 |
