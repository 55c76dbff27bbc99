# Ideal-source study

This report is written by `study/ideal.tcl`. It compares 171 cases, every committed case, with their reference runs, on the working tree of d0738f8.

Each committed case is driven at its driver pin by an exponential source behind a resistor, for each output edge, in the exponential delay metric (EDM) and in ngspice. Rd is the slope of the edge's 20-80 transition table against load at the table's slew nearest the case's input slew, over ln 4, and tr is the case's input slew over ln 4. The sinks are loaded by their pin capacitances for the edge. A cell gives the median magnitude and the worst signed value of the relative error against ngspice, in percent. Elmore and EDM from a step at the driver pin are compared with the step runs.

## Runs

A fit is Newton's from the thesis's guess, a descent's from the response's two leading terms where that ends lower, or the fallback's where Newton from the guess fails. A fit at the bound has y1 = 1.01 y2, and one at the floor has y2 at 1e-10 of the response's largest time constant.

| workload | cases | nodes compared | fits | Newton | leading terms | fallback | at the 1.01 bound | at the floor | pi model for the two-segment model |
|---|---|---|---|---|---|---|---|---|---|
| met1 | 99 | 2312 | 13080 | 11837 | 1174 | 69 | 71 | 0 | 0 |
| thesis018 | 72 | 1672 | 9456 | 8655 | 779 | 22 | 96 | 0 | 0 |

## Summary

| workload | class | nodes | EDM pi, 50% | EDM two-segment, 50% | EDM pi, 10-90 | Elmore from a step, 50% | EDM from a step, 50% |
|---|---|---|---|---|---|---|---|
| met1 | pin | 198 | 0.001 / -12.317 | 0.001 / -6.339 | 0.000 / -5.662 | - | - |
| met1 | near | 198 | 0.001 / -6.169 | 0.001 / +7.109 | 0.000 / -5.490 | 65.442 / +656.600 | 1.145 / +30.796 |
| met1 | far | 1916 | 0.001 / +7.031 | 0.001 / +8.753 | 0.000 / -5.215 | 43.123 / +676.937 | 0.791 / +40.619 |
| thesis018 | pin | 144 | 0.000 / -0.250 | 0.000 / +0.201 | 0.000 / +0.437 | - | - |
| thesis018 | near | 144 | 0.000 / -0.303 | 0.000 / -0.225 | 0.000 / +0.481 | 84.088 / +844.359 | 1.507 / +45.075 |
| thesis018 | far | 1384 | 0.000 / -0.262 | 0.000 / +0.166 | 0.000 / +0.327 | 41.662 / +675.771 | 0.883 / +28.445 |

## Ideal source

The driver pin is depth 0. The near sink of a net has the smallest path resistance from the driver pin, and the others are far.

| workload | depth | class | nodes | EDM pi, 50% | EDM two-segment, 50% | quadratic estimate, 50% | EDM pi, 10-90 | EDM two-segment, 10-90 |
|---|---|---|---|---|---|---|---|---|
| met1 | 0 | pin | 198 | 0.001 / -12.317 | 0.001 / -6.339 | 0.457 / -39.674 | 0.000 / -5.662 | 0.000 / -1.676 |
| met1 | 1-2 | near | 188 | 0.001 / -6.169 | 0.001 / +5.311 | 0.443 / -35.744 | 0.000 / -5.490 | 0.000 / -1.570 |
| met1 | 1-2 | far | 366 | 0.001 / +7.031 | 0.001 / +8.753 | 0.412 / -10.144 | 0.000 / -4.727 | 0.000 / -3.038 |
| met1 | 3 | near | 8 | 0.486 / -2.854 | 0.142 / +3.238 | 0.954 / -5.935 | 0.182 / -2.530 | 0.117 / -2.223 |
| met1 | 3 | far | 686 | 0.001 / +5.887 | 0.001 / +8.013 | 0.453 / -21.533 | 0.000 / -5.215 | 0.000 / -2.227 |
| met1 | 4-5 | near | 2 | 2.497 / +4.807 | 4.092 / +7.109 | 1.644 / -2.990 | 1.219 / +1.532 | 0.858 / +1.019 |
| met1 | 4-5 | far | 746 | 0.001 / +2.889 | 0.001 / +5.022 | 0.447 / -8.275 | 0.000 / -2.533 | 0.000 / -2.226 |
| met1 | 6-8 | far | 118 | 0.001 / +1.004 | 0.001 / +1.022 | 0.519 / -1.915 | 0.000 / -1.301 | 0.001 / -1.207 |
| thesis018 | 0 | pin | 144 | 0.000 / -0.250 | 0.000 / +0.201 | 0.242 / -18.037 | 0.000 / +0.437 | 0.000 / +0.331 |
| thesis018 | 1-2 | near | 140 | 0.000 / -0.303 | 0.000 / -0.225 | 0.243 / -18.028 | 0.000 / +0.481 | 0.000 / +0.378 |
| thesis018 | 1-2 | far | 250 | 0.000 / -0.262 | 0.000 / -0.138 | 0.205 / -12.957 | 0.000 / +0.228 | 0.000 / +0.131 |
| thesis018 | 3 | near | 4 | 0.000 / -0.002 | 0.000 / -0.002 | 0.521 / -1.154 | 0.000 / +0.000 | 0.000 / +0.000 |
| thesis018 | 3 | far | 444 | 0.000 / +0.116 | 0.000 / +0.166 | 0.188 / -18.025 | 0.000 / +0.327 | 0.000 / +0.233 |
| thesis018 | 4-5 | far | 576 | 0.000 / +0.083 | 0.000 / +0.085 | 0.277 / -1.419 | 0.000 / +0.034 | 0.000 / +0.032 |
| thesis018 | 6-8 | far | 114 | 0.000 / +0.025 | 0.000 / +0.033 | 0.101 / -1.104 | 0.000 / +0.007 | 0.000 / -0.011 |

## Step at the driver pin

| workload | depth | class | sinks | Elmore, 50% | EDM, 50% |
|---|---|---|---|---|---|
| met1 | 1-2 | near | 188 | 67.085 / +656.600 | 1.115 / +18.176 |
| met1 | 1-2 | far | 366 | 53.631 / +676.937 | 0.444 / +40.619 |
| met1 | 3 | near | 8 | 53.127 / +577.135 | 0.664 / +30.796 |
| met1 | 3 | far | 686 | 52.101 / +527.602 | 0.948 / +31.322 |
| met1 | 4-5 | near | 2 | 152.025 / +152.027 | 6.478 / +6.480 |
| met1 | 4-5 | far | 746 | 39.185 / +284.286 | 0.749 / -8.984 |
| met1 | 6-8 | far | 118 | 33.253 / +46.126 | 0.815 / -2.453 |
| thesis018 | 1-2 | near | 140 | 82.209 / +844.359 | 1.193 / +45.075 |
| thesis018 | 1-2 | far | 250 | 48.999 / +675.771 | 0.905 / +28.445 |
| thesis018 | 3 | near | 4 | 153.879 / +222.208 | 4.823 / -6.307 |
| thesis018 | 3 | far | 444 | 48.131 / +326.962 | 0.960 / +17.540 |
| thesis018 | 4-5 | far | 576 | 39.624 / +283.406 | 0.843 / +7.700 |
| thesis018 | 6-8 | far | 114 | 33.634 / +64.672 | 0.816 / -1.828 |

## The thesis's figures

The exponential delay model thesis measured EDM against HSPICE on random RC trees driven by an ideal exponential source (Section 2.3). Its Table 2.2 gives the mean magnitude of the relative error at each element of ten-element chains, averaged over ten chains, as fractions, so that Elmore's 0.313 at the tenth element is 31.3%, as Elmore gives at the far end of a distributed line.

| element | Elmore | EDM |
|---|---|---|
| 1 | 36.49 | 3.95 |
| 2 | 9.800 | 0.805 |
| 3 | 3.266 | 0.158 |
| 4 | 1.542 | 0.025 |
| 5 | 0.810 | 0.005 |
| 10 | 0.313 | 0.007 |

Its Table 2.3 gives the least and the largest ratio of EDM's delay to HSPICE's over all nodes of one tree each of 3 to 23 sinks, and its Table 2.4 the largest and the mean magnitude of EDM's relative error over the same nodes, as fractions. The largest was at the driver node in every tree but the first.

| tree | least ratio | largest ratio | largest error | mean error |
|---|---|---|---|---|
| 3 sinks | 0.763 | 1.03 | 0.237 | 0.0487 |
| 5 sinks | 0.964 | 1.05 | 0.047 | 0.0125 |
| 7 sinks | 0.972 | 1.12 | 0.124 | 0.0176 |
| 10 sinks | 0.923 | 1.75 | 0.754 | 0.0753 |
| 12 sinks | 0.905 | 1.99 | 0.985 | 0.0623 |
| 15 sinks | 0.907 | 2.82 | 1.825 | 0.0816 |
| 20 sinks | 0.886 | 3.05 | 2.050 | 0.0766 |
| 23 sinks | 0.883 | 3.09 | 2.092 | 0.0706 |

