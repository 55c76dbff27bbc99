# CharLib peer comparison

This report is written by `make peer` (peer/peer.tcl). Its libraries and times come from the run of commit 5e43e71 on 8 cores, and the comparison that wrote it is that of commit 5e43e71. Do not edit it by hand.

CharLib characterises the six cells of `cells/` with the same models, starting grid, thresholds and input ramp as Jetra's characteriser, and each of CharLib's table entries is compared with Jetra's entry at the same input slew and load. A difference is CharLib's value less Jetra's, as a share of the magnitude of Jetra's. Worst is the difference of largest magnitude, and the slew and load columns give its point. The comparison does not gate.

## Differences by table

| cell | arc | output edge | table | points | median % | worst % | worst ps | at slew (ns) | at load (fF) |
|---|---|---|---|---:|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__inv_1 | A to Y | rise | delay | 49 | -0.00 | -0.24 | -0.08 | 0.01 | 3.536 |
| sky130_fd_sc_hd__inv_1 | A to Y | rise | transition | 49 | 0.00 | 1.83 | 0.25 | 0.02305 | 0.5 |
| sky130_fd_sc_hd__inv_1 | A to Y | fall | delay | 49 | -0.01 | -0.55 | -0.08 | 0.01 | 1.33 |
| sky130_fd_sc_hd__inv_1 | A to Y | fall | transition | 49 | 0.01 | 7.88 | 0.51 | 0.01 | 0.5 |
| sky130_fd_sc_hd__inv_2 | A to Y | rise | delay | 49 | -0.00 | 0.22 | 0.03 | 0.01 | 0.5 |
| sky130_fd_sc_hd__inv_2 | A to Y | rise | transition | 49 | 0.00 | 3.84 | 0.40 | 0.02305 | 0.5 |
| sky130_fd_sc_hd__inv_2 | A to Y | fall | delay | 49 | -0.02 | -0.66 | -0.07 | 0.01 | 0.5 |
| sky130_fd_sc_hd__inv_2 | A to Y | fall | transition | 49 | 0.02 | 13.81 | 0.58 | 0.01 | 0.5 |
| sky130_fd_sc_hd__inv_4 | A to Y | rise | delay | 49 | -0.00 | -0.31 | -0.04 | 0.01 | 0.5 |
| sky130_fd_sc_hd__inv_4 | A to Y | rise | transition | 49 | 0.01 | 5.19 | 0.38 | 0.01 | 0.5 |
| sky130_fd_sc_hd__inv_4 | A to Y | fall | delay | 49 | -0.02 | -6.58 | -0.03 | 1.5 | 1.676 |
| sky130_fd_sc_hd__inv_4 | A to Y | fall | transition | 49 | 0.03 | 9.63 | 0.58 | 0.02305 | 0.5 |
| sky130_fd_sc_hd__inv_8 | A to Y | rise | delay | 49 | -0.00 | 0.49 | 0.08 | 0.02305 | 0.5 |
| sky130_fd_sc_hd__inv_8 | A to Y | rise | transition | 49 | 0.02 | 4.42 | 0.30 | 0.01 | 0.5 |
| sky130_fd_sc_hd__inv_8 | A to Y | fall | delay | 49 | -0.03 | -0.61 | -0.08 | 0.01 | 7.076 |
| sky130_fd_sc_hd__inv_8 | A to Y | fall | transition | 49 | 0.07 | 9.91 | 0.64 | 0.02305 | 1.881 |
| sky130_fd_sc_hd__nand2_1 | A to Y | rise | delay | 49 | -0.00 | -0.24 | -0.05 | 0.01 | 0.5 |
| sky130_fd_sc_hd__nand2_1 | A to Y | rise | transition | 49 | 0.00 | 1.34 | 0.23 | 0.02305 | 0.5 |
| sky130_fd_sc_hd__nand2_1 | A to Y | fall | delay | 49 | -0.00 | -0.39 | -0.10 | 0.01 | 1.328 |
| sky130_fd_sc_hd__nand2_1 | A to Y | fall | transition | 49 | 0.01 | 1.66 | 0.26 | 0.01 | 0.5 |
| sky130_fd_sc_hd__nand2_1 | B to Y | rise | delay | 49 | -0.00 | -0.47 | -0.13 | 0.01 | 0.5 |
| sky130_fd_sc_hd__nand2_1 | B to Y | rise | transition | 49 | 0.00 | 0.89 | 0.25 | 0.05313 | 0.5 |
| sky130_fd_sc_hd__nand2_1 | B to Y | fall | delay | 49 | 0.00 | -0.31 | -0.10 | 0.01 | 1.328 |
| sky130_fd_sc_hd__nand2_1 | B to Y | fall | transition | 49 | 0.00 | 1.64 | 0.26 | 0.02305 | 0.5 |
| sky130_fd_sc_hd__a21oi_1 | A1 to Y | rise | delay | 49 | 0.00 | -0.18 | -0.10 | 0.01 | 0.5 |
| sky130_fd_sc_hd__a21oi_1 | A1 to Y | rise | transition | 49 | 0.00 | 0.21 | 0.08 | 0.05313 | 0.5 |
| sky130_fd_sc_hd__a21oi_1 | A1 to Y | fall | delay | 49 | -0.01 | -0.64 | -0.19 | 0.01 | 0.5 |
| sky130_fd_sc_hd__a21oi_1 | A1 to Y | fall | transition | 49 | 0.01 | 0.81 | 0.23 | 0.05313 | 0.5 |
| sky130_fd_sc_hd__a21oi_1 | A2 to Y | rise | delay | 49 | -0.00 | -0.20 | -0.15 | 0.01 | 0.5 |
| sky130_fd_sc_hd__a21oi_1 | A2 to Y | rise | transition | 49 | 0.00 | 0.18 | 0.10 | 0.1225 | 0.5 |
| sky130_fd_sc_hd__a21oi_1 | A2 to Y | fall | delay | 49 | -0.00 | -0.43 | -0.15 | 0.01 | 0.5 |
| sky130_fd_sc_hd__a21oi_1 | A2 to Y | fall | transition | 49 | 0.01 | 0.86 | 0.23 | 0.05313 | 0.5 |
| sky130_fd_sc_hd__a21oi_1 | B1 to Y | rise | delay | 49 | 0.00 | -0.15 | -0.08 | 0.01 | 0.5 |
| sky130_fd_sc_hd__a21oi_1 | B1 to Y | rise | transition | 49 | 0.00 | 0.22 | 0.12 | 0.05313 | 0.5 |
| sky130_fd_sc_hd__a21oi_1 | B1 to Y | fall | delay | 49 | 0.00 | -3.49 | -0.78 | 1.5 | 0.5 |
| sky130_fd_sc_hd__a21oi_1 | B1 to Y | fall | transition | 49 | 0.02 | 2.93 | 0.39 | 0.02305 | 0.5 |

## CPU time

Each characteriser's CPU time is that of its process and every child, for the whole characterisation of the six cells. Jetra's run starts from an empty cache. A simulation is one transient or, for CharLib's input capacitance, one AC analysis.

| characteriser | simulations | CPU (s) | CPU a simulation (s) | wall (s) |
|---|---:|---:|---:|---:|
| Jetra | 32634 | 1713 | 0.05249 | 557 |
| CharLib | 1087 | 6962 | 6.405 | 3654 |

## Differences over 5.0%

- sky130_fd_sc_hd__inv_1, A to Y, fall transition, worst 7.88%. The output edge lasts under two of CharLib's steps, and its deck gives 7.03 ps at its step but 6.52 ps at 0.1 ps, where Jetra's table holds 6.52 ps.
- sky130_fd_sc_hd__inv_2, A to Y, fall transition, worst 13.81%. The output edge lasts about one of CharLib's steps, and its deck gives 4.76 ps at its step but 4.18 ps at 0.1 ps, where Jetra's table holds 4.18 ps.
- sky130_fd_sc_hd__inv_4, A to Y, rise transition, worst 5.19%. The output edge lasts under two of CharLib's steps, and its deck gives 7.62 ps at its step but 7.24 ps at 0.1 ps, where Jetra's table holds 7.24 ps.
- sky130_fd_sc_hd__inv_4, A to Y, fall delay, worst -6.58%. Jetra's delay at this point is -0.46 ps, so the difference of 0.03 ps, which CharLib's deck keeps at 0.1 ps (-0.485 ps), is large as a share but lies inside the 0.5 ps floor of Jetra's table bound, and its source is not explained yet.
- sky130_fd_sc_hd__inv_4, A to Y, fall transition, worst 9.63%. The output edge lasts under two of CharLib's steps, and its deck gives 6.61 ps at its step but 6.03 ps at 0.1 ps, where Jetra's table holds 6.03 ps.
- sky130_fd_sc_hd__inv_8, A to Y, fall transition, worst 9.91%. The output edge lasts under two of CharLib's steps, and its deck gives 7.13 ps at its step but 6.49 ps at 0.1 ps, where Jetra's table holds 6.49 ps.
