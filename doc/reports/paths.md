# OpenSTA path errors against the ngspice ground truth

Written by `python -m keffaudit paths --audit build/reports/audit.csv --our-liberty build/lib/keffaudit_plain_tt.lib`. Each cell gives the worst signed path error in percent over the receiving pins, edges, nets and input slews of the fixed list, with the number of points whose calculator failed in parentheses. sdf is OpenSTA timing our SDF (IOPATH and INTERCONNECT from our driver model) with our Liberty.

## kit Liberty

| arc | arnoldi | ccs_ceff | dmp_ceff_elmore | dmp_ceff_two_pole | lumped_cap | prima | unit |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4/CLK_to_Q | +48.74 (0) | +47.32 (0) | +47.32 (0) | +36.23 (0) | +43.17 (0) | +47.32 (0) | +182.55 (0) |
| sky130_fd_sc_hd__dfxtp_1/CLK_to_Q | +56.89 (0) | +49.15 (0) | +49.15 (0) | +35.78 (0) | +47.00 (0) | +49.15 (0) | +230.41 (0) |
| sky130_fd_sc_hd__dlclkp_4/CLK_to_GCLK | +38.31 (0) | +36.99 (2) | +36.99 (1) | -43.14 (1) | +16.80 (0) | +36.99 (2) | +418.05 (0) |
| sky130_fd_sc_hd__dlxtp_1/D_to_Q | +32.25 (0) | +20.82 (0) | +20.82 (0) | -25.91 (0) | +18.01 (0) | +20.82 (0) | +240.10 (0) |
| sky130_fd_sc_hd__dlxtp_1/GATE_to_Q | +48.11 (0) | +43.48 (0) | +43.48 (0) | +29.37 (0) | +41.14 (0) | +43.48 (0) | +234.55 (0) |
| sky130_fd_sc_hd__edfxtp_1/CLK_to_Q | +41.84 (0) | +37.92 (0) | +37.92 (0) | +28.16 (0) | +34.55 (0) | +37.92 (0) | +128.49 (0) |
| sky130_fd_sc_hd__sdfxtp_2/CLK_to_Q [D with SCD=0 SCE=0] | +60.34 (0) | +53.15 (0) | +53.15 (0) | +39.11 (0) | +49.51 (0) | +53.15 (0) | +269.65 (0) |
| all arcs | +60.34 (0) | +53.15 (2) | +53.15 (1) | -43.14 (1) | +49.51 (0) | +53.15 (2) | +418.05 (0) |

## ours Liberty

| arc | arnoldi | ccs_ceff | dmp_ceff_elmore | dmp_ceff_two_pole | lumped_cap | prima | unit | sdf |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4/CLK_to_Q | +14.65 (0) | +24.70 (4) | +24.70 (2) | -40.34 (2) | -14.68 (0) | +24.70 (4) | +182.55 (0) | +3.85 (0) |
| sky130_fd_sc_hd__dfxtp_1/CLK_to_Q | +18.44 (0) | -3.29 (0) | -3.29 (0) | -38.96 (0) | -7.40 (0) | -3.29 (0) | +230.41 (0) | +6.40 (0) |
| sky130_fd_sc_hd__dlclkp_4/CLK_to_GCLK | +22.96 (0) | +24.54 (2) | +24.54 (1) | -56.68 (1) | -25.91 (0) | +24.54 (2) | +418.05 (0) | +8.34 (0) |
| sky130_fd_sc_hd__dlxtp_1/D_to_Q | +18.67 (0) | -3.43 (0) | -3.43 (0) | -39.56 (0) | -7.55 (0) | -3.43 (0) | +240.10 (0) | +6.44 (0) |
| sky130_fd_sc_hd__dlxtp_1/GATE_to_Q | +18.53 (0) | -3.32 (0) | -3.32 (0) | -39.22 (0) | -7.48 (0) | -3.32 (0) | +234.55 (0) | +6.42 (0) |
| sky130_fd_sc_hd__edfxtp_1/CLK_to_Q | +14.48 (0) | -2.51 (0) | -2.51 (0) | -29.61 (0) | -6.24 (0) | -2.51 (0) | +128.49 (0) | +4.51 (0) |
| sky130_fd_sc_hd__sdfxtp_2/CLK_to_Q [D with SCD=0 SCE=0] | +21.87 (0) | -4.18 (0) | -4.18 (0) | -49.83 (0) | -13.19 (0) | -4.18 (0) | +269.65 (0) | +6.90 (0) |
| all arcs | +22.96 (0) | +24.70 (6) | +24.70 (3) | -56.68 (3) | -25.91 (0) | +24.70 (6) | +418.05 (0) | +8.34 (0) |
