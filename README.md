# Jetra

Jetra is a stage delay calculator for RC nets driven by standard cells. It runs as a Tcl 8.6 package inside OpenSTA's `sta` and computes sink delays and slews with the exponential delay metric. Its driving cells are the project's own sky130 cells, written as transistor netlists and characterised with ngspice into NLDM Liberty.

This release holds the characteriser and the six driving cells, `sky130_fd_sc_hd__inv_1`, `inv_2`, `inv_4`, `inv_8`, `nand2_1` and `a21oi_1`, at the typical corner. It writes the Liberty `build/lib/jetra_sky130_tt_025C_1v80.lib`, a side table of 10-90 output slews and output tails beside it, and a Verilog model of each cell in `build/verilog/`. A 4-bit magnitude comparator in `designs/` is mapped onto the Liberty by Yosys and proved equal to its RTL. `make peer` characterises the same cells with CharLib and compares the two libraries. Of the calculator, the package `jetra/` holds the SPEF reader, the RC trees and their admittance moments, π models, Elmore delays and two-segment driver-pin models, the exponential delay metric, the table lookup and the driver model fitted from the tables. `study/generate.tcl` writes the committed test cases and the driver model's fit set, and `study/reference.tcl` runs them in ngspice as the reference for every accuracy figure. The driver model is played back in ngspice and held to 5% of the transistor runs for every driving cell but `inv_8`, which Jetra refuses as a driver until its model passes. In `sta`, Jetra computes every net of a linked design from its SPEF and SDC, prints each net's per-sink table and writes SDF that `read_sdf` reads back, as described under [Computing a design in sta](#computing-a-design-in-sta). The whole study, its accuracy gates and the timed paths are not built yet, and each stands as a row of `signoff/pending`.

## What you need

| tool | used for |
|---|---|
| `tclsh` 8.6 with tcllib | the characteriser and the tests |
| `ngspice` 45 | every simulation |
| the sky130A kit under `$PDK_ROOT` | device models and the header of the kit's Liberty |
| `sta` (OpenSTA) and `yosys` | read the Liberty during sign-off, and `yosys` maps the comparator and proves it |
| `signoff` | the project's sign-off command |
| `make`, `stdbuf` (coreutils) | the two commands and the runner |
| `python3` with `venv` and `pip` | only `make peer`, which installs CharLib and PySpice from PyPI |

The project needs `signoff`. Only its last line `SIGNOFF PASS` means that the Liberty is signed off. `SIGNOFF OPEN`, `PARTIAL` and `FAIL` do not.

The package `tcllib-critcl` makes cache keys about 200 times faster to hash. `make` installs it with `apt-get` where it can, and runs without it otherwise.

## Running

You set up and run everything with two commands from the project's root.

| command | does |
|---|---|
| `make` | checks the tools and characterises the library and its side table into `build/lib/` |
| `make test` | builds the library if needed, runs the CI sample's reference runs and its ideal-source study, then runs `tests/all.tcl`, which ends with `N passed, N failed` |

`make signoff` runs `signoff run signoff/jetra.toml` on the built library. `make cases` writes the committed test cases, the fit set and the comparator's parasitics again, as described under [Test cases](#test-cases) and [Mapping a design](#mapping-a-design). `make study` runs every committed case and the fit set in ngspice, as described under [Reference runs](#reference-runs), and writes the reports of the [ideal-source study](#ideal-source-study) and the [driver-model playback](#driver-model-playback). `make bench` times the EDM pass against ngspice on the routed fixture and every committed case and writes `doc/bench.md`, as described under [Speed](#speed). `make peer` characterises the cells with CharLib as well and compares the two libraries, as described under [Peer characterisation](#peer-characterisation). `make map` maps the comparator again onto the committed Liberty, as described under [Mapping a design](#mapping-a-design). `make JOBS=N` sets the number of ngspice processes that run at once. It defaults to the number of cores. The Makefile sets `PDK_ROOT` to `/opt/pdk` where you have not set it.

A second `make` on an unchanged tree simulates nothing. Every point's measurements are kept under `build/cache/char/`, so the characteriser finds each of them again, and `make` itself sees the library as up to date.

You can also run the characteriser directly, with `PDK_ROOT` set.

| option of `tclsh char/characterise.tcl` | meaning |
|---|---|
| `-jobs N` | ngspice processes at once |
| `-cells LIST` | characterise only these cells of `char/cells.tcl` |
| `-out FILE` | write the Liberty here instead of `build/lib/`, and the side table beside it |
| `-verilog DIR` | write the Verilog models here instead of `build/verilog/` |
| `-cache DIR`, `-runs DIR` | the measurement cache and the run folders |
| `-cached-only` | fail instead of simulating a point that the cache lacks |

## How the library is made

Each cell is a netlist in `cells/` written from `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`, with the ports in the kit's order and the drain and source areas and perimeters of the kit's xschem device symbols. `char/cells.tcl` gives each cell's inputs and Liberty function. The arcs, their timing senses and the side input levels that sensitise them follow from the function alone.

| cell | function | devices (W/L in um) |
|---|---|---|
| `sky130_fd_sc_hd__inv_1` | `Y = !A` | nfet 0.65/0.15, pfet 1.00/0.15 |
| `sky130_fd_sc_hd__inv_2` | `Y = !A` | nfet and pfet of 2 fingers of the `inv_1` sizes |
| `sky130_fd_sc_hd__inv_4` | `Y = !A` | nfet and pfet of 4 fingers |
| `sky130_fd_sc_hd__inv_8` | `Y = !A` | nfet and pfet of 8 fingers |
| `sky130_fd_sc_hd__nand2_1` | `Y = !(A & B)` | series nfets 0.65/0.15 with A next to Y, parallel pfets 1.00/0.15 |
| `sky130_fd_sc_hd__a21oi_1` | `Y = !((A1 & A2) \| B1)` | series nfets 0.65/0.15 for A1 (next to Y) and A2 beside an nfet for B1, parallel pfets 1.00/0.15 for A1 and A2 in series with a pfet for B1 |

The inverters write their fingers as one device with `nf` fingers, so a diffusion that two fingers share is counted once. The NAND2's and the AOI21's devices each carry their own diffusion, as a schematic netlist of the kit does.

The characteriser reads the units, thresholds, derate, nominal conditions, operating conditions and `default_max_transition` from the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` and writes them unchanged into its own header. It also copies the kit's voltage maps of the four supplies that the cells use, `VGND`, `VNB`, `VPB` and `VPWR`. The input edge is a straight ramp whose full swing lasts the 20-80 slew divided by 0.6.

A chain is one input pin, output pin, output edge and side state of a cell. Each chain runs as one ngspice process per pass, from the deck template `char/templates/arc.sp`, which loads the models once and loops over its points with `alter`, `tran`, `meas` and `echo`. Every transient sets its stop time and maximum step from the input ramp and the load's time constant. A point whose transient aborts runs once more with a step four times smaller, and a point that aborts twice, a failed measure, an error line or a missing result stops the run with the cell, arc and point named.

| Liberty item | measured as |
|---|---|
| `cell_rise`, `cell_fall` | input crossing `input_threshold_pct` to output crossing `output_threshold_pct` |
| `rise_transition`, `fall_transition` | output between the slew thresholds, divided by `slew_derate_from_library` |
| `rise_capacitance`, `fall_capacitance` | charge into the pin over the swing, at the middle slew of the first grid and the lightest load |
| `capacitance` | the mean of the two |
| `timing_sense` | from the function |
| `max_capacitance` | the largest load at which the transition stays within `default_max_transition` |

The search for `max_capacitance` simulates every chain at the first and last grid slew. Its first pass spans 0.5 fF to 10 pF, and each of its three passes takes 20 loads between the ends of the bracket, so the bracket ends under 0.2% wide. The written value is the bracket's lower end.

Each table starts on a 7 by 7 grid, geometric in `input_net_transition` from 0.01 ns to `default_max_transition` and in `total_output_net_capacitance` from 0.5 fF to `max_capacitance`. Every pass simulates the midpoint of each interval along each axis and the centre of each cell of the table. An interval whose midpoint misses bilinear interpolation by more than 1% or 0.5 ps, whichever is larger, is split in half. A centre that misses where neither of its intervals split splits both. Splitting stops after three passes. A grid that still split in the third pass is then checked once more at every midpoint and centre, without splitting, so that every written table has been checked against the bound. The Liberty's header comment lists each table's size, the points added, the checks of the written grid that still miss and the worst of them.

A point's cache key is the SHA-256 of the deck header, the cell netlist, the point's lines under both step settings, `.spiceinit`, `ngspice --version`, the `ngspice` executable, the model files that the `tt` section includes and the kit's `nodeinfo.json`. A change to any of them simulates the point again. The project's own folder is not in the key, so a copy of the project finds the same entries.

## Side states

An arc of a multi-input cell is simulated at every side state that makes it sensitive, that is every level of the other inputs at which the output follows the pin. The characteriser finds these states from the function.

| arc | side states simulated |
|---|---|
| NAND2 `A` to `Y` | `B` high |
| NAND2 `B` to `Y` | `A` high |
| AOI21 `A1` to `Y` | `A2` high, `B1` low |
| AOI21 `A2` to `Y` | `A1` high, `B1` low |
| AOI21 `B1` to `Y` | `A1` and `A2` low, `A1` high alone, `A2` high alone |

Each state of an arc and edge runs as a chain of its own. The arc's table holds, at every point, the largest delay over its states, and its transition table and its 10-90 side table likewise hold their largest values, each taken on its own. The splitting rule and its final check work on these slowest values, so a grid is split where the slowest state changes. The pin capacitances are the largest over the states too. The tables carry no `when`, and signoff's `arcs` check requires such a table to give the slowest state that it allows. The Liberty's header comment gives the number of states of each table.

## The 10-90 side table

The Liberty holds output slews only between its own thresholds, 20% and 80%. The calculator also needs the 10-90 slew, which cannot be derived from the 20-80 one, and the output's tail, so the characteriser writes the 10% to 90% time and the 50% to 90% time of every table point, from the same runs, into `build/lib/jetra_sky130_tt_025C_1v80.slew_10_90.tcl`. The file is a Tcl dict after its comment lines.

| key | holds |
|---|---|
| `library`, `time_unit`, `capacitive_load_unit` | the Liberty's name and units |
| `liberty_sha256` | the SHA-256 of the Liberty written from the same runs |
| `slew_lower_threshold_pct`, `slew_upper_threshold_pct` | 10 and 90 |
| `tail_lower_threshold_pct`, `tail_upper_threshold_pct` | 50 and 90 |
| `cells` | cell, output pin, related pin, then `rise_transition` and `fall_transition`, the 10-90 slews, and `rise_tail` and `fall_tail`, each a dict of `index_1`, `index_2` and `values` |

The tail is the output's time from its 50% crossing, the Liberty's output threshold, to 90% of its swing, measured in the same runs. The driver model's tail rule for `Rd` takes its slope against load. Each table has the indexes of the Liberty's transition table of the same cell, pins and edge, and its values are in the library's time unit, not derated. `::jetra::side::read` in `jetra/side.tcl` reads the file and fails on a garbled dict, an unknown or repeated key, a missing table, a row that does not fit its indexes, other thresholds and a value at or below zero. `::jetra::side::open` also converts the tables to seconds and farads and refuses a side table whose `liberty_sha256` is not that of the Liberty read, since it is from another build.

## Verilog models

The characteriser writes a Verilog model of each cell into `build/verilog/CELL.v`, and the committed copies are in `lib/verilog/`. A model has the cell's signal ports in netlist order, without the supplies, an `assign` of the Liberty function, and a `specify` block with one path for each timing arc. The function is written with Verilog's `!`, `&&` and `||`, which bind after `^` as Liberty's operators do, where Verilog's `&` would bind before it.

Each path's rise and fall delays are one stated entry of the arc's `cell_rise` and `cell_fall` tables, the entry at the middle point of the starting 7 by 7 grid on each axis. That point is an `input_net_transition` of 0.122474 ns and the `total_output_net_capacitance` that lies geometrically midway between 0.5 fF and the output's `max_capacitance`. Splitting only adds points, so every table of the output holds it. The delay is written exactly as the Liberty writes the entry, and each model's header comment names the point. Signoff's `liberty` check requires each `specify` delay to lie within its tables' range, and `verilog-built-entries` in `tests/verilog.test` finds each delay in its table and requires that it stands at the stated point and nowhere else.

## Mapping a design

`designs/comparator/comparator.v` is a 4-bit magnitude comparator with the outputs `greater`, `equal` and `less`. The Yosys script `designs/comparator/map.ys` reads it, runs `synth -flatten` and maps it with `abc -liberty` onto the committed sample `lib/jetra_sky130_tt_025C_1v80.lib`, then writes the mapped netlist `designs/comparator/comparator.mapped.v`, which is committed. `make map` runs the script again.

ABC's default script for a Liberty maps with `&nf`, which crashed with a segmentation fault on this library. It crashed in the same way on the kit's own Liberty limited to `inv_1`, `nand2_1` and `a21oi_1`, and ran once the kit's `buf_1` was added, so the cause appears to be the missing buffer. The script therefore passes ABC its default script with `map` in place of `&nf`.

Yosys 0.69 keeps ABC's converted copy of a Liberty under `TMPDIR`, keyed by the file's path alone. After a cell of a library was renamed in place, ABC still mapped onto the old name. `make map` and the tests therefore give each Yosys run a fresh `TMPDIR` of its own.

The counts below are those of the committed netlist, which `make map` wrote and `mapping-again` in `tests/mapping.test` writes again on every test run.

| cell | instances in the mapped comparator |
|---|---|
| `sky130_fd_sc_hd__inv_1` | 16 |
| `sky130_fd_sc_hd__nand2_1` | 17 |
| `sky130_fd_sc_hd__a21oi_1` | 3 |
| all | 36 |

The generator gives every net of the mapped comparator an RC tree of the `met1` workload and writes `designs/comparator/comparator.spef` and `designs/comparator/comparator.sdc`, both committed. The command is in the `cases` target of the Makefile and in the first line of each file.

```
tclsh study/generate.tcl -design designs/comparator/comparator.mapped.v -top comparator -seed 4181 -out designs/comparator
```

After one `srand` of the seed, the nets are drawn in sorted order. Each net's tree is drawn as a case's is, and its total load logarithmically between its sinks on the shortest wire and half of its driver's `max_capacitance`, so that the slews along a path stay inside the tables. An input port is an ideal ramp with no limit of its own, so its nets take the least `max_capacitance` of the library's cells, that of `a21oi_1`. Each input port gets a `set_input_transition` drawn logarithmically inside the tables' slew range, and each output port a `set_load` of one input pin of the library drawn at random. The 44 nets have 168 nodes and 62 sinks, and their loads lie between 0.015 and 0.455 of their limits. `generate.test` writes both files again and compares them byte for byte, and requires OpenSTA to read the SPEF with no error or warning, every net annotated and every net's wire capacitance within 0.1% of Jetra's reader.

The cells have no layout, so the Liberty gives them no `area`. `tests/mapping.test` reads the mapped netlist with Yosys against the Liberty and fails on any cell type that the Liberty lacks. It then proves the netlist equal to the RTL with a miter and Yosys's SAT solver, with the cells' functions taken from the Verilog models in `lib/verilog/`, and maps the RTL again to check that the committed script gives the committed netlist.

## Computing a design in sta

Jetra computes every net of a linked design in `sta`. You read the Liberty, the netlist and the SDC as you would for OpenSTA, load the package, and give Jetra the SPEF with its own reader. `jetra_calc` then computes the nets in topological order, each net from the slews that Jetra computed at its driver's inputs. `jetra_write_sdf` writes the delays as SDF, which `read_sdf` gives back to OpenSTA's timing.

| command | does |
|---|---|
| `jetra_read_spef FILE ?-coupling_reduction_factor F?` | reads the RC trees of the nets, with each coupling capacitor grounded and scaled by `F`, 1.0 unless you give another, as `read_spef` does |
| `jetra_calc ?-nets NETS? ?-driver_model pi\|two_segment?` | computes every net, or the nets given, with the driver pin's downstream as its π model or its two-segment model, `two_segment` unless you give another |
| `jetra_write_sdf FILE ?-digits N?` | writes an `IOPATH` for every arc of every driving cell and an `INTERCONNECT` for every sink, with 6 decimals unless you give another count |
| `jetra_report_net NET ?-digits N?` | prints the per-sink table of one net, with 4 decimals unless you give another count |

The commands are declared as OpenSTA declares its own, so `help jetra_calc` prints the usage and `jetra_report_net NET > FILE` writes into a file. They are defined in `::sta` and imported into the global namespace when the package loads, since OpenSTA imports its own commands at start-up, before any package.

The session below reads the comparator with the library that `make` builds, computes it and reads the SDF back. A script gave `sta` the commands one by one, printed each after a `%`, and printed below it what the command printed and returned.

```
% lappend auto_path .
% package require jetra
0.1
% read_liberty build/lib/jetra_sky130_tt_025C_1v80.lib
1
% read_verilog designs/comparator/comparator.mapped.v
1
% link_design comparator
1
% read_sdc designs/comparator/comparator.sdc
% jetra_read_spef designs/comparator/comparator.spef
jetra_read_spef: 44 nets from designs/comparator/comparator.spef
% time {jetra_calc}
jetra_calc: 44 nets of 168 nodes computed
7087087 microseconds per iteration
% jetra_write_sdf build/comparator.sdf
% read_sdf build/comparator.sdf
1
% report_annotated_delay
                                                          Not   
Delay type                        Total    Annotated   Annotated
----------------------------------------------------------------
cell arcs                            59          59           0
internal net arcs                    42          42           0
net arcs from primary inputs         17          17           0
net arcs to primary outputs           3           3           0
----------------------------------------------------------------
                                    121         121           0
% jetra_report_net greater
Net greater
Driver _68_/Y (sky130_fd_sc_hd__nand2_1), wire from the SPEF
Times in 1e-09 s, capacitances in 1e-12 F

Arc A to Y, output fall, input slew 0.2485
Source Rd 3361.3 ohm, tr 0.0744, t0 0.0682, two_segment pin model
Effective capacitance for the delay 0.0120, the 20-80 slew 0.0121, the 10-90 slew 0.0121
pin                  load         interconnect      stage  slew 20-80  slew 10-90   EDM 20-80   EDM 10-90
_68_/Y               driver                        0.1627      0.1265      0.1923      0.1266      0.1976
greater              0.0086 port        0.0004     0.1631      0.1265      0.1923      0.1266      0.1976

Arc A to Y, output rise, input slew 0.2544
Source Rd 4168.1 ohm, tr 0.0799, t0 0.0701, two_segment pin model
Effective capacitance for the delay 0.0120, the 20-80 slew 0.0121, the 10-90 slew 0.0121
pin                  load         interconnect      stage  slew 20-80  slew 10-90   EDM 20-80   EDM 10-90
_68_/Y               driver                        0.1780      0.1424      0.2206      0.1425      0.2217
greater              0.0086 port        0.0004     0.1784      0.1424      0.2206      0.1425      0.2217

Arc B to Y, output fall, input slew 0.3095
Source Rd 3357.5 ohm, tr 0.0725, t0 0.0770, two_segment pin model
Effective capacitance for the delay 0.0120, the 20-80 slew 0.0121, the 10-90 slew 0.0121
pin                  load         interconnect      stage  slew 20-80  slew 10-90   EDM 20-80   EDM 10-90
_68_/Y               driver                        0.1700      0.1243      0.1882      0.1243      0.1939
greater              0.0086 port        0.0004     0.1704      0.1243      0.1882      0.1243      0.1939

Arc B to Y, output rise, input slew 0.1496
Source Rd 4676.2 ohm, tr 0.0589, t0 0.0511, two_segment pin model
Effective capacitance for the delay 0.0120, the 20-80 slew 0.0121, the 10-90 slew 0.0121
pin                  load         interconnect      stage  slew 20-80  slew 10-90   EDM 20-80   EDM 10-90
_68_/Y               driver                        0.1478      0.1253      0.1953      0.1254      0.1940
greater              0.0086 port        0.0004     0.1481      0.1253      0.1953      0.1254      0.1940
```

In that run, on a clean clone of commit `b2d1a1c` with `sta` pinned to one core while a CI run of the same commit used two others, `jetra_calc` computed the comparator's 44 nets of 168 nodes, 134 stages of an arc and an edge, in 7.09 s. Two more runs of the same session took 7.61 s and 7.94 s. It is a measured figure, not a test.

### Inputs

Jetra reads every Liberty that `sta` has read, with the side table that the characteriser wrote beside it, `NAME.slew_10_90.tcl` beside `NAME.lib`. A Liberty without its side table, or with one written for another Liberty, is an error.

| net | how Jetra drives and loads it |
|---|---|
| driven by a cell | every timed arc of the cell whose input is not constant, from the 20-80 slew that Jetra computed at that input for the edge that the arc's `timing_sense` gives |
| driven by an input port | an ideal ramp of the port's `set_input_transition` |
| loading an output port | the port is a sink of its `set_load`, pin and wire, or of none |
| a tie net, or one whose pins the constants fix | left out, as OpenSTA leaves it out, and named by `jetra_calc` |
| in the netlist and not in the SPEF | computed without wire, with every sink at the driver pin, and named by `jetra_calc` |

Jetra reads the nets of the top level only, so the netlist must be flat, as a mapped netlist is. A hierarchical netlist has not been tried. OpenSTA holds the transitions and loads in single precision, and Jetra rounds each to seven digits. OpenSTA gives a transition that was never set as zero, so a zero transition counts as none. `jetra_calc -nets` computes the nets given and takes the slews at their drivers' inputs from an earlier `jetra_calc` of the same design, and a `jetra_read_spef` drops the earlier results.

Every fault below is an error that names the net, and `jetra_calc` then keeps no results, so `jetra_write_sdf` writes nothing.

| fault | error |
|---|---|
| an input port without a transition at an edge | the net, the port and the edge |
| a net with loads and no driver | the net and its loads |
| a net with two drivers | the net and its drivers |
| a SPEF net that the netlist lacks, or a SPEF net whose pins are not the netlist's | the net, and both lists of pins |
| a sink without capacitance in the Liberty | the net, the sink, the cell and its pin |
| a driving cell that Jetra refuses, such as `sky130_fd_sc_hd__inv_8` | the net, the arc, the edge and the cell with its measured figure |
| a net whose driver's input has no computed slew, after `jetra_calc -nets` | the net, the pin and the net that feeds it |
| a `set_driving_cell` or `set_drive` | the command, since Jetra drives an input port as an ideal ramp |
| an arc that is `non_unate` or has no `timing_sense` | the net, the cell and its pins |
| nets that feed each other through their cells | the nets of the loop and those after it |

### Results

For each net, driving arc and output edge, Jetra fits the driving cell as an exponential source behind `Rd`, as described under [Driver model](#driver-model), and runs the exponential delay metric from that source over the tree. An input port's net is driven by the exponential of the same 20-80 time, `tr` the transition over ln 4, at the port itself.

| result | value |
|---|---|
| driver-pin delay | the source's start `t0` after the input's 50% crossing, plus the pin's 50% crossing in EDM, which is the cell arc of the SDF's `IOPATH`. It is zero at an input port |
| interconnect delay | from the driver pin's 50% crossing to the sink's, in EDM |
| stage delay | from the driver's input 50% crossing to the sink's, the driver-pin delay plus the interconnect delay |
| 20-80 and 10-90 slew | the driver pin's slew and the slew of EDM's step response of the wire at the sink, added in quadrature. The pin's slew is the Liberty's 20-80 and the side table's 10-90 at their own effective capacitances, or an input port's ramp |
| EDM 20-80 and 10-90 | the slews of EDM's own waveform at the sink, kept beside the others until the study chooses between them |

The exponential source fixes the driver pin's delay but not the shape of its edge, which is why a sink's slew takes the tables' slew at the pin and adds the wire's own. The next cell's arc reads the worst 20-80 slew at its input over the arcs of the net before it, since the Liberty's `input_net_transition` is the slew between its 20% and 80% thresholds. The per-sink table also prints each arc's fitted `Rd`, `tr`, `t0` and pin model, its three effective capacitances, and each table that a query left.

The SDF follows IEEE 1497, with `(rise) (fall)` values in the Liberty's time unit, each a `min:typ:max` triple of one value. An `INTERCONNECT` cannot depend on the driving arc, so it holds the largest of the arcs' values. SDF has no slew construct, so the slews stay in the per-sink table. Jetra builds the whole text before it writes, then writes it to a temporary file beside the target and renames that onto it. An error therefore leaves an earlier file of the same name as it was.

`sta.test` runs the commands in `sta` on the comparator and on the committed case `met1/s03_907919_light_fast`. After `read_sdf`, `report_annotated_delay` shows all 59 cell arcs and all 62 interconnects of the comparator annotated, and the arrival at `greater` that `report_checks` gives is the sum of the SDF's values along its path within 1e-6 ns. It is also the sum of Jetra's own stage delays along the path, within 0.5e-6 ns for each value that the SDF rounds plus 1e-6 ns, since an `INTERCONNECT` holds the largest value over its driver's arcs. `stage-quadrature-hand` and `stage-quadrature-transistor` in `stage.test` hold the far sink's 10-90 slew of `met1/s03_907919_light_fast` to a hand calculation of the quadrature within 0.1% and to the transistor run within 10%, at both edges. The study's bounds on delays and slews are not built yet.

## The calculator's numerical core

`jetra/` is a Tcl package, `package require jetra` with `jetra/` on `auto_path`, that runs in plain `tclsh`. The parts below call no `sta` command. Only `jetra/sta.tcl` does, which gathers the linked design from `sta` and defines the commands, and the package loads it only inside `sta`.

| file | does |
|---|---|
| `jetra/spef.tcl` | `::jetra::spef::read FILE ?COUPLING?` reads IEEE 1481 SPEF as OpenROAD writes it, into seconds, farads and ohms |
| `jetra/tree.tcl` | `::jetra::tree::build NAME NET PINS EDGE` gives the RC tree of a net, rooted at its driver |
| `jetra/moments.tcl` | `::jetra::moments::compute TREE` gives every node's moments `y1` to `y4`, π model and Elmore delay, and `::jetra::moments::two_segment` fits the two-segment model to four moments |
| `jetra/liberty.tcl` | `::jetra::liberty::library FILE` reads a Liberty's tables with the file's SHA-256, and `::jetra::liberty::resistance` gives an edge's `Rd` from its transition table for the generator and the ideal-source runs |
| `jetra/side.tcl` | `::jetra::side::open FILE LIBRARY` reads the side table of 10-90 slews and tails written with that Liberty |
| `jetra/table.tcl` | `::jetra::table::lookup TABLE SLEW LOAD WHERE` interpolates a table, and extrapolates outside it |
| `jetra/response.tcl` | the exact response of a two-segment network, a leaf or the driver pin to a sum of exponentials |
| `jetra/reduce.tcl` | `::jetra::reduce::fit WAVEFORM WHERE` reduces a response to two exponentials by least squares |
| `jetra/crossing.tcl` | `::jetra::crossing::find WAVEFORM LEVEL WHERE` gives the time at which two exponentials cross a level |
| `jetra/edm.tcl` | `::jetra::edm::pass TREE MOMENTS RD TR MODEL` runs the exponential delay metric over a tree |
| `jetra/driver.tcl` | `::jetra::driver::fit TABLES ARC EDGE SLEW MOMENTS MODEL RULE WHERE` fits the driving cell as an exponential source behind `Rd` |
| `jetra/stage.tcl` | `::jetra::stage::cell` and `::jetra::stage::port` give a net's stage at one arc and edge, the driver pin's delay and slews and every sink's delays and slews |
| `jetra/design.tcl` | `::jetra::design::calculate DESIGN LIBRARY SPEF` computes the nets of a design in topological order, and `::jetra::design::library` reads the Liberty files with their side tables |
| `jetra/sdf.tcl` | `::jetra::sdf::write FILE DESIGN RESULTS UNIT DIGITS` writes the SDF |

The reader takes the header with `*T_UNIT`, `*C_UNIT`, `*R_UNIT`, `*L_UNIT`, the divider and delimiter, `*NAME_MAP`, `*PORTS`, and each `*D_NET` with its `*CONN`, `*CAP` and `*RES`. A coupling capacitor is grounded at its node on the net and multiplied by a coupling factor, 1.0 unless you give another, as OpenSTA's `read_spef -coupling_reduction_factor` does. A net's driver is a cell output or an input port, and its sinks are cell inputs and output ports. Every fault below is an error that names the file and line, and the reader then gives nothing for the file.

| fault | error |
|---|---|
| a file that ends inside a `*D_NET` | the file ends inside it without `*END` |
| a header without `*T_UNIT`, `*C_UNIT` or `*R_UNIT`, or a unit outside the standard's | the missing or unknown unit |
| a line that fits no statement of its section | cannot parse the line |
| a `*NAME_MAP` index that the map lacks | the index |
| a resistance of zero or less, a negative capacitance | the value |
| resistors that close a loop, a node that no resistor joins to the driver | the net and node |
| a `*D_NET` total more than 0.1% from the sum of its capacitors | both values |
| a net with no driver or with two | the net and its drivers |

The tree builder adds each sink pin's capacitance for the edge from a table that you pass in, `{PIN {rise C fall C}}`, in which an output port is a sink like any pin. A sink that the table lacks is an error.

The moments follow from the leaves to the root. A node's admittance is its own capacitor plus each child's admittance seen through the child's resistor, and parallel branches add moment by moment. With `a1` to `a4` the moments behind a resistor `R`, the moments in front of it are as follows.

| moment | in front of `R` |
|---|---|
| `y1` | `a1` |
| `y2` | `a2 - R a1^2` |
| `y3` | `a3 - 2 R a1 a2 + R^2 a1^3` |
| `y4` | `a4 - R (2 a1 a3 + a2^2) + 3 R^2 a1^2 a2 - R^3 a1^4` |

Each node's π model is `Cfar = y2^2/y3`, `Cnear = y1 - Cfar` and `R = -y3^2/y2^3`. A node whose downstream has no resistance has `y2 = y3 = 0` and is marked as a leaf. A `Cnear` within 1e-9 of `y1` of zero is taken as zero, which happens at a node without its own capacitor whose downstream has a single time constant. Any other non-positive element is an error that names the net and node. A node's Elmore delay is its parent's plus its resistor times `y1` at the node.

The two-segment model of the driver pin is `R1` in series, then `C1` to ground, then `R2` and `C2`. Matching its four moments to `y1` to `y4` gives `R1 = (y3^2 - y2 y4) / (y1^2 y4 - 2 y1 y2 y3 + y2^3)`. With `u = -y2 - R1 y1^2` and `v = y3 + 2 R1 y1 y2 + R1^2 y1^3`, it gives `C2 = u^2/v`, `R2 = v^2/u^3` and `C1 = y1 - C2`. These were derived again from the admittance of the network, since the thesis's copy garbles them. A fit with an element of zero or less is returned as failed with its values, and the π model stands for that net. A downstream that is one π model already, such as one resistor between two capacitors, gives `R1` within rounding of zero and is reported so.

### The exponential delay metric

The exponential delay metric (EDM) of the exponential delay model thesis drives each node of a tree with the reduced waveform of its parent. Every formula below was derived again from the circuit, since the thesis's copy garbles its equations, and each is checked against ngspice on the same small network.

A waveform is a list of terms `{a tau power}` whose power-0 coefficients sum to 1, the final value. t = 0 is the start of the source.

| term | value for t ≥ 0 |
|---|---|
| `{a tau 0}` | `a (1 - exp(-t/tau))`, and a step of height `a` where `tau` is 0 |
| `{a tau 1}` | `a (t/tau) exp(-t/tau)`, only where two time constants meet |

#### Responses

The two-segment network of the thesis's Figure 2.4 is `R1` from the input to node x, `C1` at x, and `R2` from x to `C2`. In the tree, `R1` is the branch resistor into x and `C1`, `R2` and `C2` are the π model of x's own moments, so they hold x's own capacitance. Its transfer function is `H(s) = (1 + s R2 C2) / (1 + s (R1 C1 + R2 C2 + R1 C2) + s^2 R1 C1 R2 C2)`. With the input term's time constant `b` and the network's poles, and `tz = R2 C2`, each pole `tau_k` of the `n` poles gets the coefficient `c_k = tau_k^(n-2) (tau_k - tz) / prod (tau_k - tau_i)`, and the coefficients sum to 1. Two input terms then give four exponentials.

| network | procedure | response |
|---|---|---|
| a node with a π model | `::jetra::response::segment INPUT R1 C1 R2 C2 WHERE` | four exponentials |
| a leaf, whose downstream is one capacitor | `::jetra::response::leaf INPUT R1 C1 WHERE` | three, written as four by halving the pole's term |
| the driver pin with its π model | `segment` with `Rd`, `Cnear`, `R` and `Cfar` | four |
| the driver pin with the two-segment model | `::jetra::response::tap INPUT RD MODEL WHERE` | four, the tap `(R1 v_source + Rd v_C1) / (Rd + R1)` |
| any of them from a step | an input of time constant 0 | the step response |

`C1 = 0`, a `Cnear` taken as zero, is the limit with one pole `(R1 + R2) C2` and the zero `R2 C2`, and its step response jumps by `R2 / (R1 + R2)`. An input time constant equal to a pole of the network, or two poles of the network within the same distance, is a removable singularity, at which the two coefficients grow without bound and cancel. Within a relative distance of 1e-5 the pair is therefore taken as the derivative of its divided difference at the midpoint of the two poles, a power-0 and a power-1 term, whose error is of the order of the squared distance. At the distance of 1e-5 the exact formula and the midpoint form differ by at most 1.7e-11 of the swing. An input time constant that meets both poles of the network is an error that names the node. The usual case, two input exponentials into two poles or a leaf with no two time constants within that distance, is written out once in `::jetra::response::usual`, term for term as the general path gives it, since the pass meets it at almost every node. A resistance or `C2` of zero or less, a `C1` below zero, input coefficients whose sum is more than 1e-6 from 1, and a negative time constant are errors that name the net and node.

#### Reduction

`::jetra::reduce::fit` fits `x1 (1 - exp(-t/y1)) + x2 (1 - exp(-t/y2))` with `x1 + x2 = 1` to a response by least squares over t from 0 to infinity (thesis Section 2.2.3). The error integral `E` is in closed form, since every product of two terms integrates to a power of `1 / (1/a + 1/b)`. `E` is quadratic in `x1`, so the fit takes `x1` at its best at every point, and only the two time constants remain.

| rule | value |
|---|---|
| initial guess | `y1` the largest and `y2` the smallest time constant of the response, the thesis's guess |
| Newton-Raphson | on the gradient of `E` in `y1` and `y2`, with the Hessian in closed form, at most 50 steps |
| a step that ends Newton as failed | one that leaves the region, or makes `E` grow by more than 1e-9 of its value plus the rounding of its sums |
| Newton's end accepted | where the Hessian is positive definite, or positive semidefinite within the rounding of `E`, or `E` is below 1e-13 of the largest time constant or its rounding |
| the region | `y1` at least 1.01 `y2`, the bound, and `y2` at least 1e-10 of the largest time constant, the floor |
| a second start | a descent from the response's two leading terms, the two time constants that carry the most area, taken where it ends lower |
| the fallback, where Newton from the guess fails | descents also from the guess and from the bound above it |
| the grid | the least `E` on a grid of both time constants, four points a decade, where no start ends at a minimum or the least `E` lies on the bound or the floor |
| the rounding of `E` | 1e-15 of the sums it is formed from |

A descent is Newton's method with a line search, projected onto the region. On the bound `y1` and `y2` move together, and on the floor only `y1` moves. A descent releases a constraint where it no longer holds `E` back, so the end is the least `E` along the bound or the floor where the minimum lies there. Where the Hessian is not positive definite, each eigenvalue is taken by its size, so that the step still leads downhill. A descent that comes within 0.01 of a minimum already found, in the logarithm of each time constant, ends there, since it would end in that minimum. Of all the ends that are minima, the fit takes the least `E`, and an end replaces an earlier one only where its `E` is lower by more than 1e-9 of itself and the rounding.

A step source behind `Rd` with the two-segment pin model passes `R1 / (Rd + R1)` of the step at once, so the pin's response jumps, and its best fit has `y2` tending to 0. The floor holds `y2` at 1e-10 of the largest time constant, which moves a crossing above the jump by about 1e-10 of that time constant, below 1e-6 of any delay above 1e-4 of it. A floor of 1e-7 moved the delay of the node after the pin of one chain of `edm-floor-chain` by 3.1e-6 of itself, a delay of 0.04 of the pin's largest time constant, and the floor of 1e-10 moves it by 3.1e-9. Such a fit has `floor` 1, as a fit on the bound has `bound` 1. A response that is one exponential is its own fit, with the method `exact`. Where no start ends at a minimum, the fit is an error that names the net, the edge, the input slew and the node, with Newton's end from the guess.

The fit gives a dict of `waveform`, `x1`, `y1`, `x2`, `y2`, `error` and `guess_error` (E at the fit and at the guess), `method` (`newton` from the guess, `leading` where the descent from the leading terms ended lower, `fallback` or `exact`), `bound`, `floor`, `newton_steps` and `fallback_steps`.

#### Changes of the fits

The reduction of commit `2ba2ea2` fitted with a bisection fallback and no floor. `study/refit.tcl` fits every node of every committed case and of the fit set with today's reduction, and fits the same response again with that commit's, from the ideal-source study's sources with each pin model, a step at the pin, and an exponential of 20 ps and a step behind 3 kΩ with each pin model, at both edges. `study/refit.py` evaluates `E` of both fits again in 50-digit arithmetic with the Python module `mpmath` and writes `doc/refit.md`, which lists every fit whose 50% crossing or slews moved by more than 1e-6, with both values of `E`.

| step | command |
|---|---|
| check out the earlier commit | `git worktree add /tmp/earlier 2ba2ea2` |
| fit in N parts, K from 0 to N - 1 | `tclsh study/refit.tcl -old /tmp/earlier -part K -parts N -out build/refit/changed.K.txt` |
| write the report | `python3 study/refit.py doc/refit.md 2ba2ea2 COMMIT DATE build/refit/changed.*.txt` |

The run of `study/refit.tcl` in six parts on the working tree that this repair was committed from, against commit `2ba2ea2`, compared 73,408 fits. Of them, 73,093 stayed within 1e-6 and 277 moved. Today's `E` is the lower in 276 of those, and in the other, `net:15` of `met1/s16_804791` rising from a step behind 3 kΩ with the two-segment model, the fit moved by 2.0e-6 with `E` of 7.6e-22 s against 1.9e-22 s, 1.4e-12 and 3.6e-13 of the response's largest time constant, on a response that is one exponential but for terms of 1e-4 and less. The earlier reduction failed on 38 fits that today's fits, the fits with the jump of a step behind 3 kΩ among them. Where both passes ran, 1,032 of 73,128 nodes moved by more than 1e-6, each below a changed fit. `doc/refit.md` lists every changed fit with both values of `E`.

#### Crossings

`::jetra::crossing::find` gives the time at which a two-exponential waveform crosses a level, as a dict of `time` and `estimate`, and `::jetra::crossing::levels` gives the crossings of several levels at once. The estimate is the thesis's quadratic around the area point `x1 y1 + x2 y2` (Appendix, delay computation), kept and reported. A waveform of two exponentials turns at most once, below 0 or above 1, so a level between 0 and 1 is crossed once. Newton steps start where the slow term alone crosses the level, where the fast term has died away there, and end once a step is below 1e-12 of the time. Where they do not settle within eight steps, a bracketed search takes the crossing on the monotonic piece that holds it. The search starts at the estimate, doubles its steps until the crossing is bracketed, and takes Newton steps with a bisection wherever Newton would leave the bracket, at most 100 steps. A level that the waveform never crosses, such as one at or above its final value, is an error that names the node.

#### The pass

`::jetra::edm::pass TREE MOMENTS RD TR MODEL ?CONTEXT? ?ONLY?` drives the driver pin from the source `1 - exp(-t/TR)` behind `RD`, written as two terms of 0.5, with the pin's downstream as its π model (`pi`) or its two-segment model (`two_segment`). Where the two-segment fit gives an element of zero or less, the π model stands in, and the result's `model` and `reason` say so. `RD` of 0 puts the source at the pin, and `TR` of 0 makes it a step. Each node's reduced waveform then drives the network of each child, from the driver pin to every sink in one pass. For every node the pass gives its reduced waveform and fit, its 50% crossing `t50`, its `delay` from the source's 50% crossing at `TR ln 2`, the quadratic `estimate` of that delay, and its `slew_10_90` and `slew_20_80`. `CONTEXT`, such as the arc, the edge and the input slew, goes into every error between the net and the node. Where `ONLY` lists nodes, the others get their fit and waveform but no crossings. A stage asks for the driver pin and the sinks.

### Table lookup

`::jetra::table::lookup TABLE SLEW LOAD WHERE` interpolates an NLDM table bilinearly, as OpenSTA's two-axis table model does. A query outside an index is extrapolated linearly from that axis's first or last interval, and the result's `outside` names each axis that the query left, such as `{index_2 above}`. A table is checked the first time that it is looked up, and a table with fewer than two points on an axis, an index that does not rise, a row that does not fit its indexes or a value that is no finite number is an error. `table-opensta` in `tests/table.test` compares the lookup with OpenSTA's `report_dcalc` at nine points on and off the grid and outside it, and the worst difference was 1.2e-7, OpenSTA's single-precision rounding.

### Driver model

`jetra/driver.tcl` turns the driving cell into an exponential source `1 - exp(-(t - t0)/tr)` for `t > t0`, behind a resistor `Rd`, for each net, driving arc, output edge and input slew. `t0` counts from the input's 50% crossing. The source is fitted from the Liberty's `cell_rise` or `cell_fall` and its transition table, and from the side table's 10-90 slews and tails, which `::jetra::side::open` reads and refuses where its `liberty_sha256` is not that of the Liberty read.

| step | what the fit does |
|---|---|
| `Rd` | the slope of a table against load over a bracket from half to twice the net's total load, kept inside the table's loads and never narrower than a factor of 4, so that `Rd` moves continuously with the load. The rule `tail` takes the tail table (50% to 90% of the output) over ln 5, and the rule `slew` the 20-80 transition table over ln 4 |
| source at a load `C` | `tr` so that the source behind `Rd` into `C` gives the table's 20-80 slew at `C`, and `t0` so that it gives the table's delay. Where the table's slew is below `Rd C ln 4`, what `Rd` alone gives, `tr` is zero and the fit is marked `clipped` |
| `Ceff_delay` | the charge that the pin's load model (π or two-segment) draws from that source up to the pin's 50% crossing, over half the swing |
| fixed point | the load at which `Ceff_delay` equals the load that the source was fitted at, with `Rd` held. It starts at the total load, takes secant steps inside the bracket of the root and fixed-point steps otherwise, and ends within 1e-6 of the load. A grid load inside the bracket is tried first, a root within 0.1% of a grid load that also meets the tolerance is taken at the grid load, and a bracket that closes on a grid load takes it. More than 20 evaluations is an error that names the net |
| `Ceff_slew` | for the 20-80 and the 10-90 window, the charge drawn between the window's two crossings over the window's share of the swing |
| pin results | the delay is the table's at `Ceff_delay`, the 20-80 slew the Liberty's at its `Ceff_slew` and the 10-90 slew the side table's at its own |

On a plain capacitor every effective capacitance is the capacitor itself. `::jetra::driver::fit TABLES ARC EDGE SLEW MOMENTS MODEL RULE WHERE` gives a dict of `rd`, `tr`, `t0`, `clipped`, the three effective capacitances, `delay`, `slew_20_80`, `slew_10_90`, the pin model used with its `reason`, the fixed point's `steps` and `method`, and `outside`, each table and axis that a query left. The default rule is `tail` and the default model `two_segment`, which the fit set chose, as described under [Driver-model playback](#driver-model-playback). A driving cell whose playback missed its bound is refused with an error that names it. `sky130_fd_sc_hd__inv_8` is refused now and stands in `signoff/pending`.

### The routed fixture

`tests/fixtures/comparator_registered/` holds the comparator with registered outputs, placed, routed and extracted on the `sky130hd` platform by the machine's OpenROAD flow, which maps it onto the kit's own cells. Its `README.md` gives the command that wrote it. The fixture has 47 nets with parasitics and 143 nodes. `spef-fixture-openroad-sta` in `tests/spef.test` reads the same SPEF with OpenSTA's `read_spef` and compares each net's wire capacitance, as `report_net` prints it, with the sum of Jetra's capacitors. In the run of `.ci/run` on a clean clone of commit `6159564`, all 47 nets agreed within 0.1%, so none is listed as a miss.

### Speed

`make bench` runs `study/bench.tcl`, which times the EDM pass against ngspice on the same nets in one run and writes `doc/bench.md`. The nets are the routed fixture's, each sink at 1.5 fF, and every committed case of each workload, each sink at its receiver's rise capacitance. Each net is driven by an exponential of 20 ps behind 3 kΩ in both. ngspice runs one deck a net with `.option acct`, in steps of 1 ps to 2.5 times the slowest sink's Elmore delay from the source, past every sink's 90% crossing, and its analysis time is the `Transient analysis time` that it reports. The pass is timed as a stage runs it, fitting every node and giving the crossings of the driver pin and the sinks. The ratio is ngspice's analysis time over the pass's time. It is a benchmark, not a timed test. The design requires the pass to be at least three times faster than ngspice on `met1/s23_1018785_heavy_fast`, 47 nodes with each sink at 2 fF, which the benchmark runs as its own row.

The run of `make bench` on commit `d0738f8`, pinned to one core of this machine, gave the figures below. `doc/bench.md` holds them per net. A ratio below 1 means that ngspice was the faster.

| workload | pin model | nets | median ratio | worst ratio | EDM's time a node | ngspice's time a node |
|---|---|---|---|---|---|---|
| fixture | two-segment | 47 | 0.33 | 0.02 | 965 µs | 208 µs |
| `met1` | two-segment | 99 | 0.87 | 0.21 | 701 µs | 1,091 µs |
| `thesis018` | two-segment | 72 | 0.80 | 0.17 | 657 µs | 1,293 µs |
| fixture | π | 47 | 0.32 | 0.01 | 988 µs | 208 µs |
| `met1` | π | 99 | 0.89 | 0.24 | 689 µs | 1,091 µs |
| `thesis018` | π | 72 | 0.84 | 0.15 | 660 µs | 1,293 µs |

On `met1/s23_1018785_heavy_fast` at 2 fF the pass took 39.4 ms with the two-segment model and 37.0 ms with the π model, where ngspice's analysis to 8.9 ns took 172.8 ms, ratios of 4.39 and 4.68. Cut at 3 ns, the transient took 61.1 ms, ratios of 1.61 and 1.65. A run of 3 ns gives the sinks' 50% delays but not all of their 90% crossings, the latest of which EDM puts at 8.0 ns, so the pass is at least three times faster than the ngspice run that gives what it gives, and not than one that gives the delays alone. The pass's time on this machine varied from run to run by a factor of up to 2, as ngspice's did, and the ratios of each run are of one moment.

The benchmark also reads the fixture once and computes every net's tree, moments, π models, Elmore delays and two-segment model 100 times, and gives the nodes computed per second. Of the fixture's 47 nets, 32 give a two-segment model and 15 a failed fit. Each of the 15 has one resistor between two capacitors, a π model already, and its fit gives `R1` within rounding of zero but below it. The fixture has 26 such nets, so for the other 11 rounding left `R1` just above zero, and their two-segment models keep it as a tiny resistor in front of the same π model.

## Test cases

`study/generate.tcl` writes the committed test cases into `tests/cases/WORKLOAD/NAME/` from the seed list `study/seeds.txt`, and `make cases` runs it. Each case is one net, driven by a cell of the committed Liberty sample `lib/jetra_sky130_tt_025C_1v80.lib` and loaded by input pins of its cells. The generator reads the committed sample rather than the build, so the cases do not move when a build differs in its last digits.

| file | holds |
|---|---|
| `net.v` | the port `in`, the driver fed from it with its side inputs at the arc's first sensitising state, and the receivers, whose other inputs are tied low |
| `net.spef` | the net `net` in OpenROAD's layout, with its `*D_NET` total |
| `net.sdc` | the input transition at `in`, in ns |
| `net.sp` | the same tree as SPICE resistors and capacitors, written from the generator's own data and never through the SPEF reader |
| `case.tcl` | a dict of the seed, the workload, the driver and its arc, the input slew, each receiver's cell, pin and pin capacitances, and the net's wire capacitance, total load, least load, `max_capacitance`, largest path resistance and the driver's resistance, in seconds, farads and ohms, with the keys of the shielded band where it applies |

Each wire segment is a π section, `R = r0 l / w` with half of `C = Ca w l + 2 Cf l` at each end.

| workload | `r0` (ohm per square) | `Ca` (fF per square um) | `Cf` (fF per um) | width (um) | sink counts | source |
|---|---|---|---|---|---|---|
| `thesis018` | 0.04256 | 0.0375 | 0.04 | 0.5 | 3, 5, 7, 10, 12, 15, 20, 23 | the thesis's Table 3.1, at a width chosen here |
| `met1` | 0.125 | 0.0257784 | 0.040567 | 0.14 | 3 to 23 | `RESISTANCE RPERSQ`, `CAPACITANCE CPERSQDIST`, `EDGECAPACITANCE` and `WIDTH` of `met1` in the kit's `sky130_fd_sc_hd__nom.tlef`, read when the generator runs |

A case starts with Tcl's `expr srand` at its seed. The receivers are drawn first, uniformly over the library's input pins, and their least load is the larger of each pin's rise and fall capacitance plus every segment at its shortest length of 1 um. The driver and its arc come next, and the driver is drawn again, at most ten times, while that least load exceeds its `max_capacitance`. The input slew is drawn logarithmically inside the arc's table. The tree hangs each sink from a new inner node, and each inner node from the driver or an earlier inner node, both drawn. The total load is drawn logarithmically between the least load and `max_capacitance`, and the segments share the wire that this leaves in proportion to drawn weights.

Light nets of the weaker drivers are rare in such draws. In a probe of 3,000 three-sink `met1` draws, 0.23% were `inv_1` nets below a tenth of its `max_capacitance` with an input below 0.05 ns, and 0.33% were AOI21 nets below a tenth with an input above 0.5 ns. Long paths on the weaker drivers are rare too. In the first 135 cases, no path of `inv_1`, `nand2_1` or `a21oi_1` reached a tenth of the driver's falling `Rd`. The seed list therefore has a second part, its strata, whose lines name the driver, its arc, a load band and an input third.

| band or third | range |
|---|---|
| light | least load to a tenth of `max_capacitance` |
| heavy | half of `max_capacitance` to `max_capacitance` |
| shielded | one path from the driver pin to a sink of 0.3 times the driver's falling `Rd` at the input slew, or the most that `max_capacitance` allows, on `met1` only |
| fast | lowest third of the table's slews, in log scale |
| slow | highest third |

A light or heavy stratum draws its receivers first and draws them again, at most ten times, while their least load exceeds the top of its band. It then draws its input slew in its third of the table's range and its load logarithmically inside its band.

A shielded stratum draws its receivers, its input slew, its tree and its weights as the others do, and then one of its sinks. The segments of that sink's path share the length that brings the path to 0.3 times the falling `Rd`, by their weights. The total load is drawn logarithmically between the least load with that path and `max_capacitance`, and the other segments share the rest of it by their weights. Where `max_capacitance` cannot hold the path, the path takes all the load that the receivers leave and the total load is `max_capacitance`. A shielded case's `case.tcl` has five more keys.

| key | holds |
|---|---|
| `band` | `shielded` |
| `shielded_sink` | the sink at the end of the drawn path |
| `falling_resistance` | the driver's falling `Rd` at the input slew, in ohms |
| `target_path_resistance` | 0.3 times the falling `Rd`, or the seed line's multiple of it |
| `limited_by_max_capacitance` | 1 where `max_capacitance` held the path below its target, and 0 otherwise |

The falling `Rd` is the slope of the arc's `fall_transition` table against load, between the first and last load of the row whose slew is nearest the input slew in log scale, divided by ln 4. A slew midway between two rows takes the lower row. The table's transition is the 20-80 slew, which an RC output spends ln 4 time constants on. `::jetra::liberty::resistance` computes it, for the generator and the reference runs alike. The driver's resistance in `case.tcl` is an older figure, the largest slope of the driver's transition tables against load at the fastest slew, without the division. It is kept so that the earlier cases stay as they were written.

A shielded seed line may end with a multiple of the falling `Rd`, such as `15` or `2.5`, which replaces 0.3 for that case. Such a case's name ends in `_x15` or `_x2p5`, and its `case.tcl` adds the key `target_multiple`. Only the fit set uses it.

The fit set is written by the same generator from its own seed list, `study/fit_seeds.txt`, into `tests/cases/fit/WORKLOAD/NAME/`, and `make cases` writes it too. The driver model's rule is chosen on it, so none of its seeds is a seed of `study/seeds.txt` and none of its cases is a committed or CI case. It holds 92 cases. Each driving cell has light, heavy and shielded `met1` nets and light and heavy `thesis018` nets, each at a fast and a slow input, 60 cases in all. A path sweep adds shielded `met1` nets of 8 sinks for `inv_4` and `inv_8` at 1, 2, 3, 5, 8, 10, 13 and 15 times the falling `Rd`, each at a fast and a slow input. The `max_capacitance` of `inv_4`, 708.8 fF, holds a `met1` path of at most about 9.9 times its `Rd`, so its cases at 10, 13 and 15 times stop there. `generate-fit` in `tests/generate.test` writes the fit set again byte for byte, and `generate-fit-coverage` requires what it must hold.

`study/ci_cases.txt` is the CI sample: the 60 strata cases, ten for each driving cell, and the first sweep case at each workload's sink count that the strata leave out, 74 cases in all. Each driving cell has a light and a heavy net in each workload and a shielded `met1` net, each at a fast and a slow input. The sample covers both workloads, every sink count and every driving cell and arc.

The generator prints the committed set as it writes it. The tables below are that print, from the run of `tclsh study/generate.tcl` on this machine that wrote the 171 committed cases. `generate-committed` writes them again and compares them byte for byte in every test run.

| workload | sinks | cases | total load / `max_capacitance` | largest path resistance / driver's resistance |
|---|---:|---:|---|---|
| `met1` | 3 | 19 | 0.049 to 1.000 | 0.000 to 0.189 |
| `met1` | 4 | 7 | 0.035 to 0.317 | 0.003 to 0.505 |
| `met1` | 5 | 9 | 0.022 to 0.762 | 0.007 to 4.360 |
| `met1` | 6 | 3 | 0.117 to 0.698 | 0.070 to 0.264 |
| `met1` | 7 | 5 | 0.050 to 0.872 | 0.006 to 0.206 |
| `met1` | 8 | 3 | 0.055 to 0.857 | 0.013 to 0.169 |
| `met1` | 9 | 3 | 0.269 to 0.633 | 0.002 to 0.011 |
| `met1` | 10 | 5 | 0.232 to 0.856 | 0.002 to 0.168 |
| `met1` | 11 | 3 | 0.119 to 0.538 | 0.002 to 0.188 |
| `met1` | 12 | 5 | 0.376 to 0.662 | 0.011 to 0.095 |
| `met1` | 13 | 3 | 0.329 to 0.894 | 0.009 to 2.203 |
| `met1` | 14 | 3 | 0.424 to 0.984 | 0.001 to 0.437 |
| `met1` | 15 | 3 | 0.137 to 0.574 | 0.012 to 1.581 |
| `met1` | 16 | 3 | 0.250 to 0.637 | 0.026 to 0.477 |
| `met1` | 17 | 3 | 0.531 to 0.700 | 0.005 to 1.285 |
| `met1` | 18 | 3 | 0.146 to 0.670 | 0.006 to 0.168 |
| `met1` | 19 | 3 | 0.106 to 0.793 | 0.015 to 1.535 |
| `met1` | 20 | 5 | 0.373 to 0.956 | 0.005 to 0.656 |
| `met1` | 21 | 3 | 0.358 to 0.622 | 0.001 to 0.688 |
| `met1` | 22 | 3 | 0.295 to 0.844 | 0.002 to 0.026 |
| `met1` | 23 | 5 | 0.210 to 0.973 | 0.005 to 1.332 |
| `thesis018` | 3 | 16 | 0.015 to 0.761 | 0.000 to 0.551 |
| `thesis018` | 5 | 10 | 0.046 to 0.719 | 0.000 to 0.073 |
| `thesis018` | 7 | 8 | 0.060 to 0.946 | 0.000 to 0.043 |
| `thesis018` | 10 | 8 | 0.175 to 0.980 | 0.000 to 0.272 |
| `thesis018` | 12 | 8 | 0.238 to 0.994 | 0.000 to 0.136 |
| `thesis018` | 15 | 6 | 0.067 to 0.999 | 0.000 to 0.011 |
| `thesis018` | 20 | 8 | 0.473 to 0.936 | 0.001 to 0.154 |
| `thesis018` | 23 | 8 | 0.249 to 0.955 | 0.001 to 0.094 |

| driver | cases | total load / `max_capacitance` | largest path resistance / driver's resistance |
|---|---:|---|---|
| `sky130_fd_sc_hd__a21oi_1` | 22 | 0.085 to 1.000 | 0.000 to 0.047 |
| `sky130_fd_sc_hd__inv_1` | 24 | 0.045 to 0.973 | 0.000 to 0.112 |
| `sky130_fd_sc_hd__inv_2` | 32 | 0.041 to 0.968 | 0.000 to 0.264 |
| `sky130_fd_sc_hd__inv_4` | 25 | 0.016 to 0.881 | 0.001 to 0.505 |
| `sky130_fd_sc_hd__inv_8` | 38 | 0.015 to 0.980 | 0.004 to 4.360 |
| `sky130_fd_sc_hd__nand2_1` | 30 | 0.049 to 0.999 | 0.000 to 0.189 |

The last table of the print gives each driver's largest path resistance over its falling `Rd` at each case's input slew.

| driver | cases | shielded cases | largest path resistance / falling `Rd`, every case | the same, shielded cases |
|---|---:|---:|---|---|
| `sky130_fd_sc_hd__a21oi_1` | 22 | 2 | 0.000 to 0.300 | 0.147 to 0.300 |
| `sky130_fd_sc_hd__inv_1` | 24 | 2 | 0.000 to 0.300 | 0.300 to 0.300 |
| `sky130_fd_sc_hd__inv_2` | 32 | 2 | 0.001 to 0.711 | 0.373 to 0.389 |
| `sky130_fd_sc_hd__inv_4` | 25 | 2 | 0.002 to 1.458 | 0.300 to 1.458 |
| `sky130_fd_sc_hd__inv_8` | 38 | 2 | 0.011 to 12.539 | 6.513 to 12.539 |
| `sky130_fd_sc_hd__nand2_1` | 30 | 2 | 0.000 to 0.300 | 0.300 to 0.300 |

Every driver has nets below a tenth of its `max_capacitance` and above half of it in each workload, and a shielded `met1` net at a fast and a slow input. The drawn path of each shielded net holds 0.3 of the falling `Rd`, except in `met1/s03_1367221_shielded_fast`, where the AOI21's `max_capacitance` held it to 0.147. The shielded nets of the stronger inverters give the load above their path to their other branches, so a longer path can appear there, up to 12.5 times the falling `Rd` of `inv_8`. The `met1` nets of `inv_8` with 13, 15, 17, 19 and 23 sinks, and its two shielded nets, have a path resistance above the driver's resistance in `case.tcl`, up to 4.4 times it. The `thesis018` wires are wide and of low resistance, so their paths stay below 0.6 of the driver's resistance.


## Reference runs

`study/reference.tcl` simulates the committed cases in ngspice. Its results are the reference for every accuracy figure of the calculator, so nothing in them passes through Jetra. It reads each case's `case.tcl`, `net.sp` and `net.sdc`, never its SPEF, and it loads the cells' transistor netlists from `cells/` with the kit's models. `make study` runs every committed case, and `make test` runs the CI sample of `study/ci_cases.txt` before its tests. The results stay in `build/`.

| option of `tclsh study/reference.tcl` | meaning |
|---|---|
| `-jobs N` | ngspice processes at once, by default the number of cores |
| `-list FILE` | run only the cases that the file lists, one `WORKLOAD/NAME` a line, instead of every committed case |
| `-cases DIR`, `-cache DIR`, `-runs DIR`, `-out DIR` | the cases, the cache, the run folders and the results, by default `tests/cases/`, `build/cache/study/`, `build/run/study/` and `build/study/reference/`. `make study` runs the fit set with `-cases tests/cases/fit -out build/study/fit` |
| `-cached-only` | fail instead of simulating a fragment that the cache lacks |

### Fragments

A fragment is one case's run of one kind at one output edge. Each is a subcircuit of its own, named by a digest of its case, kind, edge and side state, so that its lines are the same in every deck.

| kind | drives | measures, at 50% and between 10% and 90% and 20% and 80% |
|---|---|---|
| stage | the driving cell's input with the characteriser's ramp, whose full swing lasts the 20-80 slew of `net.sdc` divided by 0.6, from 20 ps | the delay of the driver pin and of every sink from the input's 50% crossing, and their 10-90 and 20-80 slews |
| step | the driver pin with a PWL edge of 1 fs, without the cell | the delay of every sink from the step's 50% crossing, and its slews |
| ideal | the driver pin through `Rd` from an `EXP` source of unit swing and time constant `tr`, without the cell | the delay of the driver pin and of every sink from the source's 50% crossing, and their slews |
| playback | the driver pin through the fitted `Rd` from an `EXP` source of the supply's swing, delayed by `t0` from the stage run's input crossing, without the cell | as the stage run, from the same input ramp, which the deck keeps as the trigger |

In every kind the tree is the case's `net.sp`, and each receiving pin is a capacitor of its Liberty capacitance for the edge, as `case.tcl` gives it. The step runs use a PWL edge because a zero-time `PULSE` rises over the analysis step, and a short stub then sits at its Elmore delay. The ideal source is the driver as the exponential delay metric sees it, with nothing drawn anew. `Rd` is the slope of the edge's 20-80 transition table against load, in the row of the table's slew nearest the case's input slew in log scale and between its first and last load, divided by `ln 4`, and `tr` is the case's input slew divided by `ln 4`, the exponential with the same 20-80 time. `::jetra::liberty::resistance` gives `Rd` from the committed Liberty sample, for the generator and the runner alike. The network is linear, so an ideal run rises at either edge, and the edge decides only `Rd` and the receivers' capacitances. Its levels are fixed shares of the swing. An arc with several sensitising side states, such as the AOI21's `B1`, runs once at each. Every node then keeps the largest value of each quantity over the states, the rule by which the Liberty's tables hold the slowest state.

### Decks

The fragments of one kind and analysis are shared out by count among the workers, one deck and one ngspice session each, so a stage deck loads the models once. Each worker has its own run folder under `build/run/study/`, and each ngspice process runs one thread. Every fragment of a deck switches in one shared transient, whose stop time and maximum step are fixed for the workload and never sized from the batch.

| kind | workloads | stop time | maximum step | options |
|---|---|---|---|---|
| stage | `met1`, `thesis018` | 10 ns | 0.25 ps | `method=gear reltol=1e-4` |
| step | `met1`, `thesis018` | 10 ns | 1 ps | `method=gear reltol=1e-6` |
| ideal | `met1`, `thesis018` | 10 ns | 0.25 ps | `method=gear reltol=1e-6` |
| playback | `met1`, `thesis018` | 10 ns | 0.25 ps | `method=gear reltol=1e-6` |

A deck whose transient aborts is split in halves at once, and the halves run again at the first setting until the aborting fragment is named. That fragment alone runs at the second setting, whose maximum step is four times smaller. A fragment that aborts at both settings stops the run with its name. A failed measure, a missing or repeated result, a value that is not a number and an error line in the log also stop the run with the fragment named. No fragment is dropped or given a value.

A fragment's cache key is the SHA-256 of every line that it puts into a deck, under both step settings, with the deck header, the driving cell's netlist, `.spiceinit`, `ngspice --version` and the `ngspice` executable. A stage run adds the model files that the `tt` section includes. Its result is found again whichever batch it falls in, and a second run simulates nothing.

### Results

Each case's results are a Tcl dict in `build/study/reference/WORKLOAD/NAME.tcl`, with its nodes named as in `net.sp` and their `delay`, `slew_10_90` and `slew_20_80` in seconds. `::study::reference::results` reads one.

| key | holds, for each edge |
|---|---|
| `stage` | each node's slowest values over the side states |
| `states` | each side state's own values |
| `step` | each sink's values from the step runs |
| `ideal` | the driver pin's and each sink's values from the ideal-source runs |
| `sources` | the `Rd` and `tr` of the ideal-source run, as its deck wrote them |

Elmore's delay is an upper bound on the 50% delay of an RC tree from a step. `reference-elmore-bound` therefore holds the Elmore delay of every sink of the CI sample, from the package's moments of the same tree read through its SPEF, at or above the step run's delay, allowing one unit of the sixth printed digit. A sink above it would be a fault in one of the two, and would stay on the list of misses until it is found.

Three tests compare the runs with a second source. `reference-ideal-segment` drives one segment of 2 kΩ into a receiver of 40 fF rising and 25 fF falling, with no capacitor at the driver pin, from the ideal source of each edge, and holds the delays and slews of the pin and the sink to the response worked from the circuit within 0.5%. Its worst difference was 0.0004%. `reference-rc-segment` holds three single RC segments, of 50 fs, 50 ps and 1 ns, to `RC ln 2`, `RC ln 9` and `RC ln 4` within 0.5%. `reference-lumped-load` drives one capacitor at the `inv_1` driver pin, at a point that every table of its arc holds, and holds the driver-pin delay and transition of each edge to the table entry within 1% or 0.5 ps.

### Measured times

The times below were measured on this machine on 2026-12-20, each from an empty study cache. A `make peer` run at the lowest priority shared the machine during the first four, and no other run during the last two.

| run | fragments | time |
|---|---|---|
| the CI sample inside `.ci/run` on a clean clone of `bc7c8d2`, on two cores (`taskset -c 0,1`) | 84 stage and 76 step runs in two decks of each kind | 64.1 s |
| the CI sample on a clean clone of `121a600` with one worker on one core | one stage deck of 84 trees and one step deck of 76 | 222.3 s |
| `make study` on a clean clone of `bc7c8d2` with eight workers, after the CI sample | 412 simulated and 160 from the cache, in eight decks of each kind | 73.6 s |
| `make study` again on the same clone | none simulated and 572 from the cache | 0.7 s |
| the CI sample of 74 cases inside `.ci/run` on a clean clone of `d85025e`, with eight workers | 160 stage, 148 step and 148 ideal-source runs in 24 decks | 34.2 s |
| the same inside `.ci/run` on another clean clone of `d85025e`, on two cores (`taskset -c 0,1`) | the same runs in six decks | 200.1 s |

Run again alone on the same core, the one-worker stage deck took 207.4 s of user CPU time, and the same deck without its fragments, which only loads the models, took 6.9 s. A stage tree therefore costs about 2.4 s of CPU time with the models loaded once. The step deck of 76 trees took 6.9 s. A tree's cost grows with its deck, since every tree of a shared transient takes every other tree's time points. A deck of 27 trees from the eight-worker `make study` took 1.0 s a tree in the same way.

The whole `.ci/run` of that clean clone of `bc7c8d2` on two cores took 1,201 s and ended in `SIGNOFF PASS`, with 340 tests passed and none failed. Its characterisation took 769.7 s. The `.ci/run` of `d85025e` on two cores took 1,712 s and ended in `SIGNOFF PASS`, with 458 tests passed and none failed. Its characterisation took 942.4 s, and its ideal-source study of the CI sample 31.5 s. On eight cores the same commit took 1,173 s.

The `.ci/run` of `aa1459a`, which adds the fit set's cases to three invariant tests and the six playback benches to `signoff run`, took 1,530 s on eight cores and ended in `SIGNOFF PASS`, with 587 tests passed and none failed. Its `spec` check, which runs the six benches, took 76 s, and the benches' transistor decks took 18 s to 73 s each with one worker. The `.ci/run` of `3b303d2`, which changes only documents, took 2,012 s on two cores (`taskset -c 0,1`) and 1,454 s on the other six, both ending in `SIGNOFF PASS` with 587 tests passed and the same bench figures. On two cores its characterisation took 1,044.3 s, the CI sample's reference runs 173.3 s, the ideal-source study 34.1 s, the `spec` check 160 s and the `faults` check 207 s.

The `.ci/run` of `d086c32`, which adds the `sta` commands with `stage.test`, `sta.test` and the SDF fault, took 2,961 s on two cores (`taskset -c 0,1`) with nothing else running on the machine, and ended in `SIGNOFF PASS` with 659 tests passed and none failed. Its characterisation took 1,414.6 s, the CI sample's reference runs 427.7 s, the `spec` check 234 s and the `faults` check 287 s. Both the characteriser and the reference runner are the same code as in the run of `3b303d2`, which took 1,044.3 s and 173.3 s for them, and the cause of that difference was not found. On the other six cores the same commit took 2,255 s, its first half beside a two-core run of `b2d1a1c`, which took 3,166 s.

The `.ci/run` of `2f4767f`, which repairs the reduction and the crossings and adds `chain_pin.test` and `bench.test`, took 2,562 s on two cores (`taskset -c 0,1`) beside a run on the other six, which took 1,779 s. Both ended in `SIGNOFF PASS` with 706 tests passed and none failed. On two cores its characterisation took 1,347.4 s, the CI sample's reference runs 380.1 s, `edm-invariant` 36.0 s, the `spec` check 221 s and the `faults` check 263 s.

## Ideal-source study

The ideal-source study measures the exponential delay metric's own share of the error, as the thesis measured it, apart from the driver model. `study/ideal.tcl` drives each case's tree from the same source as its ideal-source reference run, `1 - exp(-t/tr)` behind `Rd` at the driver pin, in EDM with the π model and with the two-segment model at the pin, and compares every driver pin and sink with ngspice. Elmore's delay and EDM from a step at the pin are compared with the step runs. A case whose reference run used another source than the committed Liberty now gives is an error that asks for the reference runs again. The study does not gate. Its share of the stage's 5% is judged by the stage's classes of a later release.

| command | cases | report |
|---|---|---|
| `make study` | every committed case | `doc/ideal_source.md`, committed |
| `make test` | the CI sample | `build/study/ideal_ci.md` |

`doc/ideal_source.md` was written by `study/ideal.tcl` on every committed case, on the working tree committed with the repair of the reduction, after `study/reference.tcl` had run every committed case again on this machine. Its report gives each workload's errors by node depth and class beside the thesis's Tables 2.2 to 2.4. The table below is its summary over every depth. Each cell is the median magnitude and the worst signed value of the relative error in percent, and a node counts once at each edge. The driver pin is the class `pin`, and the near sink of a net is the one with the smallest path resistance from the driver pin.

| workload | class | nodes | EDM π, 50% | EDM two-segment, 50% | EDM π, 10-90 | Elmore from a step, 50% | EDM from a step, 50% |
|---|---|---:|---|---|---|---|---|
| `met1` | pin | 198 | 0.001 / -12.317 | 0.001 / -6.339 | 0.000 / -5.662 | | |
| `met1` | near | 198 | 0.001 / -6.169 | 0.001 / +7.109 | 0.000 / -5.490 | 65.442 / +656.600 | 1.145 / +30.796 |
| `met1` | far | 1916 | 0.001 / +7.031 | 0.001 / +8.753 | 0.000 / -5.215 | 43.123 / +676.937 | 0.791 / +40.619 |
| `thesis018` | pin | 144 | 0.000 / -0.250 | 0.000 / +0.201 | 0.000 / +0.437 | | |
| `thesis018` | near | 144 | 0.000 / -0.303 | 0.000 / -0.225 | 0.000 / +0.481 | 84.088 / +844.359 | 1.507 / +45.075 |
| `thesis018` | far | 1384 | 0.000 / -0.262 | 0.000 / +0.166 | 0.000 / +0.327 | 41.662 / +675.771 | 0.883 / +28.445 |

Most nodes agree with ngspice to a few thousandths of a percent, since most of the committed nets are light against their driver's `Rd`. The worst errors are on the heavy and shielded `met1` nets of `inv_8`, whose path resistance reaches 4 to 12 times its falling `Rd`. There the driver pin of `met1/s23_1018785_heavy_fast` is 12.3% early with the π model and 6.3% early with the two-segment model, the near-end error that the thesis reports, and the sinks of `met1/s13_741439` are up to 7.0% late. A probe of that net's falling edge, which is not committed, found the exact four-exponential response at the pin 7.9% early and its two-exponential fit 0.7% late, and each later fit on the path to `sink11` 3.7% late against its own exact response, so the error comes from the reduction of responses that two exponentials follow poorly. The thesis's own figures are of the same kind. Its Table 2.2 gives the mean error as a fraction, 3.95 at the first element of its chains and 0.007 at the tenth, which are 395% and 0.7%, and its Table 2.4 a worst error of 0.047 to 2.09, also as a fraction, always at the driver node. The two-segment model halves the driver pin's worst error on `met1` but moves the far sinks' worst from 7.0% to 8.8%.

The repair of the reduction moved one case much. On `met1/s05_1280112_shielded_slow` falling with the π model, the driver pin's fit now ends at `E` of 8.7e-13 s, where the former bisection ended at 1.16e-12 s, and its crossings moved by 7.5%. The lower `E` does not give better crossings there. The pin's 10-90 slew error against ngspice went from +1.9% to -5.7% and its sinks' worst from +2.9% to -5.5%, and the worst 10-90 errors of `met1` in the table above are that case's. Run on the same reference results, the former reduction gave +1.947, +2.862 and +2.771 in that case, and the table's former worst of +3.76 and +3.66 at the near and far sinks came from other cases.

EDM's error on the thesis's kind of chain is large near the driver, and `chain-edm-figure` in `tests/chain_pin.test` prints it on four ten-element chains of its seed, each R from 10 to 1,000 Ω and each C from 10 to 500 fF, driven by a step behind an `Rd` equal to the first R, against ngspice on the whole chain. It is a measured figure and holds no bound. In its run on `60d82dd`, the driver pin's 50% delay was 9% to 148% late with the π model, and from 100% early, where the two-segment model's instant jump passes 50% at once, to 7% late with the two-segment model. From the sixth element on, every node was within 1.4% with either model, and the far node's 10% crossing was 3.5% to 9.7% early. The pin's exact response before any reduction agreed with ngspice on the same pin-model network within 0.008% at 10%, 50% and 90%.

Elmore's delay stays above the step run's at every sink, as `reference-elmore-bound` requires, and it is 42% to 84% above it at the median. EDM from a step is within about 1.5% at the median. Its worst errors, up to 45%, are on stubs whose step delay is 14 to 21 fs, where the step run's 1 fs edge is no longer short. Of the 176 results beyond 5%, counting each sink once at each edge, 48 have a step delay above 1 ps, and the worst of those is the near sink of `met1/s17_836467`, 31% late at 11 ps.

| figure | value |
|---|---|
| fits in the study, `met1` and `thesis018` | 13,080 and 9,456 |
| fits by Newton from the guess | 11,837 and 8,655 |
| fits from the leading terms | 1,174 and 779 |
| fits from the fallback | 69 and 22 |
| fits held at the 1.01 bound | 71 and 96 |
| fits held at the floor | 0 and 0 |
| nets where the π model stood in for the two-segment model | 0 and 0 |
| largest difference of the responses from ngspice, `response.test` | 1.6e-5% at a crossing, 2.3e-8 of the swing at a sampled time |
| largest difference of the responses near and at a singular point from the Radau IIA integration | 5.9e-12 of the swing |
| EDM's time a node, `make bench` on `d0738f8` | 657 to 988 µs |

## Driver-model playback

The playback measures the driver model's share of the error apart from the exponential delay metric's. `study/playback.tcl` fits each case's driving cell at each output edge, with each rule for `Rd` and each pin model, and drives the case's tree and receiver capacitors in ngspice from the fitted source behind `Rd`. The source starts `t0` after the crossing of the same input ramp as the transistor run, which the deck keeps as the measures' trigger. Each sink's 50% delay from the input's threshold crossing is compared with the transistor run's slowest side state, and so is the driver pin's. An error is in percent of the larger of the transistor delay's magnitude and 40 ps, and the playback class figure of a driving cell and workload is the worst sink error. The driver pin's error, the cell arc of a later release, is reported beside it and does not enter the class.

| command | cases | report |
|---|---|---|
| `make study` | the 92 cases of the fit set, then the 171 committed cases | `doc/playback.md`, committed |
| `signoff run` | the CI sample, one bench for each driving cell, with sign-off's header and netlist in the transistor decks | each cell's figure per workload, held to 5% |

The fit set chooses the rule and pin model under which the most of its sinks meet the class bound, and of equal shares the smaller worst figure. A first version of the report chose by the worst figure alone, which the few fit-set nets at 10 to 15 times `Rd`, past the range where any rule holds, decide. On those runs it chose the 20-80 rule, which keeps 83.7% of the fit set's sinks within the bound where the tail rule keeps 96.8%. The table below is from `doc/playback.md`, written by `make study` on the working tree of commit `aa1459a`. The committed cases never entered the choice.

| set | rule | pin model | sinks | within 5% | worst sink |
|---|---|---|---:|---:|---:|
| fit set | 20-80 slew over ln 4 | π | 1,376 | 83.07% | 20.56% |
| fit set | 20-80 slew over ln 4 | two-segment | 1,376 | 83.72% | 18.08% |
| fit set | tail over ln 5 | π | 1,376 | 93.68% | 30.10% |
| fit set | tail over ln 5 | two-segment | 1,376 | 96.80% | 28.88% |
| committed | 20-80 slew over ln 4 | π | 3,642 | 97.20% | 10.49% |
| committed | 20-80 slew over ln 4 | two-segment | 3,642 | 97.20% | 10.32% |
| committed | tail over ln 5 | π | 3,642 | 99.81% | 8.15% |
| committed | tail over ln 5 | two-segment | 3,642 | 99.92% | 6.47% |

The fit set chose the tail rule with the two-segment model, which Jetra now uses. Each driving cell's class figure with the two-segment model is below, in percent. `doc/playback.md` gives the π model's figures and the driver pin's beside them.

| driver | workload | fit set, 20-80 rule | fit set, tail rule | committed, 20-80 rule | committed, tail rule |
|---|---|---:|---:|---:|---:|
| `inv_1` | `met1` | 1.53 | 1.29 | 0.92 | 0.92 |
| `inv_1` | `thesis018` | 0.22 | 0.22 | 0.64 | 0.64 |
| `inv_2` | `met1` | 3.84 | 1.64 | 2.64 | 1.54 |
| `inv_2` | `thesis018` | 0.19 | 0.19 | 0.60 | 0.60 |
| `inv_4` | `met1` | 18.05 | 14.86 | 3.39 | 1.79 |
| `inv_4` | `thesis018` | 0.35 | 0.39 | 0.47 | 0.47 |
| `inv_8` | `met1` | 18.08 | 28.88 | 10.32 | 6.47 |
| `inv_8` | `thesis018` | 0.38 | 0.38 | 2.42 | 1.53 |
| `nand2_1` | `met1` | 1.65 | 1.46 | 1.65 | 1.44 |
| `nand2_1` | `thesis018` | 0.48 | 0.48 | 0.20 | 0.20 |
| `a21oi_1` | `met1` | 0.90 | 0.93 | 0.62 | 0.63 |
| `a21oi_1` | `thesis018` | 0.50 | 0.50 | 0.56 | 0.56 |

The worst sink of each driving cell with the tail rule and the two-segment model is as follows.

| driver | fit set | committed cases |
|---|---|---|
| `inv_1` | +1.29%, `met1/s03_2029601_shielded_fast` fall, `sink1_A` | +0.92%, `met1/s03_1137570_shielded_slow` fall, `sink2_B1` |
| `inv_2` | +1.64%, `met1/s03_2103531_shielded_fast` rise, `sink2_A` | +1.54%, `met1/s06_575140` fall, `sink3_A` |
| `inv_4` | −14.86%, `met1/s08_2547111_shielded_fast_x15` fall, `sink4_A` | +1.79%, `met1/s16_796872` fall, `sink3_A` |
| `inv_8` | −28.88%, `met1/s08_2665399_shielded_fast_x15` fall, `sink3_B` | −6.47%, `met1/s17_836467` fall, `sink15_A1` |
| `nand2_1` | +1.46%, `met1/s03_2325321_shielded_fast` fall, `sink1_B` | +1.44%, `met1/s03_1319707_shielded_fast` fall, `sink3_A2` |
| `a21oi_1` | +0.93%, `met1/s03_2406644_shielded_slow` fall, `sink2_A` | +0.63%, `met1/s03_1367221_shielded_fast` fall, `sink3_A` |

The model holds while the net's largest path resistance from the driver pin stays below about 3 times the edge's `Rd`. Over both sets together, with the tail rule and the two-segment model, every sink of a net below 3 times `Rd` is within 5%, the worst being +3.89% for `inv_4` and +3.80% for `inv_8` between 1 and 3 times. Between 3 and 6 times `inv_4` reaches −6.06% and `inv_8` −6.47%, and past 10 times they reach −14.86% and −28.88%. There the pin's own delay is off as well, since the π model's and the two-segment model's effective capacitances at the pin differ by up to a factor of 2. The other four cells never drive a net past 3 times their `Rd` in either set. `doc/playback.md` gives the worst sink in each band of path resistance for every driver, rule and model.

The fit uses the tables alone and took 9.0 s for the fit set's 736 fits and 15.5 s for the committed cases' 1,368, about 11 ms a fit. No fit clipped `tr` to zero and none settled at a grid load. A table query left its indexes in 36 and 37 fits, each at a load above the table's last. Most of them are the effective capacitance of a slew window, which on a heavy net that the far capacitance charges late exceeds the delay's and can pass the table's last load. In 8 of them the delay table itself was queried past its last load, which the fixed point reaches only where the net's total load, its starting point, lies above the table's last load.

### The gates

Each driving cell has a bench `playback_CELL` in `signoff/jetra.toml`. It runs the transistor stages of the cell's cases in the CI sample with sign-off's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` in place of the project's model and netlist lines, fits the committed Liberty and side table with the tail rule and the two-segment model, plays the fit back, and prints `met1_delay` and `thesis018_delay`, the class figures. The `[[spec]]` rows `accuracy_playback_WORKLOAD_delay_CELL` hold them to 5%. They are gates and never stand in `signoff/pending`.

The figures below are from the `signoff run` inside `.ci/run` on a clean clone of commit `aa1459a`, on eight cores, in percent of the larger of the transistor delay and 40 ps.

| driver | `met1` | `thesis018` | row |
|---|---:|---:|---|
| `inv_1` | 0.92 | 0.34 | gate, met |
| `inv_2` | 1.01 | 0.53 | gate, met |
| `inv_4` | 1.79 | 0.39 | gate, met |
| `inv_8` | 5.52 | 0.57 | printed, the cell is refused |
| `nand2_1` | 1.44 | 0.20 | gate, met |
| `a21oi_1` | 0.63 | 0.56 | gate, met |

`sky130_fd_sc_hd__inv_8` missed on `met1`. Its worst sink in the CI sample is +5.52% at `sink2_A` of `met1/s05_1280112_shielded_slow`, falling, where the path resistance is 10.7 times its `Rd` at that slow input. Jetra refuses it as a driver, with an error that names it, and it stands in `signoff/pending` as `calc:driver:sky130_fd_sc_hd__inv_8`. Its bench still runs, and its rows `refused_playback_WORKLOAD_delay_inv_8` print its figures without gating, until it passes.

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit `444326d`, limited to two cores with `taskset -c 0,1`, on this machine on 2026-12-20. That run ended in `SIGNOFF PASS`, with 210 tests passed and none failed.

The kit median error of a cell is the median, over the cell's entries in signoff's `build/signoff/jetra/models/reference.tt.csv`, of |own − kit| / kit. Over all six cells signoff's `kit_median_error_tt_plain_pct` is 6.52%, against its bound of 25%. The worst arc error is the largest of |table − ngspice| / ngspice over the cell's delay and slew items of the `arcs` check in `build/signoff/jetra/report.json`, which draws one grid point and one point between grid points of each table. Where an arc has several side states, signoff simulates each, and the error is taken against the slowest.

| cell | kit median error | worst arc error | `max_capacitance` | table grids after splitting (slews by loads) |
|---|---|---|---|---|
| `sky130_fd_sc_hd__inv_1` | 4.56% | 0.63% | 176.9 fF | 20 by 22 (rise), 17 by 21 (fall) |
| `sky130_fd_sc_hd__inv_2` | 4.61% | 2.55% | 354.1 fF | 17 by 21 (rise), 18 by 22 (fall) |
| `sky130_fd_sc_hd__inv_4` | 9.28% | 0.57% | 708.8 fF | 20 by 20 (rise), 21 by 24 (fall) |
| `sky130_fd_sc_hd__inv_8` | 12.88% | 0.66% | 1417.4 fF | 27 by 22 (rise), 23 by 22 (fall) |
| `sky130_fd_sc_hd__nand2_1` | 6.09% | 0.55% | 175.4 fF | A: 18 by 22 (rise), 19 by 21 (fall). B: 19 by 20 (rise), 16 by 20 (fall) |
| `sky130_fd_sc_hd__a21oi_1` | 5.89% | 0.61% | 85.1 fF | A1: 16 by 14 (rise), 19 by 17 (fall). A2: 13 by 12 (rise), 15 by 12 (fall). B1: 15 by 17 (rise), 19 by 21 (fall) |

Every check point of every written grid is within 1% or 0.5 ps of its simulation. The `inv_4` and `inv_8` grids still split in their third pass and passed the final check. The worst arc error of `inv_2` is the fall slew between grid points at a 16.5 ps input and 4.1 fF, 12.11 ps in the table against 11.81 ps in signoff's ngspice run. That is 0.30 ps, inside both the grid's 0.5 ps floor and signoff's 2 ps. Every other worst arc error is a slew between grid points.

The AOI21's side states differ widely. At the point between grid points that signoff drew for the B1 arc's `cell_rise`, a slew of 262 ps and a load of 31.0 fF, its three states gave 376.6 ps to 490.8 ps in signoff's ngspice runs, and the table holds 490.7 ps. The worst arc error of the AOI21 is the B1 arc's fall slew between grid points, 160.5 ps in the table against 161.4 ps for the slowest state.

The cells' pull-ups are `pfet_01v8`, where the kit's cells use `pfet_01v8_hvt`, so their rise arcs are faster than the kit's. The median signed difference of `cell_rise` from the kit grows with the drive, from −7.8% on `inv_1` to −31.6% on `inv_8`, and is −17.8% on the AOI21, while `cell_fall` stays within 5.1% of the kit on every cell. That is why `inv_4` and `inv_8` are furthest from the kit.

| step of that run | time on two cores |
|---|---|
| characterisation of the six cells (32,634 transients with the check points and the `max_capacitance` search, none from the cache) | 708 s |
| `make test` after the library was built | 83 s |
| `signoff run`, with the three fault builds | 149 s |
| the NAND2 fault's build, from the cache alone | 15 s |
| the AOI21 fault's build, from the cache alone | 13 s |
| the X4 fault's build, `inv_4` characterised again (3,688 transients) | 130 s |
| whole `.ci/run` | 941 s |

The three fault builds run side by side inside `signoff run`. The times of `make test` and `signoff run` are taken from the times of the first and last files that each step wrote, and the others from the characteriser's own summary line and from `.ci/run`.

## Peer characterisation

`make peer` characterises the six cells a second time with CharLib, an open characteriser in Python, and compares its library with Jetra's, table by table. It runs outside CI, because CharLib took 61 minutes on this machine's eight cores in the run below, and the comparison does not gate.

| step of `make peer` | does |
|---|---|
| `peer-test` | creates `build/peer/venv` with CharLib 1.0.0 and PySpice 1.5 from PyPI, and runs `tests/peer_launcher.py` in it |
| `tclsh peer/peer.tcl config build/peer` | writes CharLib's configuration, a wrapper netlist for each cell and `.spiceinit` into `build/peer/charlib/`, and names the run in `build/peer/run.txt` |
| `tclsh char/characterise.tcl` with an empty cache in `build/peer/jetra/` | characterises the cells with Jetra from scratch, under `peer/timed.py` |
| `peer/run_charlib.py run . --multithreaded` in `build/peer/charlib/` | characterises the cells with CharLib, one process a cell, under `peer/timed.py` |
| `tclsh peer/peer.tcl report build/peer` | compares the two libraries and writes `build/peer/peer.md` |

CharLib gets the same inputs as Jetra's characteriser. It loads `libs.tech/combined/sky130.lib.spice` at `tt` with the project's `.spiceinit`, measures delay at 50% and transition between 20% and 80% at 25 °C and 1.8 V, and drives each input with a straight ramp. Its slews are each cell's starting 7 by 7 grid of `input_net_transition`, divided by 0.6 because CharLib's slew index is the whole 0 to 100% ramp, and its loads are the cell's starting grid of `total_output_net_capacitance`. Every one of CharLib's points is therefore a point of Jetra's table. Jetra's splitting adds points that CharLib does not simulate. CharLib connects only its supply and ground, so each cell runs inside a wrapper that ties `VPB` to `VPWR` and `VNB` to `VGND`.

The comparison in `peer/peer.tcl` reads both libraries with the package's Liberty reader, `jetra/liberty.tcl`, and fails on a table that either library lacks, a CharLib point that is not a point of Jetra's table, a unit that it does not know or a garbled table. For each cell, arc, output edge and table it gives the median and the worst difference, where a difference is CharLib's value less Jetra's as a share of Jetra's, and the worst is the one of largest magnitude. It gives the CPU time of each characteriser, its own process with every child, for the whole characterisation of the six cells. Each table whose worst difference is over 5% is listed with one sentence on its measured cause from `peer/causes.tcl`, or as not explained yet.

### Packages

CharLib's own instructions ask for a modified PySpice from a git repository, which is not on PyPI, so the peer uses PySpice 1.5, the version that PyPI serves. With it, CharLib 1.0.0 cannot run as shipped, and `peer/run_charlib.py` starts CharLib with three changes that leave its decks, steps and measures as CharLib writes them.

| problem with the served packages | what `peer/run_charlib.py` does |
|---|---|
| PySpice 1.5 returns no `.meas` results from its shared ngspice, so CharLib stops at its first delay | reads the measures from ngspice's output |
| ngspice 45 loads `sky130.lib.spice` more slowly with each circuit that a process has loaded, 12 s, 38 s, 60 s and 86 s for the first four in one process here, and PySpice loads every point as a new circuit | runs every analysis in a child forked from a process that has loaded none |
| CharLib takes a function's operands in the order of a Python set, which changes from run to run, and pairs them with its stored test vectors for `a`, `b`, `c`, so an AOI21 arc ran at a side state that does not sensitise it | sorts the operands, which pairs `A1`, `A2`, `B1` with `a`, `b`, `c` |

`tests/peer_launcher.py` tests these changes with stand-in simulators: measures read, failed and absent, a result that crosses from the child, a failure and a crash in the child, and the AOI21's test vectors, each of which must sensitise its arc.

### Results

The committed report `doc/peer.md` comes from one `make peer` on a clean clone of commit `5e43e71` with an empty `HOME`, on this machine's eight cores, run at the lowest priority while other runs shared the machine. That run went through every step and wrote the report itself. Its tables of differences are the same, entry for entry, as those of the earlier run of `f6a9c8e`, and only the times differ.

Over the 36 tables, 1,764 points in all, the median difference of every table lies within 0.07%. Every delay table's worst difference is within 0.7% but two. The AOI21's B1 fall delay differs by −3.5% at a 1.5 ns input, and the `inv_4` fall delay by 0.03 ps at a point where Jetra's delay is −0.46 ps, which is −6.6% of it. Six tables differ by more than 5% at a point, and `doc/peer.md` gives each its measured cause. Five are transitions at the lightest loads, where the output edge lasts one or two of CharLib's steps of 4.17 ps. CharLib's own deck for each of those points, run again at a step of 0.1 ps, gives Jetra's value within 0.1 ps. The remaining one is the `inv_4` delay above, whose source is not explained yet.

| characteriser | simulations | CPU | CPU a simulation | wall, eight cores |
|---|---|---|---|---|
| Jetra, from an empty cache | 32,634 transients | 1,713 s | 0.052 s | 557 s |
| CharLib | 1,087 transients and AC analyses | 6,962 s | 6.4 s | 3,654 s |

CharLib spends about 120 times Jetra's CPU on each simulation, because every point loads the models afresh, where Jetra loads them once for each chain's deck. It simulates 1,087 points where Jetra simulates 32,634, since Jetra also checks and splits its grid and searches for `max_capacitance`.

## Tests

`make test` runs every `tests/*.test` file in one `tclsh` process, and `tclsh tests/all.tcl FILE ...` runs the files that you name. No test may be skipped, and a skipped test counts as failed. `make peer-test` runs `tests/peer_launcher.py` in the peer's virtual environment, as described under [Peer characterisation](#peer-characterisation).

| file | holds |
|---|---|
| `header.test` | the kit header's values and units, and a header that lacks each key or garbles a unit |
| `function.test` | arcs, side states and senses from Liberty functions |
| `chain.test` | each chain's thresholds, ramp, step, stop time and sources under a header with unequal rise and fall thresholds, the side inputs of the NAND2 and of each AOI21 state, the slowest of unequal states in both orders, and the tables, side tables included, that the measurements fill, with a different state slowest at different points |
| `measure.test` | the measures in ngspice on known waveforms, the tail from the output's own threshold, just past and just short of each threshold, and logs that are missing, failed, aborted or garbled |
| `grid.test` | bilinear interpolation off the grid and in the last interval, the splitting rule just past and just inside 1% and 0.5 ps, the final check's count and worst of its misses, found first and last, a split where the slowest of two side states bends, and none on a state that is never the slowest |
| `search.test` | the `max_capacitance` bracket, a load just past it, and the worst of unequal curves in both orders |
| `cache.test` | keys that change with a measure, step, option, model line, netlist, `.spiceinit` or ngspice version, and a second run that simulates nothing |
| `run.test` | the runner's worker limit, logs and statuses, and the abort rerun, a crash and an exit status with a stand-in simulator |
| `capacitance.test` | a known 2 fF capacitor measured by the same bench within 1% |
| `liberty.test` | the writer, the table reader on garbled, repeated and malformed tables, the written library's header and the grids of every cell, and each cell's `max_capacitance` against a second simulation |
| `side.test` | the side table's writer and the package's reader with the tail tables, garbled, missing and out-of-range tables, thresholds, units and digests, the conversion to seconds and farads against hand values, a side table refused beside another Liberty, the comparison just past 1% and 0.5 ps in both orders, each side table's indexes, SHA-256 and units against the Liberty beside it, every written entry against the cached measurement, the slowest of its states where it has several, every tail shorter than its 10-90 slew, and the committed side table against the rebuilt one within 1% or 0.5 ps at every entry |
| `verilog.test` | the Verilog writer's ports, function, operator order and chosen entries on a stand-in cell, a table that lacks the point, and each delay of every built model found at the stated point of its table |
| `mapping.test` | the mapped comparator's cell types and counts against the Liberty, the SAT proof against the RTL, a foreign, undefined or redefined cell, a missing or cut netlist, a netlist with two outputs swapped, and the committed script mapping the RTL again |
| `waveform.test` | one `inv_1` point of each edge run again, its output read sample by sample, and its 10-90 and 20-80 slews against the side table and the Liberty within 0.5% |
| `spef.test` | hand-written SPEF in NS and PS, PF and FF, OHM and KOHM, and unit multipliers of 2 and 10, against values written in the test, the coupling factor, a connection's attributes, every bad input of the reader with its file and line, a total just inside and just past 0.1%, and every net of the routed fixture against OpenSTA's `report_net` |
| `tree.test` | parents before children and depths on a split, the same tree from the resistors in the other order, sink capacitances by edge, a missing or garbled sink capacitance, an input port as the driver and an output port as a sink |
| `moments.test` | `y1` against the downstream capacitance, the π model against its moments with the zero-`Cnear` rule, and Elmore against the path sums, at every node of every tree of `tests/cases/` and of the fixture, parallel branches added in both orders, the three-node tree by hand, the two-segment model against its own four moments, a downstream that is one π model already, the committed zero-`Cnear` case, and refused π models |
| `response.test` | every node of every committed case from 0 to 1 with coefficients summing to 1, the usual case of two inputs into two poles or a leaf, written out, against the general path term for term and giving way to it near a singular point, the response near and at each singular point against a Radau IIA integration within 1e-7 of the swing and moving in proportion to the distance, the limit's closeness from both sides, the two-segment case, the leaf, the `C1 = 0` limit and the driver pin with each model against ngspice within 0.5%, a case worked from the nodal equations, and garbled elements and inputs with a sum just past and just inside 1e-6 |
| `reduce.test` | the closed-form error against Gauss-Legendre quadrature within 1e-6, `E` at the best `x1` below its neighbours, the gradient and Hessian against central differences, the sums written out for three and four terms against the loop, two equal time constants and three within 1e-3 at the 1.01 bound, a step part at the floor, a fast term just above the floor inside the region, the bound winning, each not above the least `E` on a fine grid, a floor of 1e-13 moving the crossings by less than 1e-6, a saddle that Newton converges to and the fit below it, exact two-exponential fits in both orders, network responses in both orders, two basins, a response close to one exponential and two narrow valleys, the join of a descent and the margin by which one end replaces another in both orders, two close poles of the comparator's net `_21_`, the leading terms of unequal areas and none for one time constant or two within the ratio, the growth rule just past and just inside 1e-9 and its rounding floor, Newton from the guess lowering `E` at every step, the Newton and halving counts just reached and one short, a count of one step for every run failing with the place, and garbled waveforms |
| `crossing.test` | one exponential at 50%, 10% and 90% against `tr ln 2`, `tr ln(10/9)` and `tr ln 10`, a level just below the final value and one just above it, a level never crossed, two exponentials in both orders and against a bisection, a waveform that dips first, a waveform that overshoots crossed at 1.695 ns, not on its flat tail, two close time constants with opposite coefficients at five levels, the step count just reached and one short, the quadratic estimate worked for one waveform, and garbled waveforms with a sum just past and just inside 1e-6 |
| `chain_pin.test` | ten-element RC chains drawn from a seed alone, the pin's exact response to a step behind `Rd` with each pin model against ngspice on the same pin-model network at 10%, 50% and 90% within 0.5%, garbled and missing measures failing, and EDM's error on the whole chains against ngspice printed by depth |
| `bench.test` | the benchmark's analysis time read from a captured ngspice report, a missing, garbled or repeated time, missing and failed measures, the median and worst ratio of unequal values in both orders, a workload's figures, the 47-node case's deck, its deck at 2 fF and cut at 3 ns, and the fixture's decks |
| `edm.test` | one segment from an ideal source against its response worked from the circuit, with the π model standing in for the two-segment model, a step at the pin, the committed zero-`Cnear` case, the fit's invariant with the floor at every node of every committed and fit case from the ideal source, from a step behind its `Rd` with each pin model and from the step at the pin, ten RC chains from a step behind `Rd` fitting every node with each pin model, a floor of 1e-13 moving the chains' delays and slews by less than 1e-6, a sweep of `tr` across the pin's pole on three cases with each model without a failed fit or a step in any sink's delay, the failing fits and crossings of the former reduction fitted and crossed, garbled sources and models, and the study's near sink, worst, median and stale reference runs |
| `generate.test` | every committed case and every fit case written again byte for byte and none without a seed, the fit set disjoint from the committed cases and covering every driver, band and input with the path sweep of `inv_4` and `inv_8`, a multiple of `Rd` that is garbled, zero, negative or on a light or heavy line, a case for every seed, the CI sample's coverage, each case's wire capacitance through Jetra's reader and through OpenSTA within 0.1% with OpenSTA reading it without an error or warning, the AOI21 drawn first for 23 sinks and drawn again, a stratum that no draw fits, the lightest load, every shielded case's path against its target, the shielded draw just at and just past `max_capacitance` and on `thesis018`, a `met1` and a `thesis018` segment by hand, a garbled seed list, an unknown workload and the kit `nokit`, and the comparator's SPEF and SDC written again byte for byte, every net of its netlist in the SPEF, OpenSTA reading it with every net annotated and each wire capacitance within 0.1%, and a garbled netlist, an unknown cell, two drivers and an overloaded port net |
| `reference.test` | the slowest side state of unequal values in both orders, alone and in each case's results, the fragments of the AOI21's `B1` arc, the ramp, the 1 fs step, each receiver's capacitance by edge, the measures under a header with unequal thresholds, every deck line among the lines that the keys hold, cache keys that change with each line of a fragment, each step setting, the deck header, the netlist, `.spiceinit`, the version and the executable, a second run of the CI sample that simulates nothing, one run alone against its batch within 0.01%, an abort once, an abort twice, a crash, missing and garbled results with a stand-in simulator, logs with an error, a foreign, repeated or extra result or a slew out of order, garbled cache entries, the Elmore bound on every sink of the CI sample, the three second sources, the ideal source's `Rd`, `tr` and trigger, and garbled cases and case lists |
| `table.test` | the lookup on a 3 by 4 table whose entries all differ, on the grid, off it in both axes, in the last intervals, on each edge and just past it, past two edges at once, every garbled table and query, and nine points against OpenSTA's `report_dcalc` on a Liberty written for the test |
| `driver.test` | the waveform integral and crossings against closed forms, each effective capacitance of a plain capacitor within 0.1% from an exponential and a step, a π load behind a strong and a weak driver against hand calculations, the source fit and its clipping just past `Rd C ln 4`, each rule's `Rd` on a synthetic table and of `inv_1` against three table entries, `Rd` across grid loads, a table that falls, the fixed point at a grid load and across a jump, the step count just reached, extrapolation named, a refused cell, and garbled edges, slews and models |
| `playback.test` | the class error just past the 40 ps floor, the worst of unequal errors in both orders, the choice of rule and model by share and by worst in both orders, the bench outside `signoff run`, the model fitted on a lumped load of `inv_1` and `inv_8` at both edges against the tables within 0.5% or 0.5 ps in ngspice, and the fitted `inv_1` into 1,000 um of `met1` against the transistor within 2% at the far sink, with `Rd` doubled missing it |
| `stage.test` | a ramp's slews, a single RC whose slew columns give `RC ln 9` and `RC ln 4`, a net without wire, the quadrature rule's far-sink 10-90 slew against a hand calculation and the transistor run at both edges, a committed case's nets, left-out tie net and stage sums, a net computed again alone, each error of the design's nets, the topological order in both orders of the input and a loop, the senses, the worst slew and largest interconnect of unequal arcs in both orders, the SPEF's pin names, each error of a pass naming the net, the arc or port, the edge, the input slew and the node, and the SDF writer's values, units, escapes, digits just past their limits, missing nets and edges, and a failed write that leaves the earlier file |
| `sta.test` | every command in `sta` from the global namespace with `help` and `>`, on a committed case and on the comparator, `read_sdf` of each SDF without a warning, every arc of the comparator annotated, the arrival at `greater` against Jetra's sums along its path, the ports in the per-sink tables, each error with no SDF left behind, a write that fails keeping the earlier SDF, and the transitions and loads read from OpenSTA |
| `peer.test` | the Liberty reader `jetra/liberty.tcl` on both libraries' forms, input capacitances by edge or plain, and missing, garbled, repeated and cut tables and units, the comparison's median and worst against a hand calculation, the worst of unequal values in both orders and signs, a missing or extra arc, a slew index taken as the Liberty's, a point just inside and just past the grid's tolerance, the report's list just past and just inside 5%, and garbled logs and times |

## Sign-off

`signoff/jetra.toml` includes the locked `signoff/jetra.limits.toml`, gives the tt corner its Liberty, and names the cells, their netlists and their committed Verilog models in `[library]`. With `[[rebuilt]]` it holds the committed sample `lib/jetra_sky130_tt_025C_1v80.lib` to the rebuilt one within 1% or 0.5 ps, and each model in `lib/verilog/` to the rebuilt one text for text. The committed sample, its side table and the models are written by the characteriser and say so in their header comments. After a change that moves the tables, you copy the built files from `build/lib/` and `build/verilog/` over them. `[[rebuilt]]` does not name the side table, and `side-rebuilt` in `tests/side.test` holds it to the Liberty's bound.

Seven planted faults are patches in `tests/faults/`, each applied by `signoff` to a copy of the project. Three are in the characteriser and its netlists. The `arcs` check sees a table only at the points that it draws, within 5% or 2 ps, so a fault that moves a table by a few percent can pass it. The two faults that move tables therefore name `rebuilt`, which compares every entry of the committed sample. The wrong timing sense leaves every table as it was, and signoff's `liberty` check finds a sense that does not fit the function.

| fault | patch touches | build in the copy | caught by |
|---|---|---|---|
| `nand2_rise_fall_swapped` | the Liberty writer swaps the whole rise and fall groups of the NAND2's A arc | `tclsh char/characterise.tcl -cached-only`, which fails rather than simulate | `rebuilt` |
| `inv_4_length_doubled` | the `inv_4` pull-down nfet at l = 0.30 | `tclsh char/characterise.tcl`, which simulates `inv_4` alone | `rebuilt` |
| `a21oi_timing_sense` | the Liberty writer gives the AOI21's B1 arc `positive_unate` | `tclsh char/characterise.tcl -cached-only` | `liberty` |

The other four are in the calculator. Each runs only the test file that must catch it, `tclsh tests/all.tcl FILE`, and signoff requires that the file fails in the copy and prints the failure line of the named test.

| fault | patch touches | command | must print |
|---|---|---|---|
| `cnear_cfar_swapped` | the π model gives `Cnear` for `Cfar` and `Cfar` for `Cnear` | `tclsh tests/all.tcl moments.test` | `==== moments-pi-invariant FAILED` |
| `branch_dropped` | a split keeps its first branch and drops the others | `tclsh tests/all.tcl moments.test` | `==== moments-y1-downstream FAILED` |
| `spef_capacitance_scaled` | the reader takes PF and FF as 1000 times their size | `tclsh tests/all.tcl spef.test` | `==== spef-units-units_ns_pf_ohm.spef FAILED` |
| `sdf_rise_fall_swapped` | the SDF writer puts each `IOPATH`'s fall delay in place of its rise delay and the other way round | `tclsh tests/all.tcl sta.test` | `==== sta-comparator-arrival FAILED` |

Six benches, `playback_CELL`, play back the driver model of each driving cell on the CI sample, as described under [The gates](#the-gates). Each prints its cell's class figure for each workload, and the rows `accuracy_playback_met1_delay_CELL` and `accuracy_playback_thesis018_delay_CELL` hold it to 5%. The rows of the refused `inv_8` are printed and gate nothing.

`signoff/pending` lists what is not met or not built yet, and the driving cells that Jetra refuses, as `calc:driver:CELL` with the figure that missed. CI prints it, and fails if a row there names signoff's `arcs` or `reference` check or an accuracy row.

## Continuous integration

`.ci/run` installs the Debian packages that it uses (`tcl`, `tcllib`, `tcllib-critcl`, `make`, `coreutils`) and stops if `ngspice`, `sta`, `yosys`, `iverilog` or `signoff` is missing, since those are the machine's own builds. It runs with an empty `HOME`, calls `make test`, which builds the library and runs the CI sample's reference runs before the tests, and `make peer-test`, which installs CharLib and PySpice from PyPI into `build/peer/venv`, runs `signoff run signoff/jetra.toml` whole, and prints `signoff/pending`. The peer run itself, `make peer`, is not part of CI, because it takes over an hour and its comparison does not gate.

## Repository layout

| path | contents |
|---|---|
| `cells/` | the cell netlists |
| `char/` | the characteriser, its deck templates, and the Liberty and Verilog writers |
| `lib/` | the committed Liberty sample, its 10-90 side table and the Verilog models in `verilog/` |
| `designs/` | the comparator's RTL, its Yosys script, its mapped netlist with the generated SPEF and SDC, the flow set-up of the routed fixture in `flow/`, and `mapping.tcl` with the checks of a mapped netlist |
| `jetra/` | the calculator's package: `spef.tcl`, `tree.tcl`, `moments.tcl`, the Liberty reader `liberty.tcl`, the side table reader `side.tcl`, the lookup `table.tcl`, the exponential delay metric's `response.tcl`, `reduce.tcl`, `crossing.tcl` and `edm.tcl`, the driver model `driver.tcl`, the stages `stage.tcl` and `design.tcl`, the SDF writer `sdf.tcl`, the commands in `sta` `sta.tcl`, and `pkgIndex.tcl` |
| `study/` | the case generator `generate.tcl` with its seed lists `seeds.txt` and `fit_seeds.txt`, the CI sample `ci_cases.txt`, the reference runner `reference.tcl` with its deck templates in `templates/`, the ideal-source study `ideal.tcl`, the driver-model playback and sign-off bench `playback.tcl`, `bench.tcl`, the benchmark of EDM against ngspice, and `refit.tcl` with `refit.py`, which compare the reduction's fits with those of an earlier commit |
| `peer/` | the CharLib launcher, the comparison, the measured causes of differences and the CPU timer |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | the tests, the RC chains `rc_chain.tcl`, the stand-in simulators of the characteriser and the reference runner, `cases/` with the test capacitor, the hand-written SPEF cases, the RC segments of the reference runner's second sources, the Liberty of the lookup's OpenSTA test in `liberty/`, a captured ngspice report of the benchmark in `bench/`, the generated cases in `thesis018/` and `met1/` and the fit set in `fit/`, `fixtures/` with the routed comparator, and `faults/` with the planted faults |
| `doc/design_review.rst` | each finding of the design review with the test or run that covers it |
| `doc/peer.md` | a copy of `build/peer/peer.md`, the report of the last full peer run, written by `make peer` |
| `doc/ideal_source.md` | the ideal-source study's report on every committed case, written by `make study` |
| `doc/playback.md` | the driver-model playback's report on the fit set and every committed case, written by `make study` |
| `doc/bench.md` | the benchmark of EDM against ngspice, written by `make bench` |
| `doc/refit.md` | the reduction's fits against those of commit `2ba2ea2`, written by `study/refit.tcl` and `study/refit.py` |
| `.ci/run` | the CI script |
