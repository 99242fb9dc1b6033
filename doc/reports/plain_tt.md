# Plain view, typical corner

Made by `make sample`, which runs `python -m keffaudit characterise` and `signoff run signoff/keffaudit.toml` (signoff 1.6c), verdict OPEN. Written by `python -m keffaudit report` from signoff's report.json.

## Kit median

| figure | value | bound |
|---|---|---|
| kit_median_error_tt_plain_pct | 21.5% | 25% (the specification's, plain view) |

signoff: tt/plain pass: 21.498 % (at most 25), the median of 588 entries; sky130_fd_sc_hd__dfxtp_1 is furthest, at 24.7%

## Our tables against ngspice

Worst error of signoff's re-simulation over its grid, between-point and bend items (bound 5% or 2 ps, whichever is larger).

| cell | arc | kind | worst error | in ps | where | status |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | CLK-Q | delay | -1.06% | -2.16 | fall between | pass |
| sky130_fd_sc_hd__dfxtp_1 | CLK-Q | slew | +0.60% | +0.06 | fall grid | pass |
| sky130_fd_sc_hd__dlxtp_1 | D-Q | delay | -1.74% | -4.96 | fall between | pass |
| sky130_fd_sc_hd__dlxtp_1 | D-Q | slew | -0.55% | -0.07 | fall between | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE-Q | delay | -0.59% | -1.63 | rise between | pass |
| sky130_fd_sc_hd__dlxtp_1 | GATE-Q | slew | -0.32% | -0.14 | fall grid | pass |

## Grid refinement

Midpoints kept where linear interpolation missed by more than 2.5% or 1 ps, and the worst miss of the written table at the simulated points it leaves out, relative to the value or 40 ps, whichever is larger (5% is the arc bound).

| arc | added slews (ns) | added loads (pF) | worst left-out miss |
|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1/CLK_to_Q | none | none | 2.21% |
| sky130_fd_sc_hd__dlxtp_1/D_to_Q | none | none | 1.40% |
| sky130_fd_sc_hd__dlxtp_1/GATE_to_Q | none | none | 2.21% |

## Stage times

Wall time with 8 ngspice workers; a cached deck takes no time.

| stage | wall s |
|---|---|
| kit reading | 0.2 |
| delay and slew tables | 69.2 |
| pin capacitance | 8.3 |
