# EDM against ngspice

`make bench` writes this file. Change `study/bench.tcl` and run it again rather than editing the file.

The benchmark times Jetra's exponential delay metric (EDM) against ngspice on the same RC nets, in one run on one machine. Each net is driven by the source 1 - exp(-t/tr) behind a resistor Rd, with tr of 20 ps and Rd of 3 kΩ. The nets are those of the routed fixture, each sink loaded with 1.5 fF, and every committed case of the `met1` and `thesis018` workloads, each sink loaded with its receiver's rise capacitance.

Jetra's time for a net is that of `::jetra::edm::pass` with the two-segment pin model and again with the π pin model, with the net's tree and moments computed beforehand. The pass fits every node and gives the crossings of the driver pin and the sinks, as a stage asks for them. It is the median of 5 passes.

ngspice simulates each net in a deck of its own, with the source as an `EXP` source behind Rd, the net's resistors and capacitors, ngspice's default tolerances and `.option acct`. The transient runs at steps of 1 ps to 2.5 times the slowest sink's Elmore delay from the source. ngspice's analysis time is the `Transient analysis time` that `.option acct` reports, and its process time is the wall time of the whole process. Each is the median of 3 runs, one process at a time on one thread.

The ratio of a net is ngspice's analysis time over Jetra's time, so a ratio above 1 means that EDM is faster. The worst ratio of a workload is its lowest.

## Running it

You run the benchmark from the project's root.

```
export PDK_ROOT=/opt/pdk
make bench
```

It takes each net in turn, runs its ngspice deck and then times Jetra on it, so that the two never run at once and both see the machine's load of the same moment. It prints its progress, then a line for each net and pin model and the summary of each workload, and writes this file. The decks and ngspice's logs stay in `build/bench`.

An ngspice run that fails, a sink that does not pass 90% within the transient, or a log without the transient analysis time stops the benchmark with an error.

Run it on an otherwise quiet machine. On a loaded machine the analysis time of one deck has varied by a factor of two from run to run. You pin the benchmark to one core with `taskset -c 2 make bench`, and this file records the pinning.

## This run

| item | value |
|---|---|
| commit | d0738f8 |
| date | 2026-12-21 |
| processor | Intel(R) Xeon(R) Processor @ 2.00GHz |
| core pinning | pinned to cores 7 of 0-7 |
| load average, one minute, at the start and the end | 0.13 and 0.65 |
| ngspice | ngspice-45 |

## Results

EDM's time a node is Jetra's time over all nets of a workload divided by their nodes, and ngspice's time a node is its analysis time divided in the same way. The worst delay difference is EDM's sink delay against ngspice's, in percent, at the sink where the two differ most. It shows that both computed the same nets.

| workload | pin model | nets | nodes | median ratio | worst ratio | EDM time a node (µs) | ngspice time a node (µs) | worst delay difference (%) |
|---|---|---|---|---|---|---|---|---|
| fixture | two-segment | 47 | 143 | 0.33 | 0.02 | 964.6 | 208.2 | +0.05 |
| met1 | two-segment | 99 | 2213 | 0.87 | 0.21 | 701.3 | 1090.6 | +2.51 |
| thesis018 | two-segment | 72 | 1600 | 0.80 | 0.17 | 656.9 | 1292.9 | -0.06 |
| fixture | π | 47 | 143 | 0.32 | 0.01 | 987.7 | 208.2 | +0.05 |
| met1 | π | 99 | 2213 | 0.89 | 0.24 | 688.6 | 1090.6 | +2.24 |
| thesis018 | π | 72 | 1600 | 0.84 | 0.15 | 660.0 | 1292.9 | -0.07 |

## The 47-node case

The design requires EDM to be at least 3 times faster than ngspice's analysis on `met1/s23_1018785_heavy_fast`, which has 47 nodes, with each sink at 2 fF, from the source above. The table gives that net at 2 fF, which the requirement judges, and at its receivers' capacitances as in its workload.

| net | nodes | pin model | Jetra (ms) | ngspice analysis (ms) | ngspice process (ms) | ratio | worst delay difference (%) |
|---|---|---|---|---|---|---|---|
| `met1/s23_1018785_heavy_fast at 2 fF` | 47 | two-segment | 39.354 | 172.753 | 193.508 | 4.39 | -0.10 |
| `met1/s23_1018785_heavy_fast at 2 fF` | 47 | π | 36.951 | 172.753 | 193.508 | 4.68 | -0.17 |
| `met1/s23_1018785_heavy_fast` | 47 | two-segment | 38.540 | 182.962 | 203.931 | 4.75 | -0.09 |
| `met1/s23_1018785_heavy_fast` | 47 | π | 37.960 | 182.962 | 203.931 | 4.82 | -0.18 |
| `met1/s23_1018785_heavy_fast at 2 fF to 3 ns` | 47 | two-segment | 38.069 | 61.141 | 79.106 | 1.61 | -0.10 |
| `met1/s23_1018785_heavy_fast at 2 fF to 3 ns` | 47 | π | 37.089 | 61.141 | 79.106 | 1.65 | -0.17 |

ngspice's transient on the net at 2 fF runs to 8.9 ns, past the last sink's 90% crossing, so that it gives the 10-90 slews that EDM gives. Cut at 3 ns, the transient gives the sinks' 50% delays but not their 90% crossings, and the rows "to 3 ns" give the ratio against that shorter run.

At 2 fF with the two-segment pin model the ratio is 4.39, which meets the requirement. At 2 fF with the π pin model the ratio is 4.68, which meets the requirement.

## The fixture's nets

The table gives the two-segment pin model. A pin model of "π for two-segment" means that the two-segment fit failed and the π model stood in.

| net | nodes | pin model | Jetra (ms) | ngspice analysis (ms) | ngspice process (ms) | ratio | worst delay difference (%) |
|---|---|---|---|---|---|---|---|
| `fixture/_00_` | 3 | two-segment | 2.609 | 0.628 | 15.061 | 0.24 | +0.01 |
| `fixture/_01_` | 2 | two-segment | 1.671 | 0.615 | 13.904 | 0.37 | +0.02 |
| `fixture/_02_` | 2 | two-segment | 1.801 | 0.598 | 14.018 | 0.33 | +0.02 |
| `fixture/_03_` | 2 | π for two-segment | 1.522 | 0.599 | 13.803 | 0.39 | +0.05 |
| `fixture/_04_` | 3 | two-segment | 4.989 | 0.625 | 14.071 | 0.13 | +0.01 |
| `fixture/_05_` | 2 | π for two-segment | 1.498 | 0.614 | 14.176 | 0.41 | -0.01 |
| `fixture/_06_` | 2 | two-segment | 1.622 | 0.612 | 14.116 | 0.38 | -0.02 |
| `fixture/_07_` | 2 | π for two-segment | 1.480 | 0.596 | 14.088 | 0.40 | +0.00 |
| `fixture/_08_` | 8 | two-segment | 6.644 | 1.544 | 15.431 | 0.23 | +0.00 |
| `fixture/_09_` | 6 | two-segment | 5.294 | 0.733 | 14.600 | 0.14 | +0.00 |
| `fixture/_10_` | 6 | two-segment | 6.569 | 1.459 | 15.710 | 0.22 | +0.01 |
| `fixture/_11_` | 2 | two-segment | 1.655 | 0.616 | 14.289 | 0.37 | -0.01 |
| `fixture/_12_` | 2 | two-segment | 1.675 | 0.630 | 14.284 | 0.38 | +0.02 |
| `fixture/_13_` | 4 | two-segment | 3.970 | 0.770 | 14.432 | 0.19 | +0.02 |
| `fixture/_14_` | 2 | π for two-segment | 1.328 | 0.612 | 19.080 | 0.46 | -0.00 |
| `fixture/_15_` | 4 | two-segment | 3.787 | 0.662 | 13.113 | 0.17 | +0.00 |
| `fixture/_16_` | 2 | π for two-segment | 1.627 | 0.637 | 13.426 | 0.39 | -0.01 |
| `fixture/_17_` | 2 | π for two-segment | 1.373 | 0.555 | 13.883 | 0.40 | +0.03 |
| `fixture/net1` | 4 | two-segment | 3.026 | 0.624 | 13.481 | 0.21 | -0.00 |
| `fixture/net2` | 4 | two-segment | 3.203 | 0.593 | 13.437 | 0.19 | -0.00 |
| `fixture/net3` | 2 | π for two-segment | 1.339 | 0.552 | 12.972 | 0.41 | +0.01 |
| `fixture/net4` | 4 | two-segment | 2.828 | 0.621 | 13.246 | 0.22 | +0.00 |
| `fixture/net5` | 4 | two-segment | 2.996 | 0.587 | 13.263 | 0.20 | +0.00 |
| `fixture/net6` | 8 | two-segment | 6.209 | 1.385 | 14.044 | 0.22 | +0.00 |
| `fixture/net7` | 2 | π for two-segment | 1.427 | 0.548 | 13.317 | 0.38 | +0.01 |
| `fixture/net8` | 4 | two-segment | 3.698 | 0.611 | 13.219 | 0.17 | +0.00 |
| `fixture/clk` | 3 | two-segment | 1.849 | 1.046 | 13.611 | 0.57 | +0.00 |
| `fixture/compare\.equal` | 2 | π for two-segment | 1.299 | 0.385 | 9.821 | 0.30 | -0.00 |
| `fixture/compare\.greater` | 2 | two-segment | 1.746 | 0.623 | 13.302 | 0.36 | +0.02 |
| `fixture/compare\.less` | 2 | π for two-segment | 1.704 | 0.625 | 14.166 | 0.37 | +0.01 |
| `fixture/net9` | 2 | two-segment | 1.806 | 0.608 | 13.676 | 0.34 | +0.01 |
| `fixture/net10` | 2 | π for two-segment | 1.314 | 0.527 | 13.095 | 0.40 | +0.01 |
| `fixture/net11` | 2 | two-segment | 1.006 | 0.501 | 13.643 | 0.50 | -0.00 |
| `fixture/a[0]` | 2 | π for two-segment | 1.020 | 0.373 | 9.526 | 0.37 | +0.01 |
| `fixture/a[1]` | 2 | π for two-segment | 0.940 | 0.378 | 9.638 | 0.40 | -0.00 |
| `fixture/a[2]` | 2 | two-segment | 1.828 | 0.374 | 9.559 | 0.20 | +0.01 |
| `fixture/a[3]` | 2 | π for two-segment | 1.737 | 0.385 | 11.773 | 0.22 | +0.01 |
| `fixture/b[0]` | 2 | π for two-segment | 1.519 | 0.547 | 13.163 | 0.36 | +0.02 |
| `fixture/b[1]` | 3 | two-segment | 2.284 | 0.535 | 12.442 | 0.23 | +0.00 |
| `fixture/b[2]` | 2 | two-segment | 1.531 | 0.519 | 12.650 | 0.34 | -0.00 |
| `fixture/b[3]` | 2 | two-segment | 1.558 | 0.519 | 13.597 | 0.33 | +0.02 |
| `fixture/equal` | 3 | two-segment | 3.044 | 0.391 | 10.647 | 0.13 | -0.00 |
| `fixture/greater` | 3 | two-segment | 6.687 | 0.633 | 12.730 | 0.09 | +0.00 |
| `fixture/less` | 3 | two-segment | 1.472 | 0.417 | 9.661 | 0.28 | +0.00 |
| `fixture/clknet_0_clk` | 6 | two-segment | 20.317 | 0.427 | 10.198 | 0.02 | +0.00 |
| `fixture/clknet_1_0__leaf_clk` | 4 | two-segment | 3.888 | 0.654 | 14.175 | 0.17 | +0.01 |
| `fixture/clknet_1_1__leaf_clk` | 4 | two-segment | 3.543 | 0.679 | 14.410 | 0.19 | -0.00 |

## Reader and moments

The benchmark also reads the fixture's SPEF and computes every net's tree, moments, π models, Elmore delays and two-segment model 100 times, each sink at 1.5 fF.

| step | figure |
|---|---|
| reading 47 nets | 0.062 s |
| trees, moments and models | 36737 nodes a second |

