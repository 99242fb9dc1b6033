# Driver model, single-Ceff lookup and OpenSTA against the ngspice ground truth

Written by `python -m keffaudit driver --audit build/reports/audit_draw.csv --seeds 30001 30008 --slew-positions 1 4`. Each cell is the worst signed error in percent over the nets, input slews, edges and receiving pins of the run; a driver figure is taken at the driver pin. Model: our Thevenin driver model and its arrival through the tree. Ceff: one table lookup at the single Ceff, with the Elmore wire delay.

| arc | model delay | model slew | model arrival | Ceff delay | Ceff slew | Ceff+Elmore arrival |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4/CLK_to_Q | -3.03 | +44.44 | +3.37 | -12.83 | -52.94 | -11.44 |
| sky130_fd_sc_hd__dfxtp_1/CLK_to_Q | +2.51 | +25.22 | +5.06 | -23.78 | -45.19 | -17.59 |
| sky130_fd_sc_hd__dlclkp_4/CLK_to_GCLK | -6.97 | +81.23 | +5.78 | -20.14 | -62.06 | -16.08 |
| sky130_fd_sc_hd__dlxtp_1/D_to_Q | +2.27 | +25.13 | +5.16 | -24.80 | -45.25 | -18.12 |
| sky130_fd_sc_hd__dlxtp_1/GATE_to_Q | +2.44 | +25.16 | +5.09 | -24.08 | -45.23 | -17.75 |
| sky130_fd_sc_hd__edfxtp_1/CLK_to_Q | -3.90 | +25.05 | +2.90 | -11.38 | -32.34 | -8.84 |
| sky130_fd_sc_hd__sdfxtp_2/CLK_to_Q [D with SCD=0 SCE=0] | -3.95 | +56.23 | +5.01 | -24.02 | -65.97 | -18.31 |
| all arcs | -6.97 | +81.23 | +5.78 | -24.80 | -65.97 | -18.31 |

Receiving pins: 532. Model arrivals more than 10% from ngspice: 0.
