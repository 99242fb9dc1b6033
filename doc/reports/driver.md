# Driver model, single-Ceff lookup and OpenSTA against the ngspice ground truth

Written by `python -m keffaudit driver --audit build/reports/audit.csv --seeds 20001 20008 --slew-positions 2 5 --paths build/reports/paths.csv`. Each cell is the worst signed error in percent over the nets, input slews, edges and receiving pins of the run; a driver figure is taken at the driver pin. Model: our Thevenin driver model and its arrival through the tree. Ceff: one table lookup at the single Ceff, with the Elmore wire delay.

| arc | model delay | model slew | model arrival | Ceff delay | Ceff slew | Ceff+Elmore arrival | dmp_ceff_elmore delay | dmp_ceff_elmore slew | dmp_ceff_elmore arrival |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4/CLK_to_Q | -4.81 | +63.99 | +3.85 | -19.53 | -62.11 | -15.74 | +25.94 | -63.65 | +24.70 |
| sky130_fd_sc_hd__dfxtp_1/CLK_to_Q | +2.72 | +24.39 | +6.40 | -32.80 | -44.38 | -23.45 | -4.20 | -51.38 | -3.29 |
| sky130_fd_sc_hd__dlclkp_4/CLK_to_GCLK | -10.13 | +111.09 | +8.34 | -34.45 | -67.83 | -22.55 | +28.29 | -68.77 | +24.54 |
| sky130_fd_sc_hd__dlxtp_1/D_to_Q | +2.53 | +24.33 | +6.44 | -33.65 | -44.40 | -23.88 | -4.38 | -51.40 | -3.43 |
| sky130_fd_sc_hd__dlxtp_1/GATE_to_Q | +2.69 | +24.34 | +6.42 | -33.16 | -44.39 | -23.63 | -4.28 | -51.39 | -3.32 |
| sky130_fd_sc_hd__edfxtp_1/CLK_to_Q | +2.77 | +26.86 | +4.51 | -17.56 | -38.29 | -13.73 | -2.35 | -44.02 | -2.51 |
| sky130_fd_sc_hd__sdfxtp_2/CLK_to_Q [D with SCD=0 SCE=0] | -10.87 | +57.40 | +6.90 | -21.02 | -74.93 | -17.23 | -4.09 | -75.42 | -4.18 |
| all arcs | -10.87 | +111.09 | +8.34 | -34.45 | -74.93 | -23.88 | +28.29 | -75.42 | +24.70 |

Receiving pins: 532. Model arrivals more than 10% from ngspice: 0.
