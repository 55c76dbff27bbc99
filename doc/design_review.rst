Design review
=============

This table follows each finding of the design review of the architecture to
the test or run that covers it. A finding whose part is not built yet names
the step of the order of work that covers it, and its part stands in
``signoff/pending``. The second table holds the cases of the second review of
the plan, which were read against the plan and probed where a probe serves.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 7 25 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - 10-90 slew of an exponential source
     - ``inv_1`` falling into 25.4 fF from a 23 ps input has a 10-90 to 20-80
       ratio of 1.43, where any exponential source gives at least 1.547.
     - high
     - Every point measures its 10-90 slew in the same run as the Liberty
       entries, and the characteriser writes it into a side table beside the
       Liberty, with the indexes of the Liberty's table of the same arc and
       edge.
     - The 10-90 measure is tested in ``measure-fall`` and
       ``measure-rise-short-90`` (``tests/measure.test``). ``waveform-slews``
       (``tests/waveform.test``) reruns one ``inv_1`` point of each edge and
       holds the side table's 10-90 and the Liberty's 20-80 slew to the
       waveform read sample by sample within 0.5%. ``chain-tables`` checks
       which table each measurement fills, and ``side-measured``
       (``tests/side.test``) reads every written entry back from the
       measurement cache. In the driver fit the pin's 10-90 slew is the side
       table's at its own effective capacitance, and ``driver-fit-plain``
       (``tests/driver.test``) holds it to the table on a plain capacitor.
       A sink's 10-90 slew adds the pin's side-table slew and EDM's step
       slew in quadrature. ``stage-quadrature-hand`` (``tests/stage.test``)
       holds the far sink of ``met1/s03_907919_light_fast`` to a hand
       calculation of that sum within 0.1% at both edges, and
       ``stage-quadrature-transistor`` to the transistor run within 10%,
       which twice the value and the other edge's value miss. The study's
       5% bound on sink slews is step 11.
   * - 2
     - No feasible wire for large fan-out on a weak driver
     - The AOI21 with 20 sinks of 6.3 fF needs 127 fF against its 90 fF
       ``max_capacitance``.
     - medium
     - The driver is drawn first and drawn again when its sinks do not fit.
     - ``generate-aoi21-drawn-again`` (``tests/generate.test``) draws a
       23-sink ``met1`` net whose first driver is the AOI21, with 102 fF on
       the shortest wire against its 85.1 fF, and requires another driver.
       ``generate-refused`` requires a case that no draw fits to fail with
       its name, and ``generate-every-seed`` requires a case for every seed
       of the committed list.
   * - 3
     - Two Liberty faults sit inside the ``arcs`` bound
     - A doubled ``inv_4`` length and a NAND2 rise and fall swap move tables
       by 0.2% to 8.3%.
     - high
     - ``[[rebuilt]]`` compares every entry of the committed sample with the
       rebuilt one within 1% or 0.5 ps, and both faults name that check.
     - The ``[[fault]]`` entries ``nand2_rise_fall_swapped`` and
       ``inv_4_length_doubled`` in ``signoff/jetra.toml``, with their patches
       in ``tests/faults/``, each caught by ``rebuilt`` in every
       ``signoff run`` of ``.ci/run``.
   * - 4
     - The SPEF unit fault is invisible
     - A reader that takes FF as 1e-12 scales the total and every capacitor
       alike.
     - high
     - A reader test on a fixture with hand-known values in every unit, and
       a reference that never passes through the reader.
     - ``spef-units-units_ns_pf_ohm.spef``, ``spef-units-units_ps_ff_kohm.spef``
       and ``spef-units-units_multiplied.spef`` (``tests/spef.test``) read
       hand-written SPEF in NS, PS, PF, FF, OHM and KOHM, with unit multipliers
       of 1, 2 and 10, against farads, ohms and seconds written in the test.
       ``spef-fixture-openroad-sta`` holds every net of the routed fixture to
       the wire capacitance that OpenSTA's ``report_net`` prints after its own
       ``read_spef``. The ``[[fault]]`` ``spef_capacitance_scaled`` reads PF
       and FF 1000 times too large and must fail the unit tests in every
       ``signoff run``. The generator's own reference is step 6.
   * - 5
     - Verilog models without ``specify`` fail ``liberty``
     - ``assign Y = !A;`` alone gives "(A => Y) has no delay in Verilog".
     - medium
     - The characteriser writes a ``specify`` block with one stated table
       entry, and a test checks which entry.
     - ``verilog-built-entries`` (``tests/verilog.test``) finds each
       ``specify`` delay of every built model in its table and requires that
       it stands at the stated point and nowhere else, and
       ``verilog-stated-entry`` checks the choice on a stand-in cell whose
       entries all differ. ``[library]`` names the models in ``lib/verilog/``,
       so signoff's ``liberty`` check holds each delay within its tables'
       range in every ``signoff run`` of ``.ci/run``.
   * - 6
     - A missed accuracy class could leave CI green
     - A path class at 12% moved to a pending row that CI did not read.
     - high
     - Accuracy rows are gates from the day their part lands, and CI fails
       on a pending row that names one.
     - ``.ci/run`` fails when ``signoff/pending`` names ``spec:accuracy_*``,
       ``arcs`` or ``reference``. The rows themselves are step 11.
   * - 7
     - One ngspice abort kills a whole batch
     - A 53 ps ramp under ``.tran 1p 12n`` aborted at 3.5 ns and lost 36 of 72
       measures.
     - medium
     - Every transient sets its stop time and maximum step. An aborted point
       runs once more with a step four times smaller, and a second abort
       stops the run with the point named.
     - ``run-abort-once``, ``run-abort-cached``, ``run-abort-twice``,
       ``run-crash`` and ``run-exit-status`` in ``tests/run.test``. The
       study's runner fixes each workload's stop time and maximum step, and
       splits an aborting deck until the fragment is named.
       ``reference-abort-once``, ``reference-abort-twice``,
       ``reference-crash``, ``reference-missing`` and ``reference-garbled``
       in ``tests/reference.test`` cover it with a stand-in simulator.
   * - 8
     - The cache key misses what decides a result
     - A fixed ``fall=1`` in a measure hit the old cache entry.
     - medium
     - The key holds the deck header, the cell netlist, both step settings of
       the point's lines, ``.spiceinit``, ``ngspice --version``, the
       ``ngspice`` executable, the model files of the section and the kit's
       build record.
     - ``tests/cache.test`` changes a measure, the step, the rerun step, the
       options, the model section, the model files, the netlist,
       ``.spiceinit``, the version and the executable, and each misses. For
       the study's cache, ``reference-key-changes`` (``tests/reference.test``)
       changes a tree line, the ramp, a side source, a receiver capacitor, a
       measure, each step setting, the deck header, the netlist,
       ``.spiceinit``, the version, the executable and the model files, and
       ``reference-second-run`` runs the CI sample again and simulates
       nothing.
   * - 9
     - Densified characterisation overruns its budget
     - About 8,000 transients for six cells against 10 minutes on two cores.
     - high
     - Steps follow the ramp and the load's time constant, each arc and edge
       is its own process, and the measured time goes into the README.
     - The README gives the measured time of the six cells on two cores, with
       the run that measured it.
   * - 10
     - Fault builds repeat the characterisation
     - Two Liberty faults re-simulated all six cells inside ``signoff run``.
     - high
     - Every point is cached under ``build/cache/char/``, which signoff copies
       with the project.
     - ``cache-second-run`` in ``tests/cache.test`` runs the characteriser
       with ``-cached-only`` and gets the same Liberty. The NAND2 and AOI21
       faults build their library with ``-cached-only``, so they cannot
       simulate, and the X4 fault simulates ``inv_4`` alone. The README gives
       each build's time.
   * - 11
     - The 5% stage budget is spent twice, and paths get a false floor
     - Interpolation at 2.5% and EDM at 3.6% give 6.1% before the driver.
     - medium
     - Intervals split until bilinear interpolation is within 1% or 0.5 ps.
       Path figures divide by the ngspice value alone.
     - ``grid-split-*``, ``grid-within-*`` and ``grid-final-check-*`` in
       ``tests/grid.test``, and the checks of every table in each ``make``,
       whose misses after the last pass the Liberty's header comment counts.
       The shares in the report are step 11, the path figure step 12.
   * - 12
     - Steps of the order of work exceed three hours
     - Step 1 once held five netlists, two faults and the whole
       characteriser.
     - medium
     - Twelve steps, each one part with its own tests.
     - Every step.
   * - 13
     - The reduction falls back on rounding noise
     - Rounding near convergence raised the error by one unit in the last
       place.
     - low
     - The fallback starts only when the error grows by more than 1e-9 of its
       value.
     - ``reduce-growth-share`` (``tests/reduce.test``) counts a growth of
       2e-9 of the error and lets 5e-10 through, ``reduce-growth-floor``
       covers the rounding floor that an error down at the rounding of its
       sums needs, and ``reduce-growth`` has Newton refuse a step only past
       both. ``reduce-smooth`` fits with Newton alone the two responses
       whose error grew by an ulp and within the rounding floor under the
       earlier Newton in three unknowns.
   * - 14
     - Driver-pin slews from one effective capacitance miss on shielded nets
     - ``inv_1`` into 1,000 um of met1 gives a far-sink 10-90 slew 11.4% low.
     - high
     - A second effective capacitance over the slew window.
     - ``::jetra::driver::effective`` gives ``Ceff_slew`` for the 20-80 and
       the 10-90 window, and ``driver-plain-effective``
       (``tests/driver.test``) holds both to a plain capacitor within 0.1%.
       ``driver-pi-strong-r`` holds ``Ceff_delay`` of a shielded π load to a
       hand calculation. The sink slews that combine them with the wire are
       steps 10 and 11.
   * - 15
     - The driver model alone spends the 5% on ``inv_8``
     - ``Rd`` from the 20-80 slope plays back 8.3% late on 3,000 um of met1.
     - high
     - The rule for ``Rd`` is chosen by playback on a fit set and judged on
       other seeds.
     - ``doc/playback.md``, written by ``make study``, plays back both rules
       with both pin models on the 92 cases of the fit set and the 171
       committed cases. The fit set chose the tail rule with the two-segment
       model. The benches ``playback_CELL`` of ``signoff/jetra.toml`` play
       back the CI sample under ``signoff run`` and hold each driving cell's
       worst sink to 5% per workload. ``inv_8`` missed on ``met1`` and is
       refused as a driver, ``calc:driver:sky130_fd_sc_hd__inv_8`` in
       ``signoff/pending``.
   * - 16
     - The effective-capacitance iteration has no fixed point at grid loads
     - The effective capacitance alternates between 80.09 and 82.62 fF.
     - medium
     - ``Rd`` is held fixed and taken over more than one interval, and a
       jump across a grid load takes the grid load.
     - ``driver-grid-load`` (``tests/driver.test``) builds a table whose
       fixed point is its middle load, and ``driver-grid-jump`` a map that
       jumps across a grid load. Both end at the grid load inside 20 steps.
       ``driver-steps-limit`` settles with the count that a fit needs and
       fails with one fewer. ``driver-rd-continuous`` and
       ``driver-rd-continuous-inv_4`` hold ``Rd`` just below and just above
       a grid load within 1%.
   * - 17
     - Commands declared in ``::sta`` are not callable from the prompt
     - ``jetra_calc`` at the prompt is an invalid command.
     - medium
     - The package imports its commands into the global namespace.
     - ``sta-case-global`` and ``sta-comparator-commands``
       (``tests/sta.test``) call every command from the global namespace of
       an ``sta`` script and require ``namespace origin`` to give
       ``::sta``. ``sta-case-help`` requires ``help`` to print each
       command's usage into a file, and ``sta-case-redirect`` requires
       ``jetra_read_spef``, ``jetra_calc`` and ``jetra_report_net`` to write
       into the file that ``>`` names.

Findings of the later rounds
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 7 25 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The study's cache key leaves out the stimulus and the side states
     - The AOI21's ``B1`` arc gives 478 ps, 636 ps and 656 ps at its three
       side states, which a key of the tree alone would not tell apart.
     - high
     - The key is the exact text of every deck line that the fragment
       contributes, sources and receiver capacitors included.
     - ``reference-key-side-state`` (``tests/reference.test``) requires the
       three ``B1`` states of a committed case to differ only in their side
       sources, and to keep three keys when their names and comments are
       made equal. ``reference-key-changes`` changes one side-source level
       alone and misses the cache, ``reference-deck-keyed`` requires every
       line of a deck but its title and includes to be one that a key
       holds, and ``reference-fragments-aoi21`` checks each state's sources.
   * - 24
     - The π invariant rejects the zero-``Cnear`` case
     - ``Cnear`` is +1.6e-30 F or -3.9e-31 F in doubles where it is zero.
     - medium
     - The test asserts ``Cnear`` zero within rounding at a node without its
       own capacitor whose downstream has a single time constant.
     - ``moments-pi-invariant`` and ``moments-zero-cnear-case`` in
       ``tests/moments.test``.
   * - 25
     - The Elmore bound ties on near sinks
     - 40 met1 stubs from a zero-time ``PULSE`` under ``.tran 1p`` matched
       Elmore to the seventh digit, and 24 lay above it.
     - medium
     - The step is a PWL edge of 1 fs, and the comparison allows only the
       printed resolution of the measure.
     - ``reference-step-edge`` (``tests/reference.test``) checks the 1 fs
       edge at the driver pin, ``reference-rc-segment`` holds a 50 fs, a
       50 ps and a 1 ns segment to ``RC ln 2``, ``RC ln 9`` and ``RC ln 4``
       within 0.5%, and ``reference-elmore-bound`` holds every sink of the
       CI sample at or below its Elmore delay plus one unit of the sixth
       printed digit.
   * - 26
     - A rerun at the second step setting breaks the study cache
     - One aborting fragment sent its whole deck to the second setting, under
       keys that the next run never looked up.
     - medium
     - The key holds both settings' lines, an aborting deck is split until
       the fragment is named, and only that fragment runs at the second
       setting.
     - ``reference-abort-once`` (``tests/reference.test``) requires the
       others to keep the first setting and the named fragment alone to run
       at the second. ``reference-key-changes`` changes each setting alone
       and misses the cache. ``reference-batch`` runs one tree alone and
       inside the sample's largest batch and requires them to agree within
       0.01%.
   * - 27
     - Drawing the load before the sinks makes high fan-out seeds fail
     - 23 receivers of about 6 fF need 140 fF before any wire, and drawing
       the load first failed on 11% to 17% of 23-sink seeds.
     - medium
     - Receivers first, then the driver, drawn again only when the receivers
       on the shortest wire exceed its ``max_capacitance``, then the load.
     - ``study/generate.tcl`` draws in that order. ``generate-every-seed``
       and ``generate-committed`` (``tests/generate.test``) require a case
       for every seed of the committed list, written byte for byte as
       committed, so no seed is dropped for its outcome, and
       ``generate-aoi21-drawn-again`` covers the redraw.
   * - 28
     - Every committed case has a tie net and an input net without parasitics
     - ``jetra_calc`` would stop on 132 of the 135 cases at the net ``zero_``
       or at ``in``.
     - high
     - A constant net is left out and a net without SPEF is computed without
       wire, both named in the results.
     - ``sta-case-named`` (``tests/sta.test``) runs ``jetra_calc`` on
       ``met1/s03_907919_light_fast`` in ``sta`` and requires ``zero_`` to be
       named as left out and ``in`` as computed without wire, and
       ``sta-case-read-sdf`` requires ``read_sdf`` to read its SDF without a
       warning. ``design-case`` and ``design-constant``
       (``tests/stage.test``) check the same in plain ``tclsh``, with a net
       whose every pin the constants fix, and ``stage-bare`` requires the
       sinks of a net without wire to take the driver pin's delay and
       slews.
   * - 29
     - The tail rule for ``Rd`` needs a measure that nothing holds
     - The characteriser measures no output time from 50% to 90%.
     - medium
     - The characteriser measures the tail and writes it into the side table.
     - ``measure-tail-lines``, ``measure-tail-past`` and
       ``measure-tail-level`` (``tests/measure.test``) check the tail's
       measure in ngspice on known waveforms, and the side table's tail
       tables are
       read back from the cache by ``side-measured`` and held to the rebuilt
       ones by ``side-rebuilt`` (``tests/side.test``).
       ``side-tail-within-slew`` requires every tail to be shorter than its
       10-90 slew.
   * - 30
     - ``Ceff_slew`` as defined gives 1.33 C on a plain capacitor
     - The charge up to 80% over the window's share of the swing is 0.8/0.6 C.
     - medium
     - The charge between the window's crossings over the window's voltage,
       held to C on a plain capacitor within 0.1%.
     - ``driver-plain-effective`` (``tests/driver.test``) holds
       ``Ceff_delay`` and both ``Ceff_slew`` values of a plain capacitor to it
       within 0.1%, from an exponential and from a step, with either model.
   * - 31
     - The fit's second source cannot see a factor of 2 in ``Rd``
     - A lumped playback of ``inv_1`` into 10 fF passes with ``Rd`` or half
       of it.
     - medium
     - ``Rd`` is held to a hand calculation from two table entries, and the
       fitted model into 1,000 um of ``met1`` is compared with the transistor
       at the far sink.
     - ``driver-rd-hand`` (``tests/driver.test``) holds each rule's ``Rd`` of
       ``inv_1`` falling to the slope worked from three table entries within
       1%. ``playback-line`` (``tests/playback.test``) plays back the fitted
       model of ``inv_1`` into 1,000 um of ``met1`` and requires the far
       sink within 2% of the transistor run at both edges, and ``Rd`` doubled
       to miss 2%. ``playback-lumped`` plays back the model fitted on a
       lumped load of ``inv_1`` and ``inv_8`` at both edges against the
       tables within 0.5% or 0.5 ps.
   * - 32
     - No committed case shields ``inv_1``, ``nand2_1`` or ``a21oi_1``
     - The largest path resistance of the 135 cases was 298 ohm for
       ``inv_1``, a tenth of its falling ``Rd``.
     - medium
     - A shielded band in the generator's strata, for every driver at a fast
       and a slow input, in the seed list and the CI sample.
     - ``generate-shielded`` (``tests/generate.test``) holds every shielded
       case to 0.3 of its falling ``Rd`` on its drawn path, or to its
       ``max_capacitance``, and ``generate-ci-sample`` requires a shielded
       ``met1`` case of every driver at a fast and a slow input in the CI
       sample. ``generate-shield-at-limit``, ``generate-shield-past-limit``
       and ``generate-shield-thesis018`` cover the draw's limits.
       ``generate-fit-coverage`` requires the fit set's shielded ``met1``
       net of every driver at a fast and a slow input, and its path sweep
       of ``inv_4`` and ``inv_8`` from 1 to 15 times ``Rd``.
   * - 33
     - The singular-point tests cannot pass on correct code
     - The exact response 1e-3 from a pole differs from the limit by 2.7e-4
       of the swing, so a bound of 1e-9 on that difference fails.
     - low
     - The response near each point is compared with a numerical integration
       at the same parameters, and its distance from the limit must shrink in
       proportion.
     - ``response-limit-tau1``, ``response-limit-tau2`` and
       ``response-limit-zero`` (``tests/response.test``) compare the response
       at 1e-3, 1e-6 and 1e-9 on both sides of each point, and the limit at
       it, with a Radau IIA integration within 1e-7 of the swing, and bound
       the distance from the limit by a constant times the parameter's.
       ``response-limit-edge`` holds the two forms within 1e-9 on both sides
       of the closeness.
   * - 34
     - The ideal-source study took the slower edge's raw slope as ``Rd``
     - ``inv_1``'s ``driver_resistance`` of 8,166 ohm is its rising slope,
       2.7 times its falling ``Rd``.
     - low
     - Each edge's ``Rd`` is its own table's slope over ``ln 4``.
     - ``reference-ideal-source`` (``tests/reference.test``) requires each
       ideal run's resistor to be ``::jetra::liberty::resistance`` of its own
       edge, and ``liberty-resistance-hand`` holds that rule to a hand
       calculation. ``edm-stale-source`` (``tests/edm.test``) fails a
       study whose reference runs used another source.
   * - 35
     - A chain test held EDM to 0.5% of ngspice
     - Ten-element chains from a step with the π model put the pin's 50%
       crossing 11.9% to 50.2% late, and the thesis's own Table 2.2 gives
       3.95, as a fraction, at the first element.
     - high
     - The tests hold what the repair changes, and EDM's error on such
       chains is reported as a measured figure.
     - ``chain-pin-ngspice-pi`` and ``chain-pin-ngspice-two-segment``
       (``tests/chain_pin.test``) hold the pin's exact response, before any
       reduction, to ngspice on the same pin-model network from the same
       step at the 10%, 50% and 90% crossings within 0.5%.
       ``chain-edm-figure`` prints EDM's error on the same chains against
       ngspice by depth and holds only that the runs parsed.
       ``edm-chains-fit`` (``tests/edm.test``) requires every node of such
       chains to fit with each pin model, and ``reduce-floor-least``,
       ``reduce-floor-off``, ``reduce-bound-wins`` and ``reduce-hard-cases``
       (``tests/reduce.test``) that each fit take the least ``E`` of its
       candidates, not above the least on a fine grid.
   * - 36
     - A step limit breaks the invariant of positive time constants
     - A two-segment pin fit with ``y2`` at 0.00042 of the largest time
       constant would, as drafted, have been fitted with ``y2 = 0``.
     - medium
     - ``y2`` has a floor of 1e-10 of the largest time constant, and the
       constrained minimum there is a fit at the floor.
     - ``edm-invariant`` (``tests/edm.test``) runs every committed and fit
       case from a step behind ``Rd`` with each pin model as well, and
       ``edm-chains-fit`` the chains, and both require positive time
       constants with ``y2`` at or above the floor at every node.
       ``reduce-floor-least`` fits a step part at the floor, and
       ``reduce-floor-crossings`` and ``edm-floor-chain`` hold the crossings
       of floor fits to those with a floor of 1e-13 within 1e-6.
   * - 37
     - OpenSTA's 20-80 slews were to be binned against ngspice's 10-90 slew
     - On ``met1/s03_907919_light_fast`` falling, ``report_dcalc`` gives
       52.1 ps, the table's 20-80 slew, where the sink's 10-90 slew is
       74.7 ps.
     - medium
     - OpenSTA's slews are compared with ngspice's 20-80 slew, and every
       slew column names its thresholds.
     - ``stage-single-rc-columns`` (``tests/stage.test``) holds a single RC's slew
       columns to ``RC ln 9`` and ``RC ln 4``. The study's columns are step
       11.
   * - 38
     - A net beyond the driver model's band still gets SDF values
     - ``inv_4`` passes its gates, but the fit set measured it at -14.86% on
       a net at 15 times ``Rd``.
     - medium
     - A net beyond its driver's band is refused as a refused driver is.
     - The repair of the driver model after step 11.
   * - 39
     - Three lists of refused cells are tied by no check
     - A refusal is written in ``jetra/driver.tcl``, as a
       ``calc:driver:CELL`` row and as ``refused_`` rows, and nothing ties
       them.
     - medium
     - A test fails unless the three lists name the same cells.
     - Step 11.

Cases from the second review of the plan
----------------------------------------

Each case below held for the plan. A case whose part is not built yet stands
in ``signoff/pending`` as a ``brief`` row of that part, which states the rule
the part must keep.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 24 20

   * - #
     - Case
     - How it was shown
     - Rule for the part
     - Covered by
   * - R1
     - Every generated net loads its driver to one fixed share of
       ``max_capacitance``, so light nets with slow inputs are never
       simulated.
     - Read from the plan, which draws receivers against half of
       ``max_capacitance`` and gives the wires the rest.
     - Draw each net's total load logarithmically from one receiver on a
       short wire up to ``max_capacitance``, and keep a light and a heavy net
       of every driver with fast and slow inputs in the CI sample.
     - ``generate-ci-sample`` (``tests/generate.test``) requires the CI
       sample to hold, for every driver, a net below a tenth of its
       ``max_capacitance`` and one above half, each at an input in the
       fastest and in the slowest third of its table. Random draws make
       light nets of the weak drivers rare, so the seed list has strata
       that name a driver, a load band and an input third, described in the
       README. ``generate-lightest`` draws a net at the bottom of its band
       and requires the least load that its receivers allow.
   * - R2
     - A node without a capacitor gives ``Cnear = 0``, which the plan calls an
       error.
     - From the plan's moment rules, a driver pin with no capacitor, then
       100 ohm and 10 fF, gives ``y1 = C``, ``y2 = -RC^2`` and
       ``y3 = R^2C^3``. Then ``Cfar = y2^2/y3 = C`` and ``Cnear = 0``.
     - Take a ``Cnear`` within rounding of zero as zero and use the ``C1 = 0``
       limit of the two-segment response. Commit a case with a driver pin and
       an inner node without capacitors.
     - The committed case ``tests/cases/spef/zero_cnear.spef`` has a driver
       pin and an inner node without capacitors, and
       ``moments-zero-cnear-case`` (``tests/moments.test``) requires both to
       give ``Cnear`` zero without an error. ``moments-pi-invariant`` asserts
       ``Cnear`` zero within rounding at every node without its own capacitor
       whose downstream has a single time constant, and positive elsewhere,
       on every tree of ``tests/cases/`` and of the routed fixture. The
       response's ``C1 = 0`` limit is held by ``response-limit-zero``
       (``tests/response.test``) against a numerical integration on both
       sides of it and at it, by ``response-ngspice-zero`` against
       ngspice, and in the pass by ``edm-segment`` and
       ``edm-zero-cnear-case`` (``tests/edm.test``), which runs the
       committed case.
   * - R3
     - Nets at the design's ports have no defined driver or load.
     - Read from the plan, whose paths run from input port to output port
       while a net must be driven by a cell.
     - An input port is an ideal ramp with its SDC transition, an output port
       a sink with its SDC load, in Jetra and in the path decks, and every net
       must be annotated.
     - In Jetra: ``sta-comparator-annotated`` (``tests/sta.test``) requires
       ``report_annotated_delay`` to show every cell arc and every
       interconnect of the mapped comparator annotated, those from its input
       ports and to its output ports among them, and ``sta-comparator-ports``
       requires the per-sink tables to show an output port with its SDC
       load and an input port with its SDC transition. The path decks are
       step 12, ``brief:study:paths``.
   * - R4
     - The two-exponential fit has no minimum when three time constants are
       close.
     - A least-squares fit of ``x1(1 - exp(-t/y1)) + x2(1 - exp(-t/y2))`` to
       ``1 - (1 + t + t^2/2)exp(-t)`` in NumPy went to ``y1/y2 = 1.04`` with
       ``x1 = 35`` and an error integral of 0.0019, falling further as the
       time constants merged. One exponential alone gives 0.092. No
       stationary point lies inside the feasible region.
     - Hold ``y1`` at least 1.01 times ``y2``, accept the constrained minimum
       there and check the Hessian in the other unknowns. Test three equal
       time constants.
     - ``reduce-double-pole`` (``tests/reduce.test``) fits two equal time
       constants at the 1.01 bound, and ``reduce-three-poles`` fits three
       within 1e-3 of each other there without failing. Three exactly equal
       ones give a ``t^2`` term, which no waveform term holds, and the
       response refuses an input that meets both poles of its network.
       ``edm-invariant``
       (``tests/edm.test``) holds every fit of every node of every committed
       case to ``x1 + x2 = 1`` with ``y1`` at least 1.01 times ``y2``.
   * - R5
     - The committed 10-90 side table is never compared with the rebuilt one.
     - Read from the plan, whose ``[[rebuilt]]`` names only ``lib/*.lib``.
     - A CI test compares the committed and rebuilt side tables at every entry
       within 1% or 0.5 ps and requires their indexes to equal the Liberty's.
     - ``side-rebuilt``, ``side-committed-indexes``, ``side-built-indexes``,
       ``side-committed-pair`` and ``side-built-pair`` in ``tests/side.test``.
       Each side table names the SHA-256 of the Liberty written with it, so a
       side table left from another build fails the pair tests. The
       comparison's own tests put an entry just past and just inside 1% and
       0.5 ps, in both orders.
