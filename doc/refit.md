# Fits against the earlier reduction

`study/refit.tcl` and `study/refit.py` write this file. Run them again rather than editing it.

The report fits every node of every committed case and of the fit set with today's reduction, and fits the same response again with the reduction of commit `2ba2ea2`. A fit has changed where its 50% crossing or either of its slews moved by more than 1e-6 of itself. E of both fits, the integral of the squared difference from the response, is evaluated again in 50-digit arithmetic, so that a change of E below the rounding of double precision still has its sign.

The sources are those of the ideal-source study with each pin model, a step at the driver pin, an exponential of 20 ps behind 3 kΩ and a step behind 3 kΩ, each with both pin models, at both edges.

## This run

| item | value |
|---|---|
| today's commit | 2ba2ea2 with uncommitted changes |
| earlier commit | 2ba2ea2 |
| date | 2026-12-21 |

## Results

| figure | count |
|---|---|
| fits compared | 73408 |
| fits within 1e-6 | 73093 |
| fits changed, today's E lower | 276 |
| fits changed, today's E not lower | 1 |
| fits where the earlier reduction fails | 38 |
| nodes compared where both passes ran | 73128 |
| nodes whose delay or slews moved by more than 1e-6 | 1032 |

A node moves where its own fit or a fit between it and the driver pin changed.

## Changed fits where today's E is not lower

| source | node | move | E earlier (s) | E today (s) |
|---|---|---|---|---|
| met1/s16_804791 rise step_two_segment | `net:15` | 2.03e-06 | 1.89144e-22 | 7.64195e-22 |

## Changed fits where today's E is lower

| source | node | move | E earlier (s) | E today (s) |
|---|---|---|---|---|
| met1/s05_1280112_shielded_slow fall ideal_pi | `driver:Y` | 7.46e-02 | 1.16421e-12 | 8.70172e-13 |
| thesis018/s12_313813 rise step_pin | `sink8:A` | 6.80e-02 | 2.92649e-16 | 2.41772e-16 |
| thesis018/s12_313813 fall step_pin | `sink8:A` | 6.78e-02 | 2.91973e-16 | 2.39151e-16 |
| fit/met1/s05_2391858_heavy_slow fall step_pin | `sink5:A` | 6.06e-02 | 3.15618e-15 | 1.56939e-15 |
| fit/met1/s05_2391858_heavy_slow rise step_pin | `sink5:A` | 6.06e-02 | 3.15925e-15 | 1.58929e-15 |
| fit/met1/s08_2672792_shielded_slow_x15 rise ideal_pi | `driver:Y` | 5.44e-02 | 1.35178e-12 | 8.01421e-13 |
| thesis018/s20_393003 rise step_pin | `sink6:A1` | 4.76e-02 | 1.18127e-17 | 6.45704e-18 |
| thesis018/s20_393003 fall step_pin | `sink6:A1` | 4.75e-02 | 1.17694e-17 | 6.31849e-18 |
| met1/s04_1224679_shielded_fast rise step_pin | `sink3:A` | 4.72e-02 | 1.95761e-15 | 1.19882e-15 |
| met1/s04_1224679_shielded_fast fall step_pin | `sink3:A` | 4.71e-02 | 1.95433e-15 | 1.18683e-15 |
| thesis018/s10_1311788_heavy_fast fall step_pin | `net:8` | 4.59e-02 | 1.33043e-16 | 9.68844e-17 |
| thesis018/s10_1311788_heavy_fast rise step_pin | `net:8` | 4.59e-02 | 1.3331e-16 | 9.5735e-17 |
| thesis018/s05_1010866_light_slow rise step_pin | `sink2:A1` | 4.39e-02 | 9.77199e-17 | 8.77512e-17 |
| thesis018/s05_1010866_light_slow fall step_pin | `sink2:A1` | 4.39e-02 | 9.80545e-17 | 8.71221e-17 |
| fit/met1/s08_2561897_shielded_fast_x1 fall step_pin | `sink1:A` | 4.32e-02 | 5.93836e-15 | 3.20882e-15 |
| fit/met1/s08_2561897_shielded_fast_x1 rise step_pin | `sink1:A` | 4.32e-02 | 5.93336e-15 | 3.20759e-15 |
| fit/thesis018/s20_2207033_heavy_fast fall step_pin | `sink3:B1` | 4.22e-02 | 4.78223e-16 | 4.44068e-16 |
| fit/thesis018/s20_2207033_heavy_fast rise step_pin | `sink3:B1` | 4.22e-02 | 4.78224e-16 | 4.44061e-16 |
| met1/s23_971090 rise step_pin | `net:17` | 4.21e-02 | 2.43854e-15 | 1.17483e-15 |
| met1/s23_971090 fall step_pin | `net:17` | 4.20e-02 | 2.42307e-15 | 1.17414e-15 |
| met1/s05_1280112_shielded_slow fall ideal_two_segment | `driver:Y` | 4.14e-02 | 3.83929e-13 | 3.67354e-13 |
| thesis018/s07_202947 rise step_pin | `sink4:A` | 4.05e-02 | 1.58652e-18 | 1.28366e-18 |
| met1/s15_773115 fall ideal_pi | `net:3` | 4.01e-02 | 2.59512e-13 | 1.67461e-13 |
| thesis018/s07_202947 fall step_pin | `sink4:A` | 3.98e-02 | 1.55711e-18 | 1.18485e-18 |
| fit/met1/s03_2007422_light_slow fall step_pin | `sink2:A` | 3.57e-02 | 2.72099e-17 | 1.78684e-17 |
| fit/met1/s03_2007422_light_slow rise step_pin | `sink2:A` | 3.57e-02 | 2.72067e-17 | 1.78603e-17 |
| met1/s13_741439 fall step_pin | `net:7` | 3.57e-02 | 1.96584e-13 | 1.38537e-13 |
| met1/s13_741439 rise step_pin | `net:7` | 3.57e-02 | 1.96539e-13 | 1.38599e-13 |
| fit/met1/s08_2672792_shielded_slow_x15 rise ideal_two_segment | `driver:Y` | 3.57e-02 | 5.6772e-13 | 3.18195e-13 |
| thesis018/s20_424679 fall step_pin | `sink9:A` | 3.46e-02 | 2.90213e-15 | 1.64234e-15 |
| thesis018/s20_424679 rise step_pin | `sink9:A` | 3.46e-02 | 2.90178e-15 | 1.64371e-15 |
| met1/s23_963171 fall step_pin | `net:7` | 3.45e-02 | 7.94637e-16 | 5.47706e-16 |
| fit/thesis018/s03_2340107_light_fast rise step_pin | `sink1:B1` | 3.44e-02 | 7.44694e-18 | 5.9433e-18 |
| met1/s23_963171 rise step_pin | `net:7` | 3.43e-02 | 7.91469e-16 | 5.41164e-16 |
| fit/thesis018/s03_2340107_light_fast fall step_pin | `sink1:B1` | 3.42e-02 | 7.41296e-18 | 5.75569e-18 |
| fit/thesis018/s20_2214426_heavy_slow fall step_pin | `net:17` | 3.41e-02 | 2.45765e-16 | 2.13345e-16 |
| fit/thesis018/s20_2214426_heavy_slow rise step_pin | `net:17` | 3.40e-02 | 2.45066e-16 | 2.13433e-16 |
| met1/s23_971090 fall step_pin | `sink12:A` | 3.36e-02 | 1.4026e-15 | 6.60038e-16 |
| thesis018/s15_345489 rise step_pin | `sink12:A` | 3.35e-02 | 1.86078e-16 | 1.40742e-16 |
| thesis018/s15_345489 fall step_pin | `sink12:A` | 3.35e-02 | 1.86007e-16 | 1.40789e-16 |
| met1/s23_971090 rise step_pin | `sink12:A` | 3.35e-02 | 1.3976e-15 | 6.65702e-16 |
| met1/s20_891900 rise step_pin | `net:14` | 3.27e-02 | 2.51425e-14 | 7.31317e-15 |
| met1/s20_891900 fall step_pin | `net:14` | 3.27e-02 | 2.51466e-14 | 7.32385e-15 |
| thesis018/s12_313813 fall step_pin | `sink5:A` | 3.24e-02 | 4.31874e-16 | 1.35688e-16 |
| thesis018/s12_313813 rise step_pin | `sink5:A` | 3.24e-02 | 4.31681e-16 | 1.35861e-16 |
| met1/s23_971090 rise step_pin | `net:15` | 3.05e-02 | 1.33806e-15 | 2.40775e-16 |
| met1/s23_971090 fall step_pin | `net:15` | 3.05e-02 | 1.3322e-15 | 2.36984e-16 |
| fit/met1/s08_2524932_shielded_slow_x10 rise ideal_pi | `net:4` | 2.89e-02 | 7.19221e-13 | 6.77406e-13 |
| fit/met1/s08_2524932_shielded_slow_x10 rise ideal_two_segment | `net:4` | 2.86e-02 | 7.19705e-13 | 6.43894e-13 |
| fit/met1/s08_2665399_shielded_fast_x15 fall ideal_pi | `net:5` | 2.63e-02 | 3.84129e-13 | 1.15782e-13 |
| thesis018/s07_931676_heavy_slow rise step_pin | `sink7:B1` | 2.61e-02 | 4.21458e-17 | 1.92311e-17 |
| thesis018/s07_931676_heavy_slow fall step_pin | `sink7:B1` | 2.61e-02 | 4.21415e-17 | 1.92359e-17 |
| met1/s20_891900 fall step_pin | `sink7:A` | 2.57e-02 | 1.49369e-14 | 9.5493e-15 |
| met1/s20_891900 rise step_pin | `sink7:A` | 2.57e-02 | 1.49335e-14 | 9.53596e-15 |
| thesis018/s05_179190 rise step_pin | `sink4:B` | 2.55e-02 | 5.54579e-17 | 4.43074e-17 |
| thesis018/s05_179190 fall step_pin | `sink4:B` | 2.54e-02 | 5.4614e-17 | 4.4629e-17 |
| met1/s09_638492 rise step_pin | `sink6:B` | 2.25e-02 | 3.28457e-16 | 5.86601e-17 |
| met1/s09_638492 fall step_pin | `sink6:B` | 2.21e-02 | 3.22462e-16 | 6.29796e-17 |
| fit/met1/s12_2088745_heavy_fast rise step_pin | `sink6:A` | 2.19e-02 | 2.44964e-15 | 1.46989e-15 |
| fit/met1/s12_2088745_heavy_fast fall step_pin | `sink6:A` | 2.18e-02 | 2.44768e-15 | 1.47523e-15 |
| fit/thesis018/s12_2133103_heavy_fast rise step_pin | `sink9:A` | 2.18e-02 | 1.79202e-16 | 1.27283e-16 |
| fit/thesis018/s12_2133103_heavy_fast fall step_pin | `sink9:A` | 2.18e-02 | 1.79238e-16 | 1.27168e-16 |
| fit/met1/s05_2258784_shielded_slow fall step_pin | `sink2:A` | 1.99e-02 | 1.55335e-16 | 1.49648e-16 |
| fit/met1/s05_2258784_shielded_slow rise step_pin | `sink2:A` | 1.99e-02 | 1.55386e-16 | 1.49099e-16 |
| fit/met1/s08_2650613_shielded_fast_x13 fall ideal_pi | `sink6:A` | 1.98e-02 | 2.67335e-13 | 4.91017e-14 |
| fit/met1/s08_2650613_shielded_fast_x13 fall step_pin | `sink6:A` | 1.92e-02 | 2.15955e-13 | 1.83268e-13 |
| fit/met1/s08_2650613_shielded_fast_x13 rise step_pin | `sink6:A` | 1.92e-02 | 2.1595e-13 | 1.83259e-13 |
| thesis018/s23_464274 rise step_pin | `sink19:A` | 1.90e-02 | 2.55311e-17 | 2.40132e-17 |
| thesis018/s23_464274 fall step_pin | `sink19:A` | 1.89e-02 | 2.53054e-17 | 2.40698e-17 |
| met1/s20_891900 rise step_pin | `sink9:B` | 1.86e-02 | 6.91557e-15 | 5.57496e-15 |
| met1/s20_891900 fall step_pin | `sink9:B` | 1.86e-02 | 6.8705e-15 | 5.5934e-15 |
| met1/s12_717682 rise step_pin | `net:12` | 1.83e-02 | 2.3762e-16 | 3.25621e-17 |
| met1/s12_717682 fall step_pin | `net:12` | 1.82e-02 | 2.35539e-16 | 3.29424e-17 |
| met1/s09_638492 rise step_pin | `sink4:B` | 1.78e-02 | 1.83078e-16 | 1.75536e-16 |
| met1/s18_860224 fall step_pin | `sink18:A` | 1.76e-02 | 5.87961e-16 | 3.52462e-16 |
| met1/s18_860224 rise step_pin | `sink18:A` | 1.76e-02 | 5.87496e-16 | 3.53295e-16 |
| thesis018/s10_1058380_heavy_slow rise step_pin | `sink3:A` | 1.76e-02 | 6.39071e-17 | 5.66251e-17 |
| thesis018/s10_1058380_heavy_slow fall step_pin | `sink3:A` | 1.76e-02 | 6.37913e-17 | 5.6582e-17 |
| met1/s07_923757_heavy_fast rise step_pin | `sink7:A` | 1.66e-02 | 1.1036e-15 | 9.53098e-16 |
| met1/s07_923757_heavy_fast fall step_pin | `sink7:A` | 1.66e-02 | 1.10355e-15 | 9.52267e-16 |
| met1/s13_733520 fall step_pin | `net:7` | 1.62e-02 | 1.29615e-16 | 1.28237e-16 |
| met1/s07_583059 fall step_pin | `sink1:A` | 1.61e-02 | 1.97207e-16 | 1.61203e-16 |
| met1/s07_583059 rise step_pin | `sink1:A` | 1.61e-02 | 1.97022e-16 | 1.61269e-16 |
| met1/s14_757277 rise step_pin | `sink7:B` | 1.56e-02 | 3.51383e-16 | 1.58346e-16 |
| met1/s18_852305 rise step_pin | `sink2:A` | 1.55e-02 | 2.0223e-17 | 1.56435e-17 |
| met1/s18_852305 fall step_pin | `sink2:A` | 1.55e-02 | 2.00666e-17 | 1.57226e-17 |
| met1/s14_757277 fall step_pin | `sink7:B` | 1.55e-02 | 3.44534e-16 | 1.59099e-16 |
| fit/met1/s03_2073959_light_fast rise step_pin | `sink3:B` | 1.53e-02 | 1.19102e-17 | 1.15775e-17 |
| thesis018/s15_345489 rise step_pin | `sink6:A` | 1.52e-02 | 5.55428e-17 | 2.81776e-17 |
| thesis018/s15_345489 fall step_pin | `sink6:A` | 1.52e-02 | 5.54079e-17 | 2.82591e-17 |
| met1/s21_915657 fall step_pin | `net:20` | 1.52e-02 | 3.31859e-15 | 2.09093e-15 |
| met1/s21_915657 rise step_pin | `net:20` | 1.52e-02 | 3.31428e-15 | 2.09083e-15 |
| met1/s13_725601 fall step_pin | `sink2:B1` | 1.50e-02 | 7.51396e-17 | 5.18683e-17 |
| met1/s13_725601 rise step_pin | `sink2:B1` | 1.50e-02 | 7.51407e-17 | 5.18681e-17 |
| thesis018/s12_963352_heavy_slow fall step_pin | `net:7` | 1.43e-02 | 1.45426e-16 | 6.27048e-17 |
| thesis018/s12_963352_heavy_slow rise step_pin | `net:7` | 1.42e-02 | 1.45369e-16 | 6.2824e-17 |
| fit/met1/s20_2170068_heavy_slow fall step_pin | `net:19` | 1.41e-02 | 7.24345e-15 | 5.66609e-15 |
| fit/met1/s20_2170068_heavy_slow rise step_pin | `net:19` | 1.41e-02 | 7.23517e-15 | 5.68075e-15 |
| fit/met1/s23_2243998_heavy_slow fall step_pin | `net:15` | 1.40e-02 | 1.12765e-14 | 6.57882e-15 |
| fit/met1/s23_2243998_heavy_slow rise step_pin | `net:15` | 1.40e-02 | 1.12704e-14 | 6.58354e-15 |
| met1/s16_796872 rise step_pin | `net:9` | 1.39e-02 | 1.02145e-14 | 6.52188e-15 |
| met1/s16_796872 fall step_pin | `net:9` | 1.39e-02 | 1.01863e-14 | 6.53255e-15 |
| met1/s19_883981 fall step_pin | `net:14` | 1.34e-02 | 9.29582e-17 | 8.52039e-17 |
| met1/s19_883981 rise step_pin | `net:14` | 1.34e-02 | 9.2962e-17 | 8.5188e-17 |
| met1/s15_773115 rise ideal_pi | `net:8` | 1.34e-02 | 4.08375e-14 | 2.35511e-14 |
| fit/met1/s08_2621041_shielded_fast_x8 rise step_pin | `net:4` | 1.31e-02 | 1.95843e-15 | 1.11461e-15 |
| fit/met1/s08_2621041_shielded_fast_x8 fall step_pin | `net:4` | 1.30e-02 | 1.95793e-15 | 1.12242e-15 |
| thesis018/s20_408841 fall step_pin | `net:6` | 1.30e-02 | 1.40669e-15 | 9.10052e-16 |
| thesis018/s20_408841 rise step_pin | `net:6` | 1.30e-02 | 1.40603e-15 | 9.11788e-16 |
| fit/thesis018/s23_2288356_heavy_slow fall step_pin | `net:7` | 1.29e-02 | 6.86096e-16 | 3.61696e-16 |
| fit/thesis018/s23_2288356_heavy_slow rise step_pin | `net:7` | 1.29e-02 | 6.85442e-16 | 3.61968e-16 |
| fit/met1/s08_2665399_shielded_fast_x15 fall exponential_pi | `net:2` | 1.23e-02 | 2.0331e-13 | 1.55754e-13 |
| fit/met1/s08_2665399_shielded_fast_x15 rise exponential_pi | `net:2` | 1.23e-02 | 2.03317e-13 | 1.55722e-13 |
| fit/met1/s08_2650613_shielded_fast_x13 rise ideal_pi | `net:7` | 1.21e-02 | 1.44795e-13 | 1.14251e-13 |
| thesis018/s20_416760 rise step_pin | `net:10` | 1.21e-02 | 5.64555e-17 | 4.16634e-17 |
| thesis018/s20_416760 fall step_pin | `net:10` | 1.21e-02 | 5.64547e-17 | 4.16634e-17 |
| fit/met1/s08_2650613_shielded_fast_x13 rise ideal_pi | `net:6` | 1.21e-02 | 1.47644e-13 | 1.07098e-13 |
| fit/met1/s23_2243998_heavy_slow fall step_pin | `net:9` | 1.20e-02 | 9.92002e-15 | 7.04541e-15 |
| fit/met1/s23_2243998_heavy_slow rise step_pin | `net:9` | 1.20e-02 | 9.9151e-15 | 7.04974e-15 |
| fit/met1/s23_2243998_heavy_slow rise step_pin | `net:4` | 1.19e-02 | 9.53227e-15 | 4.56154e-15 |
| fit/met1/s23_2243998_heavy_slow fall step_pin | `net:4` | 1.19e-02 | 9.53567e-15 | 4.58964e-15 |
| fit/met1/s08_2650613_shielded_fast_x13 fall ideal_pi | `net:8` | 1.16e-02 | 9.09139e-14 | 5.82821e-14 |
| fit/met1/s08_2487967_shielded_fast_x5 fall ideal_pi | `net:3` | 1.14e-02 | 7.10745e-14 | 6.91466e-14 |
| met1/s15_773115 rise ideal_pi | `net:7` | 1.13e-02 | 2.6915e-14 | 2.51683e-14 |
| met1/s15_773115 fall ideal_pi | `net:1` | 1.12e-02 | 3.50411e-14 | 2.26916e-14 |
| fit/met1/s08_2665399_shielded_fast_x15 rise exponential_two_segment | `net:2` | 1.11e-02 | 1.79841e-13 | 8.62059e-14 |
| fit/met1/s08_2665399_shielded_fast_x15 fall exponential_two_segment | `net:2` | 1.11e-02 | 1.79817e-13 | 8.62102e-14 |
| thesis018/s23_480112 rise step_pin | `sink12:A` | 1.05e-02 | 4.80165e-17 | 3.55709e-17 |
| thesis018/s23_480112 fall step_pin | `sink12:A` | 1.05e-02 | 4.79103e-17 | 3.60251e-17 |
| thesis018/s12_1169246_heavy_fast fall step_pin | `sink2:A` | 1.05e-02 | 1.3915e-16 | 5.8648e-17 |
| thesis018/s12_1169246_heavy_fast rise step_pin | `sink2:A` | 1.05e-02 | 1.39034e-16 | 5.87784e-17 |
| thesis018/s10_258380 fall step_pin | `net:9` | 1.04e-02 | 9.88796e-19 | 6.03972e-19 |
| thesis018/s10_258380 rise step_pin | `net:9` | 1.04e-02 | 9.88788e-19 | 6.04041e-19 |
| met1/s07_1113813_heavy_slow fall step_pin | `sink6:B1` | 1.03e-02 | 3.69873e-16 | 2.68788e-16 |
| met1/s07_1113813_heavy_slow rise step_pin | `sink6:B1` | 1.03e-02 | 3.69899e-16 | 2.6872e-16 |
| met1/s23_1018785_heavy_fast fall step_pin | `net:7` | 1.02e-02 | 1.2676e-14 | 6.68538e-15 |
| met1/s23_1018785_heavy_fast rise step_pin | `net:7` | 1.02e-02 | 1.26692e-14 | 6.6895e-15 |
| met1/s12_717682 rise step_pin | `sink10:A` | 1.01e-02 | 7.92297e-17 | 3.81207e-17 |
| met1/s12_717682 fall step_pin | `sink10:A` | 1.01e-02 | 7.9109e-17 | 3.85142e-17 |
| fit/met1/s08_2487967_shielded_fast_x5 fall ideal_two_segment | `net:3` | 1.01e-02 | 6.54153e-14 | 5.07585e-14 |
| met1/s19_868143 fall step_pin | `sink4:A` | 9.90e-03 | 7.09658e-15 | 6.20868e-15 |
| met1/s19_868143 rise step_pin | `sink4:A` | 9.90e-03 | 7.09763e-15 | 6.19545e-15 |
| met1/s22_947333 rise step_pin | `net:18` | 9.82e-03 | 1.88607e-17 | 1.18264e-17 |
| met1/s22_947333 fall step_pin | `net:18` | 9.82e-03 | 1.88554e-17 | 1.18309e-17 |
| fit/met1/s23_2236605_heavy_fast fall ideal_two_segment | `net:7` | 9.24e-03 | 1.81855e-14 | 1.39797e-14 |
| fit/met1/s08_2650613_shielded_fast_x13 rise ideal_two_segment | `sink1:A1` | 8.96e-03 | 9.01465e-14 | 6.89833e-14 |
| fit/met1/s08_2665399_shielded_fast_x15 rise step_two_segment | `net:2` | 8.57e-03 | 1.22517e-13 | 9.28155e-14 |
| fit/met1/s08_2665399_shielded_fast_x15 fall step_two_segment | `net:2` | 8.57e-03 | 1.22503e-13 | 9.28186e-14 |
| thesis018/s20_995028_heavy_slow fall step_pin | `net:19` | 8.45e-03 | 3.49323e-17 | 2.25207e-17 |
| thesis018/s20_995028_heavy_slow rise step_pin | `net:19` | 8.45e-03 | 3.48919e-17 | 2.27804e-17 |
| thesis018/s07_202947 fall step_pin | `net:7` | 8.44e-03 | 1.33624e-19 | 8.4164e-20 |
| met1/s15_773115 fall ideal_two_segment | `net:1` | 8.20e-03 | 2.41222e-14 | 1.22695e-14 |
| met1/s03_1319707_shielded_fast rise exponential_two_segment | `net:1` | 7.99e-03 | 1.94596e-14 | 1.13401e-14 |
| met1/s03_1319707_shielded_fast fall exponential_two_segment | `net:1` | 7.99e-03 | 1.94504e-14 | 1.13379e-14 |
| met1/s23_979009 rise step_pin | `net:6` | 7.96e-03 | 1.92022e-17 | 1.61056e-17 |
| met1/s23_979009 fall step_pin | `net:6` | 7.95e-03 | 1.87062e-17 | 1.66637e-17 |
| met1/s20_987109_heavy_fast fall step_pin | `net:7` | 7.87e-03 | 8.8563e-16 | 5.55782e-16 |
| met1/s03_1319707_shielded_fast rise exponential_pi | `net:1` | 7.86e-03 | 1.89638e-14 | 1.25449e-14 |
| met1/s20_987109_heavy_fast rise step_pin | `net:7` | 7.86e-03 | 8.85513e-16 | 5.56933e-16 |
| met1/s03_1319707_shielded_fast fall exponential_pi | `net:1` | 7.86e-03 | 1.8955e-14 | 1.25432e-14 |
| met1/s14_757277 rise step_pin | `net:12` | 7.84e-03 | 1.57208e-17 | 8.58417e-18 |
| met1/s22_939414 fall step_pin | `net:15` | 6.86e-03 | 6.07853e-18 | 2.42007e-18 |
| met1/s22_939414 rise step_pin | `net:15` | 6.69e-03 | 6.01186e-18 | 2.61674e-18 |
| met1/s23_1256355_heavy_slow rise ideal_two_segment | `net:15` | 6.33e-03 | 1.06336e-14 | 8.78756e-15 |
| met1/s23_1256355_heavy_slow rise ideal_pi | `net:15` | 6.29e-03 | 1.0261e-14 | 9.49765e-15 |
| fit/met1/s08_2591469_shielded_fast_x3 rise ideal_two_segment | `net:2` | 6.24e-03 | 4.35646e-14 | 3.87754e-14 |
| thesis018/s15_369246 fall step_pin | `net:7` | 6.21e-03 | 6.80324e-18 | 4.51844e-18 |
| thesis018/s15_369246 rise step_pin | `net:7` | 6.15e-03 | 6.86079e-18 | 4.60438e-18 |
| met1/s20_891900 fall step_pin | `net:4` | 6.08e-03 | 3.06083e-15 | 2.46202e-15 |
| met1/s20_891900 rise step_pin | `net:4` | 6.07e-03 | 3.05831e-15 | 2.46355e-15 |
| met1/s15_773115 rise ideal_two_segment | `net:1` | 5.73e-03 | 1.15112e-14 | 6.9334e-15 |
| met1/s03_1129651_shielded_fast fall exponential_pi | `driver:Y` | 5.42e-03 | 7.6995e-15 | 5.68368e-15 |
| met1/s03_1129651_shielded_fast rise exponential_pi | `driver:Y` | 5.42e-03 | 7.68861e-15 | 5.70404e-15 |
| met1/s03_1129651_shielded_fast fall exponential_two_segment | `driver:Y` | 5.32e-03 | 7.17187e-15 | 5.17773e-15 |
| met1/s03_1129651_shielded_fast rise exponential_two_segment | `driver:Y` | 5.32e-03 | 7.15926e-15 | 5.19594e-15 |
| fit/met1/s20_2162675_heavy_fast rise step_pin | `net:2` | 5.31e-03 | 1.47082e-15 | 9.14611e-16 |
| fit/met1/s20_2162675_heavy_fast fall step_pin | `net:2` | 5.31e-03 | 1.46995e-15 | 9.14194e-16 |
| met1/s12_701844 rise step_pin | `sink2:A` | 5.10e-03 | 6.49436e-17 | 5.88503e-17 |
| met1/s12_701844 fall step_pin | `sink2:A` | 5.08e-03 | 6.52685e-17 | 5.774e-17 |
| met1/s04_1232598_shielded_slow rise exponential_two_segment | `net:4` | 4.94e-03 | 8.95546e-15 | 5.78649e-15 |
| met1/s04_1232598_shielded_slow fall exponential_two_segment | `net:4` | 4.94e-03 | 8.94424e-15 | 5.79642e-15 |
| met1/s11_678087 fall step_pin | `sink5:A` | 4.88e-03 | 4.94449e-18 | 4.06668e-18 |
| met1/s11_678087 rise step_pin | `sink5:A` | 4.87e-03 | 4.95042e-18 | 4.0566e-18 |
| fit/met1/s08_2672792_shielded_slow_x15 fall exponential_pi | `net:5` | 4.81e-03 | 4.34175e-14 | 2.57142e-14 |
| fit/met1/s08_2672792_shielded_slow_x15 rise exponential_pi | `net:5` | 4.81e-03 | 4.3416e-14 | 2.57108e-14 |
| met1/s04_1232598_shielded_slow rise exponential_pi | `net:4` | 4.81e-03 | 8.49484e-15 | 5.93711e-15 |
| met1/s04_1232598_shielded_slow fall exponential_pi | `net:4` | 4.81e-03 | 8.48463e-15 | 5.94726e-15 |
| fit/thesis018/s03_2340107_light_fast fall step_pin | `net:3` | 4.64e-03 | 4.71727e-19 | 3.71717e-19 |
| fit/thesis018/s03_2340107_light_fast rise step_pin | `net:3` | 4.50e-03 | 4.75352e-19 | 3.80557e-19 |
| fit/met1/s08_2658006_shielded_slow_x13 fall step_pin | `net:4` | 4.48e-03 | 1.23049e-14 | 8.20375e-15 |
| fit/met1/s08_2658006_shielded_slow_x13 rise step_pin | `net:4` | 4.48e-03 | 1.23073e-14 | 8.19643e-15 |
| fit/met1/s08_2650613_shielded_fast_x13 fall exponential_pi | `net:1` | 4.46e-03 | 7.42351e-14 | 5.12877e-14 |
| fit/met1/s08_2650613_shielded_fast_x13 rise exponential_pi | `net:1` | 4.46e-03 | 7.42302e-14 | 5.12843e-14 |
| met1/s05_1272193_shielded_fast rise step_pi | `net:1` | 4.05e-03 | 2.04938e-14 | 1.88406e-14 |
| met1/s05_1272193_shielded_fast fall step_pi | `net:1` | 4.05e-03 | 2.04977e-14 | 1.88362e-14 |
| met1/s23_971090 fall step_pin | `net:8` | 3.93e-03 | 1.99431e-17 | 1.74458e-17 |
| met1/s23_971090 rise step_pin | `net:8` | 3.90e-03 | 1.95842e-17 | 1.74802e-17 |
| fit/met1/s03_2110924_shielded_slow rise exponential_pi | `net:2` | 3.85e-03 | 6.82372e-15 | 6.28905e-15 |
| fit/met1/s03_2110924_shielded_slow fall exponential_pi | `net:2` | 3.85e-03 | 6.83127e-15 | 6.27396e-15 |
| fit/met1/s03_2110924_shielded_slow fall exponential_two_segment | `net:2` | 3.50e-03 | 6.62372e-15 | 4.81537e-15 |
| fit/met1/s03_2110924_shielded_slow rise exponential_two_segment | `net:2` | 3.50e-03 | 6.61414e-15 | 4.82721e-15 |
| met1/s05_1272193_shielded_fast fall step_two_segment | `net:1` | 3.41e-03 | 1.67003e-14 | 1.25016e-14 |
| met1/s05_1272193_shielded_fast rise step_two_segment | `net:1` | 3.41e-03 | 1.66972e-14 | 1.25062e-14 |
| fit/met1/s08_2672792_shielded_slow_x15 fall step_pi | `sink5:A` | 3.28e-03 | 1.55327e-14 | 6.85633e-15 |
| fit/met1/s08_2672792_shielded_slow_x15 rise step_pi | `sink5:A` | 3.28e-03 | 1.55324e-14 | 6.85494e-15 |
| met1/s23_1018785_heavy_fast fall ideal_two_segment | `sink9:A` | 3.22e-03 | 1.31174e-15 | 8.38677e-17 |
| fit/met1/s08_2613648_shielded_slow_x5 rise exponential_two_segment | `sink3:A` | 3.07e-03 | 8.98772e-15 | 8.11925e-15 |
| fit/met1/s08_2613648_shielded_slow_x5 fall exponential_two_segment | `sink3:A` | 3.07e-03 | 8.98846e-15 | 8.11622e-15 |
| met1/s03_503869 fall step_pin | `net:3` | 2.89e-03 | 8.55398e-18 | 8.15276e-18 |
| met1/s23_1018785_heavy_fast fall ideal_pi | `sink11:B` | 2.71e-03 | 1.65689e-15 | 7.9452e-16 |
| met1/s10_670168 fall ideal_two_segment | `net:1` | 2.70e-03 | 2.11946e-15 | 1.87627e-15 |
| met1/s19_883981 rise step_pin | `net:5` | 2.66e-03 | 3.98907e-17 | 3.93348e-17 |
| met1/s19_883981 fall step_pin | `net:5` | 2.64e-03 | 4.00514e-17 | 3.97062e-17 |
| met1/s10_670168 fall ideal_pi | `net:1` | 2.62e-03 | 1.96359e-15 | 1.8521e-15 |
| fit/met1/s08_2591469_shielded_fast_x3 rise exponential_two_segment | `net:2` | 2.51e-03 | 5.33159e-15 | 3.73725e-15 |
| fit/met1/s08_2591469_shielded_fast_x3 fall exponential_two_segment | `net:2` | 2.51e-03 | 5.33303e-15 | 3.73679e-15 |
| met1/s03_503869 rise step_pin | `net:3` | 2.43e-03 | 8.83189e-18 | 8.55439e-18 |
| fit/met1/s08_2591469_shielded_fast_x3 rise step_two_segment | `net:2` | 2.37e-03 | 1.19328e-14 | 9.12929e-15 |
| met1/s23_1018785_heavy_fast fall step_pin | `net:5` | 2.26e-03 | 1.81361e-15 | 1.77701e-15 |
| met1/s23_1018785_heavy_fast rise step_pin | `net:5` | 2.25e-03 | 1.81408e-15 | 1.77769e-15 |
| met1/s23_1018785_heavy_fast fall ideal_two_segment | `sink1:A1` | 2.12e-03 | 1.35942e-15 | 1.32867e-15 |
| fit/thesis018/s05_2266177_light_fast rise step_pin | `net:5` | 1.97e-03 | 5.19771e-19 | 3.63266e-19 |
| fit/thesis018/s05_2266177_light_fast fall step_pin | `net:5` | 1.97e-03 | 5.19254e-19 | 3.62388e-19 |
| fit/met1/s23_2243998_heavy_slow fall exponential_pi | `sink11:A` | 1.72e-03 | 3.85757e-15 | 1.0509e-15 |
| fit/met1/s23_2243998_heavy_slow rise exponential_pi | `sink11:A` | 1.72e-03 | 3.85581e-15 | 1.05352e-15 |
| fit/met1/s08_2487967_shielded_fast_x5 fall exponential_two_segment | `sink2:A` | 1.45e-03 | 1.95795e-15 | 8.07232e-16 |
| fit/met1/s08_2487967_shielded_fast_x5 rise exponential_two_segment | `sink2:A` | 1.45e-03 | 1.95768e-15 | 8.07722e-16 |
| met1/s23_1018785_heavy_fast fall ideal_two_segment | `net:1` | 1.43e-03 | 2.62283e-14 | 2.43032e-14 |
| fit/met1/s23_2243998_heavy_slow rise exponential_two_segment | `net:11` | 1.16e-03 | 1.41263e-15 | 1.32962e-15 |
| fit/met1/s23_2243998_heavy_slow fall exponential_two_segment | `net:11` | 1.16e-03 | 1.41369e-15 | 1.32701e-15 |
| met1/s17_836467 fall step_pi | `net:13` | 1.05e-03 | 1.11903e-15 | 4.29451e-16 |
| met1/s17_836467 rise step_pi | `net:13` | 1.05e-03 | 1.11806e-15 | 4.30076e-16 |
| met1/s17_836467 fall step_pi | `sink6:A` | 1.04e-03 | 1.12356e-15 | 4.40838e-16 |
| met1/s17_836467 rise step_pi | `sink6:A` | 1.04e-03 | 1.1226e-15 | 4.4148e-16 |
| fit/met1/s20_2162675_heavy_fast rise exponential_two_segment | `sink15:A` | 6.36e-04 | 3.35395e-16 | 2.04428e-16 |
| fit/met1/s20_2162675_heavy_fast fall exponential_two_segment | `sink15:A` | 6.35e-04 | 3.34608e-16 | 2.05195e-16 |
| fit/met1/s20_2162675_heavy_fast rise exponential_pi | `sink15:A` | 6.21e-04 | 3.19467e-16 | 2.14948e-16 |
| fit/met1/s20_2162675_heavy_fast fall exponential_pi | `sink15:A` | 6.20e-04 | 3.1874e-16 | 2.15736e-16 |
| met1/s17_836467 rise step_pi | `net:2` | 5.88e-04 | 8.26828e-16 | 6.71402e-16 |
| met1/s17_836467 fall step_pi | `net:2` | 5.88e-04 | 8.26846e-16 | 6.71333e-16 |
| fit/met1/s20_2162675_heavy_fast fall exponential_two_segment | `net:19` | 5.58e-04 | 2.07264e-16 | 2.06099e-16 |
| fit/met1/s20_2162675_heavy_fast rise exponential_two_segment | `net:19` | 5.58e-04 | 2.07715e-16 | 2.05328e-16 |
| fit/met1/s20_2162675_heavy_fast rise ideal_two_segment | `sink11:A2` | 5.48e-04 | 9.19832e-17 | 7.25751e-17 |
| met1/s17_836467 rise step_two_segment | `net:2` | 5.20e-04 | 3.57968e-15 | 3.46919e-15 |
| met1/s17_836467 fall step_two_segment | `net:2` | 5.20e-04 | 3.57901e-15 | 3.46859e-15 |
| met1/s23_1256355_heavy_slow rise step_pi | `sink5:A` | 5.08e-04 | 4.00184e-16 | 3.64947e-16 |
| met1/s23_1256355_heavy_slow fall step_pi | `sink5:A` | 5.08e-04 | 4.01465e-16 | 3.63265e-16 |
| fit/met1/s23_2236605_heavy_fast rise exponential_pi | `sink10:B` | 4.82e-04 | 3.26876e-16 | 1.43957e-16 |
| fit/met1/s23_2236605_heavy_fast fall exponential_pi | `sink10:B` | 4.76e-04 | 3.21897e-16 | 1.46081e-16 |
| met1/s14_765196 rise step_two_segment | `sink14:B` | 4.54e-04 | 1.72754e-16 | 1.34595e-16 |
| met1/s14_765196 fall step_two_segment | `sink14:B` | 4.53e-04 | 1.71254e-16 | 1.3487e-16 |
| met1/s21_915657 rise step_pi | `net:19` | 2.60e-04 | 5.78877e-17 | 5.72305e-17 |
| fit/met1/s08_2613648_shielded_slow_x5 rise exponential_two_segment | `net:4` | 2.51e-04 | 6.18685e-15 | 6.12952e-15 |
| fit/met1/s08_2613648_shielded_slow_x5 fall exponential_two_segment | `net:4` | 2.51e-04 | 6.18764e-15 | 6.13039e-15 |
| met1/s20_891900 rise step_pi | `sink9:B` | 2.03e-04 | 5.26862e-17 | 4.9586e-17 |
| met1/s20_891900 fall step_pi | `sink9:B` | 2.02e-04 | 5.20316e-17 | 4.9802e-17 |
| met1/s04_1224679_shielded_fast fall step_pi | `sink2:B1` | 9.89e-05 | 6.17024e-18 | 6.09274e-18 |
| met1/s04_1224679_shielded_fast rise step_two_segment | `sink2:B1` | 9.52e-05 | 5.86166e-18 | 5.80307e-18 |
| met1/s16_804791 rise step_two_segment | `sink15:B1` | 7.76e-05 | 8.73699e-19 | 1.93228e-22 |
| met1/s07_598897 fall step_two_segment | `net:1` | 4.49e-05 | 1.24164e-18 | 1.21437e-18 |
| met1/s07_598897 rise step_two_segment | `net:1` | 4.49e-05 | 1.23993e-18 | 1.21196e-18 |
| thesis018/s10_250461 fall step_two_segment | `net:2` | 1.84e-05 | 2.49434e-17 | 2.48609e-17 |
| thesis018/s10_250461 rise step_two_segment | `net:2` | 1.84e-05 | 2.49493e-17 | 2.48665e-17 |
| fit/met1/s05_2384465_heavy_fast rise step_two_segment | `net:1` | 1.52e-05 | 9.27765e-20 | 4.46594e-20 |
| fit/met1/s05_2384465_heavy_fast fall step_two_segment | `net:1` | 1.52e-05 | 9.28548e-20 | 4.47729e-20 |
| met1/s20_987109_heavy_fast rise step_pi | `net:20` | 1.42e-05 | 2.08691e-18 | 2.04843e-18 |
| met1/s09_638492 fall step_two_segment | `net:6` | 5.81e-06 | 2.7127e-20 | 2.59548e-20 |
| met1/s09_638492 rise step_pi | `net:6` | 4.19e-06 | 5.44993e-20 | 5.39512e-20 |
| fit/thesis018/s05_2436216_heavy_slow fall step_pi | `sink5:A2` | 2.26e-06 | 4.43103e-21 | 4.25366e-21 |
| fit/thesis018/s05_2436216_heavy_slow rise step_pi | `sink5:A2` | 2.11e-06 | 4.43508e-21 | 4.2816e-21 |
| fit/thesis018/s05_2436216_heavy_slow fall step_two_segment | `sink5:A2` | 1.82e-06 | 3.45785e-21 | 3.34099e-21 |
| fit/thesis018/s05_2436216_heavy_slow rise step_two_segment | `sink5:A2` | 1.67e-06 | 3.46136e-21 | 3.36381e-21 |
| fit/met1/s10_2317928_heavy_slow fall ideal_two_segment | `sink3:B1` | 1.17e-06 | 1.31012e-21 | 3.20044e-24 |
| fit/met1/s10_2317928_heavy_slow fall ideal_two_segment | `net:9` | 1.16e-06 | 1.27798e-21 | 1.03128e-24 |
| fit/met1/s10_2317928_heavy_slow fall ideal_two_segment | `sink8:A` | 1.15e-06 | 1.25099e-21 | 2.17095e-26 |
| fit/met1/s10_2317928_heavy_slow fall ideal_two_segment | `net:8` | 1.14e-06 | 1.25741e-21 | 2.52119e-25 |

## Fits where the earlier reduction fails

| source | node | E today (s) |
|---|---|---|
| met1/s03_1335545_light_slow rise step_two_segment | `driver:Y` | 8.21788e-23 |
| met1/s03_1335545_light_slow fall step_two_segment | `driver:Y` | 8.17601e-23 |
| met1/s20_891900 rise step_two_segment | `driver:Y` | 5.11666e-16 |
| met1/s20_891900 fall step_two_segment | `driver:Y` | 5.11903e-16 |
| met1/s23_963171 rise step_two_segment | `driver:Y` | 4.26138e-19 |
| met1/s23_963171 fall step_two_segment | `driver:Y` | 4.27197e-19 |
| thesis018/s07_202947 rise step_two_segment | `driver:Y` | 1.87441e-25 |
| thesis018/s07_202947 fall step_two_segment | `driver:Y` | 1.94417e-25 |
| fit/met1/s08_2613648_shielded_slow_x5 rise step_two_segment | `driver:Y` | 1.598e-13 |
| fit/met1/s08_2613648_shielded_slow_x5 fall step_two_segment | `driver:Y` | 1.59791e-13 |
| fit/thesis018/s03_2347500_light_slow rise step_two_segment | `driver:Y` | 3.12104e-25 |
| fit/thesis018/s03_2347500_light_slow fall step_two_segment | `driver:Y` | 3.11549e-25 |
| met1/s03_1066299_light_fast rise step_two_segment | `driver:Y` | 1.47086e-22 |
| met1/s03_1066299_light_fast fall step_two_segment | `driver:Y` | 1.46292e-22 |
| met1/s18_860224 rise step_two_segment | `driver:Y` | 5.62109e-18 |
| met1/s18_860224 fall step_two_segment | `driver:Y` | 5.62529e-18 |
| thesis018/s07_210866 rise step_pi | `sink3:A1` | 1.11909e-21 |
| thesis018/s07_210866 rise step_two_segment | `sink3:A1` | 5.76068e-22 |
| thesis018/s07_210866 fall step_pi | `sink3:A1` | 1.11549e-21 |
| thesis018/s07_210866 fall step_two_segment | `sink3:A1` | 5.73504e-22 |
| met1/s04_1224679_shielded_fast fall step_two_segment | `sink2:B1` | 5.74122e-18 |
| met1/s15_773115 rise step_two_segment | `driver:Y` | 1.39548e-14 |
| met1/s15_773115 fall step_two_segment | `driver:Y` | 1.39505e-14 |
| met1/s10_654330 rise step_pi | `sink1:A` | 5.96442e-22 |
| met1/s10_654330 rise step_two_segment | `sink1:A` | 3.20394e-22 |
| met1/s10_654330 fall step_pi | `sink1:A` | 6.09733e-22 |
| met1/s10_654330 fall step_two_segment | `sink1:A` | 3.29638e-22 |
| met1/s19_876062 rise step_two_segment | `driver:Y` | 7.47552e-19 |
| met1/s19_876062 fall step_two_segment | `driver:Y` | 7.45178e-19 |
| met1/s22_955252 rise step_two_segment | `driver:Y` | 1.51997e-22 |
| met1/s22_955252 fall step_two_segment | `driver:Y` | 1.51489e-22 |
| thesis018/s12_1169246_heavy_fast rise step_two_segment | `net:1` | 2.22725e-20 |
| fit/met1/s03_2369679_light_fast rise step_two_segment | `driver:Y` | 5.76977e-23 |
| fit/met1/s03_2369679_light_fast fall step_two_segment | `driver:Y` | 6.08815e-23 |
| thesis018/s03_1074218_light_slow rise step_two_segment | `driver:Y` | 5.79301e-26 |
| thesis018/s03_1074218_light_slow fall step_two_segment | `driver:Y` | 9.94065e-26 |
| fit/met1/s03_2377072_light_slow rise step_two_segment | `driver:Y` | 4.76282e-23 |
| fit/met1/s03_2377072_light_slow fall step_two_segment | `driver:Y` | 4.55266e-23 |
