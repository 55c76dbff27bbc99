# Driver-model playback

This report is written by `study/playback.tcl`. It plays back 171 cases of `tests/cases` and the fit set of `tests/cases/fit` on the working tree of aa1459a.

Each case's driving cell is fitted from the Liberty and its side table as an exponential source behind Rd, at each output edge, with each rule for Rd and each pin model. The source drives the case's tree and receiver capacitors in ngspice, and each node's delay from the input's threshold crossing is compared with the transistor run's slowest side state. An error is in percent of the larger of the transistor delay's magnitude and 40 ps. The class figure of a set of sinks is its worst error magnitude, and the driver pin's worst signed error is given beside it.

## Choice

The fit set chooses the rule and pin model under which the most of its sinks meet the class bound, 5% of the larger of the transistor delay and 40 ps. Of equal shares the smaller worst figure decides. The fit set chooses the rule `tail` with the `two_segment` model.

| set | rule | model | sinks | within the bound | worst sink |
|---|---|---|---|---|---|
| fit set | slew | pi | 1376 | 83.07% | 20.56 |
| fit set | slew | two_segment | 1376 | 83.72% | 18.08 |
| fit set | tail | pi | 1376 | 93.68% | 30.10 |
| fit set | tail | two_segment | 1376 | 96.80% | 28.88 |
| committed | slew | pi | 3642 | 97.20% | 10.49 |
| committed | slew | two_segment | 3642 | 97.20% | 10.32 |
| committed | tail | pi | 3642 | 99.81% | 8.15 |
| committed | tail | two_segment | 3642 | 99.92% | 6.47 |

## Runs

| set | cases | fits | tr clipped to zero | fits with a table query outside its indexes | effective capacitance at a grid load |
|---|---|---|---|---|---|
| fit set | 92 | 736 | 0 | 36 | 0 |
| committed | 171 | 1368 | 0 | 37 | 0 |

## Class figures

| set | driver | workload | cases | slew pi, sinks | slew pi, pin | slew two_segment, sinks | slew two_segment, pin | tail pi, sinks | tail pi, pin | tail two_segment, sinks | tail two_segment, pin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fit set | a21oi_1 | met1 | 6 | 0.90 | +0.83 | 0.90 | +0.83 | 0.93 | +0.89 | 0.93 | +0.89 |
| fit set | a21oi_1 | thesis018 | 4 | 0.50 | -0.50 | 0.50 | -0.50 | 0.50 | -0.50 | 0.50 | -0.50 |
| fit set | inv_1 | met1 | 6 | 1.53 | +1.14 | 1.53 | +1.14 | 1.29 | +1.13 | 1.29 | +1.13 |
| fit set | inv_1 | thesis018 | 4 | 0.22 | -0.22 | 0.22 | -0.22 | 0.22 | -0.22 | 0.22 | -0.22 |
| fit set | inv_2 | met1 | 6 | 3.82 | +1.76 | 3.84 | +1.76 | 1.64 | +1.57 | 1.64 | +1.57 |
| fit set | inv_2 | thesis018 | 4 | 0.19 | -0.19 | 0.19 | -0.19 | 0.19 | -0.19 | 0.19 | -0.19 |
| fit set | inv_4 | met1 | 22 | 19.98 | +14.28 | 18.05 | -9.85 | 30.10 | +30.10 | 14.86 | -14.86 |
| fit set | inv_4 | thesis018 | 4 | 0.35 | +0.33 | 0.35 | +0.33 | 0.39 | +0.38 | 0.39 | +0.38 |
| fit set | inv_8 | met1 | 22 | 20.56 | -13.56 | 18.08 | -19.17 | 16.10 | +16.89 | 28.88 | -30.53 |
| fit set | inv_8 | thesis018 | 4 | 0.38 | +0.35 | 0.38 | +0.35 | 0.38 | +0.37 | 0.38 | +0.37 |
| fit set | nand2_1 | met1 | 6 | 1.65 | +1.38 | 1.65 | +1.38 | 1.46 | +1.37 | 1.46 | +1.37 |
| fit set | nand2_1 | thesis018 | 4 | 0.48 | -0.48 | 0.48 | -0.48 | 0.48 | -0.48 | 0.48 | -0.48 |
| committed | a21oi_1 | met1 | 12 | 0.62 | -0.62 | 0.62 | -0.62 | 0.63 | -0.62 | 0.63 | -0.62 |
| committed | a21oi_1 | thesis018 | 10 | 0.56 | -0.56 | 0.56 | -0.56 | 0.56 | -0.56 | 0.56 | -0.56 |
| committed | inv_1 | met1 | 15 | 0.92 | +0.73 | 0.92 | +0.73 | 0.92 | +0.83 | 0.92 | +0.83 |
| committed | inv_1 | thesis018 | 9 | 0.64 | -0.64 | 0.64 | -0.64 | 0.64 | -0.64 | 0.64 | -0.64 |
| committed | inv_2 | met1 | 20 | 2.64 | +1.27 | 2.64 | +1.27 | 1.53 | +1.20 | 1.54 | +1.20 |
| committed | inv_2 | thesis018 | 12 | 0.60 | -0.60 | 0.60 | -0.60 | 0.60 | -0.60 | 0.60 | -0.60 |
| committed | inv_4 | met1 | 14 | 3.35 | +1.67 | 3.39 | +1.67 | 1.74 | +1.53 | 1.79 | +1.53 |
| committed | inv_4 | thesis018 | 11 | 0.47 | +0.45 | 0.47 | +0.45 | 0.47 | +0.46 | 0.47 | +0.46 |
| committed | inv_8 | met1 | 21 | 10.49 | -6.93 | 10.32 | -4.44 | 8.15 | -12.32 | 6.47 | -9.63 |
| committed | inv_8 | thesis018 | 17 | 2.27 | +0.78 | 2.42 | +0.78 | 1.37 | +1.06 | 1.53 | +1.08 |
| committed | nand2_1 | met1 | 17 | 1.65 | +1.31 | 1.65 | +1.31 | 1.44 | +1.33 | 1.44 | +1.33 |
| committed | nand2_1 | thesis018 | 13 | 0.20 | -0.20 | 0.20 | -0.20 | 0.20 | -0.20 | 0.20 | -0.20 |

## Worst sink of each driver

| set | driver | rule | model | error | case | edge | node | path R / Rd |
|---|---|---|---|---|---|---|---|---|
| fit set | a21oi_1 | slew | pi | +0.90 | met1/s03_2406644_shielded_slow | fall | sink2_A | 0.22 |
| fit set | a21oi_1 | slew | two_segment | +0.90 | met1/s03_2406644_shielded_slow | fall | sink2_A | 0.22 |
| fit set | a21oi_1 | tail | pi | +0.93 | met1/s03_2406644_shielded_slow | fall | sink2_A | 0.29 |
| fit set | a21oi_1 | tail | two_segment | +0.93 | met1/s03_2406644_shielded_slow | fall | sink2_A | 0.29 |
| fit set | inv_1 | slew | pi | +1.53 | met1/s03_2029601_shielded_fast | fall | sink1_A | 0.13 |
| fit set | inv_1 | slew | two_segment | +1.53 | met1/s03_2029601_shielded_fast | fall | sink1_A | 0.13 |
| fit set | inv_1 | tail | pi | +1.29 | met1/s03_2029601_shielded_fast | fall | sink1_A | 0.18 |
| fit set | inv_1 | tail | two_segment | +1.29 | met1/s03_2029601_shielded_fast | fall | sink1_A | 0.18 |
| fit set | inv_2 | slew | pi | +3.82 | met1/s03_2103531_shielded_fast | fall | sink2_A | 0.73 |
| fit set | inv_2 | slew | two_segment | +3.84 | met1/s03_2103531_shielded_fast | fall | sink2_A | 0.73 |
| fit set | inv_2 | tail | pi | +1.64 | met1/s03_2103531_shielded_fast | rise | sink2_A | 0.47 |
| fit set | inv_2 | tail | two_segment | +1.64 | met1/s03_2103531_shielded_fast | rise | sink2_A | 0.47 |
| fit set | inv_4 | slew | pi | +19.98 | met1/s08_2517539_shielded_fast_x10 | fall | sink1_A | 2.80 |
| fit set | inv_4 | slew | two_segment | +18.05 | met1/s08_2517539_shielded_fast_x10 | fall | sink1_A | 2.80 |
| fit set | inv_4 | tail | pi | +30.10 | met1/s08_2532325_shielded_fast_x13 | fall | sink3_A | 0.00 |
| fit set | inv_4 | tail | two_segment | -14.86 | met1/s08_2547111_shielded_fast_x15 | fall | sink4_A | 0.00 |
| fit set | inv_8 | slew | pi | +20.56 | met1/s08_2665399_shielded_fast_x15 | fall | sink1_A1 | 3.24 |
| fit set | inv_8 | slew | two_segment | -18.08 | met1/s08_2665399_shielded_fast_x15 | fall | sink3_B | 0.58 |
| fit set | inv_8 | tail | pi | +16.10 | met1/s08_2665399_shielded_fast_x15 | fall | sink3_B | 0.82 |
| fit set | inv_8 | tail | two_segment | -28.88 | met1/s08_2665399_shielded_fast_x15 | fall | sink3_B | 0.82 |
| fit set | nand2_1 | slew | pi | +1.65 | met1/s03_2325321_shielded_fast | fall | sink2_B1 | 0.30 |
| fit set | nand2_1 | slew | two_segment | +1.65 | met1/s03_2325321_shielded_fast | fall | sink2_B1 | 0.30 |
| fit set | nand2_1 | tail | pi | +1.46 | met1/s03_2325321_shielded_fast | fall | sink1_B | 0.10 |
| fit set | nand2_1 | tail | two_segment | +1.46 | met1/s03_2325321_shielded_fast | fall | sink1_B | 0.10 |
| committed | a21oi_1 | slew | pi | -0.62 | met1/s03_1335545_light_slow | fall | sink2_B1 | 0.00 |
| committed | a21oi_1 | slew | two_segment | -0.62 | met1/s03_1335545_light_slow | fall | sink2_B1 | 0.00 |
| committed | a21oi_1 | tail | pi | +0.63 | met1/s03_1367221_shielded_fast | fall | sink3_A | 0.20 |
| committed | a21oi_1 | tail | two_segment | +0.63 | met1/s03_1367221_shielded_fast | fall | sink3_A | 0.20 |
| committed | inv_1 | slew | pi | +0.92 | met1/s03_1137570_shielded_slow | fall | sink2_B1 | 0.29 |
| committed | inv_1 | slew | two_segment | +0.92 | met1/s03_1137570_shielded_slow | fall | sink2_B1 | 0.29 |
| committed | inv_1 | tail | pi | +0.92 | met1/s03_1137570_shielded_slow | fall | sink2_B1 | 0.41 |
| committed | inv_1 | tail | two_segment | +0.92 | met1/s03_1137570_shielded_slow | fall | sink2_B1 | 0.41 |
| committed | inv_2 | slew | pi | +2.64 | met1/s06_575140 | fall | sink3_A | 0.45 |
| committed | inv_2 | slew | two_segment | +2.64 | met1/s06_575140 | fall | sink3_A | 0.45 |
| committed | inv_2 | tail | pi | +1.53 | met1/s06_575140 | fall | sink3_A | 0.64 |
| committed | inv_2 | tail | two_segment | +1.54 | met1/s06_575140 | fall | sink3_A | 0.64 |
| committed | inv_4 | slew | pi | +3.35 | met1/s16_796872 | fall | sink2_A1 | 0.68 |
| committed | inv_4 | slew | two_segment | +3.39 | met1/s16_796872 | fall | sink2_A1 | 0.68 |
| committed | inv_4 | tail | pi | +1.74 | met1/s16_796872 | fall | sink3_A | 1.33 |
| committed | inv_4 | tail | two_segment | +1.79 | met1/s16_796872 | fall | sink3_A | 1.33 |
| committed | inv_8 | slew | pi | +10.49 | met1/s05_1280112_shielded_slow | fall | sink2_A | 8.26 |
| committed | inv_8 | slew | two_segment | +10.32 | met1/s15_773115 | fall | sink1_A2 | 1.99 |
| committed | inv_8 | tail | pi | -8.15 | met1/s17_836467 | fall | sink15_A1 | 1.13 |
| committed | inv_8 | tail | two_segment | -6.47 | met1/s17_836467 | fall | sink15_A1 | 1.13 |
| committed | nand2_1 | slew | pi | +1.65 | met1/s03_1319707_shielded_fast | fall | sink3_A2 | 0.30 |
| committed | nand2_1 | slew | two_segment | +1.65 | met1/s03_1319707_shielded_fast | fall | sink3_A2 | 0.30 |
| committed | nand2_1 | tail | pi | +1.44 | met1/s03_1319707_shielded_fast | fall | sink3_A2 | 0.41 |
| committed | nand2_1 | tail | two_segment | +1.44 | met1/s03_1319707_shielded_fast | fall | sink3_A2 | 0.41 |

## Shielding, pi model

Every set's nets together, banded by the largest path resistance from the driver pin to a sink over the net's Rd at that edge and rule.

| driver | largest path R / Rd | nets | slew, worst sink | slew, net | tail, worst sink | tail, net |
|---|---|---|---|---|---|---|
| a21oi_1 | 0 to 0.1 | 60 | -0.62 | met1/s03_1335545_light_slow fall | -0.62 | met1/s03_1335545_light_slow fall |
| a21oi_1 | 0.1 to 0.3 | 3 | +0.86 | met1/s03_2399251_shielded_fast fall | +0.91 | met1/s03_2399251_shielded_fast fall |
| a21oi_1 | 0.3 to 1 | 2 | +0.90 | met1/s03_2406644_shielded_slow fall | +0.93 | met1/s03_2406644_shielded_slow fall |
| inv_1 | 0 to 0.1 | 59 | -0.64 | thesis018/s05_195028 fall | -0.64 | thesis018/s05_195028 fall |
| inv_1 | 0.1 to 0.3 | 10 | +1.53 | met1/s03_2029601_shielded_fast fall | +0.81 | met1/s03_2029601_shielded_fast rise |
| inv_1 | 0.3 to 1 | 4 | +0.81 | met1/s03_2036994_shielded_slow fall | +1.29 | met1/s03_2029601_shielded_fast fall |
| inv_2 | 0 to 0.1 | 53 | -0.60 | thesis018/s23_464274 fall | -0.60 | thesis018/s23_464274 fall |
| inv_2 | 0.1 to 0.3 | 20 | +0.68 | met1/s07_590978 rise | +0.60 | met1/s03_1177165_shielded_fast rise |
| inv_2 | 0.3 to 1 | 15 | +2.64 | met1/s06_575140 fall | +1.64 | met1/s03_2103531_shielded_fast rise |
| inv_2 | 1 to 3 | 3 | +3.82 | met1/s03_2103531_shielded_fast fall | +1.53 | met1/s06_575140 fall |
| inv_4 | 0 to 0.1 | 38 | -0.49 | met1/s04_1193003_light_slow rise | -0.49 | met1/s04_1193003_light_slow rise |
| inv_4 | 0.1 to 0.3 | 18 | +0.84 | met1/s04_2177461_shielded_fast rise | +0.47 | thesis018/s12_305894 fall |
| inv_4 | 0.3 to 1 | 19 | +3.15 | met1/s08_2451002_shielded_slow_x1 rise | +1.76 | met1/s08_2443609_shielded_fast_x1 rise |
| inv_4 | 1 to 3 | 19 | +7.94 | met1/s08_2473181_shielded_fast_x3 fall | +3.87 | met1/s08_2480574_shielded_slow_x3 rise |
| inv_4 | 3 to 6 | 15 | +16.20 | met1/s08_2487967_shielded_fast_x5 fall | +8.62 | met1/s08_2547111_shielded_fast_x15 rise |
| inv_4 | 6 to 10 | 9 | +19.98 | met1/s08_2517539_shielded_fast_x10 fall | +7.03 | met1/s08_2495360_shielded_slow_x5 fall |
| inv_4 | 10 to 13 | 6 | +10.98 | met1/s08_2539718_shielded_slow_x13 fall | +30.10 | met1/s08_2532325_shielded_fast_x13 fall |
| inv_4 | 13 to 16 | 4 | - | - | +8.85 | met1/s08_2517539_shielded_fast_x10 fall |
| inv_8 | 0 to 0.1 | 21 | -0.27 | met1/s05_551383 fall | -0.21 | thesis018/s03_131676 rise |
| inv_8 | 0.1 to 0.3 | 31 | +0.88 | thesis018/s20_408841 fall | +0.73 | met1/s08_606816 rise |
| inv_8 | 0.3 to 1 | 32 | +3.11 | met1/s20_891900 rise | +1.28 | thesis018/s03_147514 rise |
| inv_8 | 1 to 3 | 27 | +6.13 | met1/s08_2606255_shielded_fast_x5 rise | +3.73 | met1/s19_868143 rise |
| inv_8 | 3 to 6 | 21 | +12.01 | met1/s08_2606255_shielded_fast_x5 fall | -8.15 | met1/s17_836467 fall |
| inv_8 | 6 to 10 | 19 | +17.11 | met1/s08_2613648_shielded_slow_x5 fall | +12.82 | met1/s08_2665399_shielded_fast_x15 rise |
| inv_8 | 10 to 13 | 6 | +12.20 | met1/s08_2650613_shielded_fast_x13 fall | +9.64 | met1/s08_2613648_shielded_slow_x5 fall |
| inv_8 | 13 to 16 | 4 | +20.56 | met1/s08_2665399_shielded_fast_x15 fall | +6.78 | met1/s08_2635827_shielded_fast_x10 fall |
| inv_8 | 16 to 1e9 | 7 | +13.40 | met1/s08_2672792_shielded_slow_x15 fall | +16.10 | met1/s08_2665399_shielded_fast_x15 fall |
| nand2_1 | 0 to 0.1 | 72 | -0.50 | met1/s03_2303142_light_slow fall | -0.50 | met1/s03_2303142_light_slow fall |
| nand2_1 | 0.1 to 0.3 | 8 | +1.65 | met1/s03_1319707_shielded_fast fall | +0.27 | met1/s10_2317928_heavy_slow fall |
| nand2_1 | 0.3 to 1 | 8 | +1.07 | met1/s03_2332714_shielded_slow fall | +1.46 | met1/s03_2325321_shielded_fast fall |

## Shielding, two_segment model

Every set's nets together, banded by the largest path resistance from the driver pin to a sink over the net's Rd at that edge and rule.

| driver | largest path R / Rd | nets | slew, worst sink | slew, net | tail, worst sink | tail, net |
|---|---|---|---|---|---|---|
| a21oi_1 | 0 to 0.1 | 60 | -0.62 | met1/s03_1335545_light_slow fall | -0.62 | met1/s03_1335545_light_slow fall |
| a21oi_1 | 0.1 to 0.3 | 3 | +0.86 | met1/s03_2399251_shielded_fast fall | +0.91 | met1/s03_2399251_shielded_fast fall |
| a21oi_1 | 0.3 to 1 | 2 | +0.90 | met1/s03_2406644_shielded_slow fall | +0.93 | met1/s03_2406644_shielded_slow fall |
| inv_1 | 0 to 0.1 | 59 | -0.64 | thesis018/s05_195028 fall | -0.64 | thesis018/s05_195028 fall |
| inv_1 | 0.1 to 0.3 | 10 | +1.53 | met1/s03_2029601_shielded_fast fall | +0.81 | met1/s03_2029601_shielded_fast rise |
| inv_1 | 0.3 to 1 | 4 | +0.81 | met1/s03_2036994_shielded_slow fall | +1.29 | met1/s03_2029601_shielded_fast fall |
| inv_2 | 0 to 0.1 | 53 | -0.60 | thesis018/s23_464274 fall | -0.60 | thesis018/s23_464274 fall |
| inv_2 | 0.1 to 0.3 | 20 | +0.68 | met1/s07_590978 rise | +0.61 | met1/s03_1177165_shielded_fast rise |
| inv_2 | 0.3 to 1 | 15 | +2.64 | met1/s06_575140 fall | +1.64 | met1/s03_2103531_shielded_fast rise |
| inv_2 | 1 to 3 | 3 | +3.84 | met1/s03_2103531_shielded_fast fall | +1.54 | met1/s06_575140 fall |
| inv_4 | 0 to 0.1 | 38 | -0.49 | met1/s04_1193003_light_slow rise | -0.49 | met1/s04_1193003_light_slow rise |
| inv_4 | 0.1 to 0.3 | 18 | +0.84 | met1/s04_2177461_shielded_fast rise | +0.47 | thesis018/s12_305894 fall |
| inv_4 | 0.3 to 1 | 19 | +3.16 | met1/s08_2451002_shielded_slow_x1 rise | +1.76 | met1/s08_2443609_shielded_fast_x1 rise |
| inv_4 | 1 to 3 | 19 | +8.48 | met1/s08_2473181_shielded_fast_x3 fall | +3.89 | met1/s08_2480574_shielded_slow_x3 rise |
| inv_4 | 3 to 6 | 15 | +16.11 | met1/s08_2487967_shielded_fast_x5 fall | -6.06 | met1/s08_2480574_shielded_slow_x3 fall |
| inv_4 | 6 to 10 | 9 | +18.05 | met1/s08_2517539_shielded_fast_x10 fall | +6.66 | met1/s08_2495360_shielded_slow_x5 fall |
| inv_4 | 10 to 13 | 6 | +10.57 | met1/s08_2539718_shielded_slow_x13 fall | -14.86 | met1/s08_2547111_shielded_fast_x15 fall |
| inv_4 | 13 to 16 | 4 | - | - | +6.68 | met1/s08_2539718_shielded_slow_x13 fall |
| inv_8 | 0 to 0.1 | 21 | -0.27 | met1/s05_551383 fall | -0.21 | thesis018/s03_131676 rise |
| inv_8 | 0.1 to 0.3 | 31 | +0.88 | thesis018/s20_408841 fall | +0.73 | met1/s08_606816 rise |
| inv_8 | 0.3 to 1 | 32 | +3.11 | met1/s20_891900 rise | +1.29 | thesis018/s03_147514 rise |
| inv_8 | 1 to 3 | 27 | +6.17 | met1/s08_2606255_shielded_fast_x5 rise | +3.80 | met1/s19_868143 rise |
| inv_8 | 3 to 6 | 21 | +11.97 | met1/s08_2606255_shielded_fast_x5 fall | -6.47 | met1/s17_836467 fall |
| inv_8 | 6 to 10 | 19 | +15.03 | met1/s08_2613648_shielded_slow_x5 fall | +5.79 | met1/s08_2643220_shielded_slow_x10 rise |
| inv_8 | 10 to 13 | 6 | +11.32 | met1/s08_2650613_shielded_fast_x13 fall | +5.40 | met1/s08_2613648_shielded_slow_x5 fall |
| inv_8 | 13 to 16 | 4 | -18.08 | met1/s08_2665399_shielded_fast_x15 fall | +4.36 | met1/s08_2635827_shielded_fast_x10 fall |
| inv_8 | 16 to 1e9 | 7 | +9.25 | met1/s08_2672792_shielded_slow_x15 fall | -28.88 | met1/s08_2665399_shielded_fast_x15 fall |
| nand2_1 | 0 to 0.1 | 72 | -0.50 | met1/s03_2303142_light_slow fall | -0.50 | met1/s03_2303142_light_slow fall |
| nand2_1 | 0.1 to 0.3 | 8 | +1.65 | met1/s03_1319707_shielded_fast fall | +0.27 | met1/s10_2317928_heavy_slow fall |
| nand2_1 | 0.3 to 1 | 8 | +1.07 | met1/s03_2332714_shielded_slow fall | +1.46 | met1/s03_2325321_shielded_fast fall |

