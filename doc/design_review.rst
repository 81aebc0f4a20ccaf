Design review
=============

The plan of bias-wright was read against the specification tables before any design work. Each row below is a failing case that the reading found, the fix that the plan took, and the test or sign-off run that must show the fix holds. A row whose part is not built yet says so, and its item stays in ``signoff/pending`` until it is.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The DDA's DC gain falls short of 60 dB. The kit's NMOS has a gm/gds of only 20 to 35 near a VDS of 0.27 V at ss and 125 C, so short folding sinks carrying large cascode currents give 4 to 12 Mohm on the NMOS side. The CMFB's switched load then pulls the signal gain to 55 to 58 dB.
     - Blocks ``dda_gain``.
     - Long NMOS sinks and cascodes, sinks that carry mostly pair current with little cascode current, and a CMFB load 1/(fs Cs) at least five times Rout. Ai is shown at 62 dB at tt before a netlist is written.
     - ``make size`` prints Ai and Af at tt and at the slow corner from the tables (64.44 dB and 61.18 dB for Ai at R = 500 kohm) and refuses a candidate under 62 dB at tt (``tests/test_sizing.py``). ``dda_ac`` at all 54 points after extraction in ``signoff run``; the run of 2026-12-22 at the area model's point gave 61.89 dB at worst. Af is 46.4 dB at worst, short of the 54 dB of sizing rule 3 and of its 60 dB stretch row, because the gain-boosted cascodes are not built. The ``gain_check`` transient (``make gain-check``, ``doc/gain_check.md``) measures Ai with the CMFB and the choppers clocked at tt: 63.48 dB against 65.37 dB in ``dda_ac`` at 0.2 V. The CMFB accounts for 0.66 dB and the choppers for 1.23 dB, so the check misses its 1 dB tolerance. ``doc/integrator.md`` gives three attempts on the choppers' share, made at the paper's point.
   * - R2
     - The brown-out window fails in the 40-sample mismatch run. The kit draws every npn13G2's area with a sigma of 10%, so a 1:8 array puts a sigma of 21 to 29 mV on the trip against about 50 mV of margin.
     - Blocks ``asserted_below_mc`` and ``released_above_mc``.
     - An 8:64 array in common centroid, mirror gates of 40 um2 or more, a preamplifier for the fast ramp, and a window budget with a corner column and a mismatch column. The ratio fault becomes 8:8.
     - The monitor has an 8:64 array under a core mirror of ratio 4 (``doc/brownout.md``). In the sign-off run of 2026-12-24 at 05:34 UTC the 40-sample rows are met on the schematic, with 20.8 mV left on each side in the worst sample, and the ``hbt_ratio_one`` fault (Q2 of 8 units) fails ``asserted_below``. Every mirror gate is 40 um2 or more, the decision pair's ratio drawn in W/L (the guide gives the runs that chose it). The common-centroid array comes with the layout, and the rows stay open under the layout's name.
   * - R3
     - An area model free to choose fs would pick 2 or 4 MHz, and a DDA sized for a UGF of fs still passes the 1 MHz row with its feedback tail halved, so the planted fault is no longer caught.
     - Blocks the ``tail_mirror_halved`` fault.
     - fs stays at 1 MHz. gmf is sized for 1.3 times the UGF row with the ``dda_ac`` load, so a halved tail reads about 0.7 times the row. gmi comes from the noise budget, and the feedback gain comes from Rout, not from gmf.
     - ``make size`` prints the UGF at the slow corner with the feedback tail halved and lists a miss when it is not below the row (``tests/test_sizing.py``). The area model (``biaswright/area.py``, ``doc/area.md``) sizes the DDA over fs and R, and its front shows the case: at fs = 2 MHz every point from 100 kohm up keeps a halved-tail UGF of 1.35 MHz or more and is refused, while the chosen point stays at fs = 1 MHz. With PMOS mirror units of 0.5 uA the engine sets the feedback tail to 1.5 uA at the chosen point (R = 500 kohm, C = 4 pF), for 1.396 MHz whole and 0.782 MHz halved in the tables. With units of 1 uA the tail would have been 2 uA and the halved tail 1.06 MHz, above the row. The ``tail_mirror_halved`` fault doubles the diode and the other mirrors so that only the feedback tail's ratio halves, and ``signoff run`` must see it fail ``dda_ugf``.
   * - R4
     - The feedback node carries loads that no bench saw. A large feedback pair behind the input chopper acts as 1/(4 Cgg fch) against R, which moves the signal-to-DAC weight away from n. A bench that closes the loop, or that feeds C forward, misreads the UGF.
     - Blocks ``dda_ugf`` or the tail fault.
     - ``dda_ac`` breaks the loop at the feedback gates. Each output drives C into a replica node with R to the DAC level and the feedback gate capacitance to AC ground. Cgg,f is held to C/10 at most and 1/(4 Cgg,f fch) to ten times R or more.
     - ``dda_ac`` as built. The feedback chopper is built, and the ``gain_check`` transient with every clock running gives a weight of the signal input against the feedback input of 6.537 at 0.2 V and 6.511 at 0.4 V, against n = 6.036 and 6.019 from ``dda_ac``, within its 10% tolerance.
   * - R5
     - The white-noise row is read at 20 kHz on the unchopped integrator, where flicker noise counts in full. Short sinks put the flicker corner near 300 kHz and the reading near 148 nV/rtHz.
     - Blocks ``white_noise``.
     - Noise at 20 kHz is computed with flicker included, the DDA's flicker corner is held at 2.5 kHz or below at the slow corner, sinks and sources are 4 to 8 um long, and the resistors' share is capped at 74 nV/rtHz.
     - ``make size`` prints the noise at 20 kHz with flicker (54.3 nV/rtHz from the DDA, 60.3 nV/rtHz with the resistors at R = 500 kohm) and the flicker corner, and refuses a candidate whose corner is over 2.5 kHz or whose noise with the resistors is over 0.9 times the row (``tests/test_sizing.py``). No candidate reaches the corner: the chosen sizing's corner is 26.3 kHz, so the rule is listed as unmet in ``signoff/pending`` and ``doc/dda_sizing.md`` gives the three attempts made at the paper's point. ``doc/engine_check.md`` holds the noise prediction against a separate ngspice run. ``integ_noise`` at all 54 points after the own extraction gives 61.00 nV/rtHz at worst (ss_wcs, 125 C, 1.067 V, 0.4 V), and ``make predict`` holds the engine's noise to it within 5.2% at every point.
   * - R6
     - An input common mode of 0 V fails at ff and 125 C, where the input devices need only 0.17 V to 0.23 V of VSG while the folding sink needs about 0.2 V. The output swing had been overstated.
     - Blocks ``dda_gain`` and ``dda_ugf`` at the low end of the range.
     - The input range is 0.2 V to 0.4 V, and every row runs at both ends.
     - ``dda_ac`` and ``integ_noise`` at ``vicm`` of 0.2 V and 0.4 V in ``signoff run``, every row met at both ends after extraction.
   * - R7
     - The own extraction wrote to the path where ``signoff extract`` writes Magic's netlist, so a comparison would read one netlist against itself.
     - Blocks the own extraction and its cross-check.
     - The own netlist goes to ``build/pex/``, and the comparison fails on two identical files.
     - ``biaswright/layout/extract.py`` writes ``build/pex/CELL.spice`` and refuses to write under ``build/extracted/``. Its ``compare`` command fails on two identical files, on a missing or garbled file and on a net outside 1.5 times Magic's value, and ``tests/test_extract.py`` holds the identical pair, a doubled and a halved copy and the hand calculation of a Metal4 plate. The integrator signs off through ``extracted = "build/pex/integrator.spice"``. ``doc/extraction.md`` compares every net with Magic's; a few nets (vdd over NWell among them) lie outside the tolerance, so the extraction item stays open.
   * - R8
     - No monitor bench gave the gain, UGF or noise that the predictions must match within 25%.
     - Blocks the monitor's prediction item.
     - A bench ``bor_cmp`` of the comparator's first stage at the rising trip, with stretch rows for its gain, UGF and noise.
     - ``bor_cmp`` is built, and ``make predict`` compares it at tt. In the sign-off run of 2026-12-24 at 05:34 UTC it gives 15.1 dB and 477 uVrms, with the supply 5.5 mV below the rising trip at tt rather than at it. The engine models the clamp on ``y`` from the thick-oxide table and the noise currents at ``y`` from the tables, and predicts 14.85 dB and 474 uVrms, but no unity-gain frequency is found. The supply current is held within 14.0%. The prediction item stays open in ``signoff/pending``.
   * - R9
     - CI time. On two cores the plan came to about two hours, and a chopped transient-noise run at a 10 ns step over 10 ms would take hours more.
     - Blocks CI within 60 minutes.
     - The chopped run uses trnoise steps of 50 ns or more with a ``minutes`` limit, ``.ci/run`` prints the time of each step, and ramps and sample counts are never shortened.
     - ``.ci/run`` prints the step times on every run. The ``chopped`` testbench runs 5 ms at a trnoise step of 100 ns with ``minutes = 50``, about 14 minutes on one thread on the own extraction, in parallel with the other runs, and both blocks are signed off at once. On clean clones of commit 96a7ac5 on 2026-12-24, ``.ci/run`` took 2,643 s on 2 cores (``taskset -c 0,1``) and 1,239 s on 8 cores; the README gives each step. This leaves about 16 minutes of the 60 on 2 cores for the monitor's layout, extraction and faults.

Second review
-------------

A second reading of the plan raised four cases. Each was checked with the shortest simulation that could show it, where the part exists, and the ones that held are entered below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - Case
     - Failing case
     - State
     - Fix or rule
     - Covered by
   * - S1
     - The monitor's PTAT core (Q1, Q2 and the PMOS mirror) has a stable zero-current state. On a very slow supply rise the comparator is already biased while the PTAT current is zero, so Q3 alone decides and ``por_n`` is released near 0.78 V at -20 C instead of above 1.067 V. Both locked ramps can start the core through capacitive coupling, so every row can pass with the fault present.
     - Met on the schematic.
     - The PTAT core gets a static start-up circuit of its own, and ``por_n`` is held low until the PTAT current flows. The monitor's benches must include a slow ramp that starts from the zero-current state, and the ``hbt_ratio_one`` fault is rechecked against the row it then fails.
     - The core has a start-up of its own (MSU1 to MSU3) and release needs the detector's flag ``okc`` (``doc/brownout.md``). ``ramp`` starts every run from all nodes at 0 V. In the sign-off run of 2026-12-24 every window row is met on the schematic and the core carries its full current at each release. The ``hbt_ratio_one`` fault fails ``spec:asserted_below``: with Q2 of 8 units the core carries about 40% of its current, the detector never lets ``por_n`` rise, and 40 of 42 runs give no release figure, while the other two release at 0.80 V. The rows stay open under the layout's name.
   * - S2
     - No block makes the CMFB's reference level. The switched capacitors settle the output common mode at ``vcm`` plus the difference between the top sources' gate voltage and the level Cs is charged to. The top sources' gate sits at VDD - VSG, which moves from 0.64 V to 1.02 V over supply and corners, so no fixed input level holds the outputs inside their 0.15 V of swing.
     - Built.
     - ``dda`` generates the level with a diode-connected replica of the top source at the same current density and brings it to the CMFB. The output common mode is checked with the CMFB running at every corner.
     - ``dda`` has the replica (MB7, MB8) and brings the level out as ``vtop``, which the integrator wires to Cs and to its port ``vbn``. ``make gain-check`` reads the output common mode with the CMFB running at all 54 points: -34.7 mV to +39.4 mV from ``vcm``, outside the 30 mV that its report allows at some cold points with a high supply and at ff and 125 C. About half of it is the replica's own error and the rest lies in the CMFB. The miss is listed in ``doc/gain_check.md`` and ``doc/integrator.md``.
   * - S3
     - An output chopper at the high-impedance outputs loads each with 1/(2 fch Cpar). At 1 MHz even 30 fF gives 17 Mohm, so Rout and both gains fall well below the plan, and ``dda_ac`` without a chopper load cannot show it.
     - Built.
     - The output chopper demodulates at the low-impedance sources of the NMOS and PMOS cascodes. Cc stays off chopped nodes, and any chopper load that remains at the outputs is added to ``dda_ac``.
     - The output chopper is drawn inside ``dda`` at the NMOS and PMOS cascode sources, and no chopper switches the outputs, so ``dda_ac`` needs no added load. ``dda_ac`` holds it in its straight phase. With the choppers clocked, ``gain_check`` finds Ai 0.79 dB lower than with them held, a share that ``dda_ac`` cannot show (R1).
   * - S4
     - A CMFB sized for a divided refresh clock while ``ph1`` and ``ph2`` run at fs loads each output with 1/(fs Cs) at fs. With Cs = 50 fF at 1 MHz the load is 20 Mohm, and ``dda_gain`` at the slow corner (ss, 125 C, 1.067 V, 0.2 V) falls to 58.8 dB on the schematic.
     - Fixed.
     - The CMFB refresh is fixed at fs (``cmfb_clock_hz`` in ``designs/integrator.json``), and Cs is 9 fF from the engine, so 1/(fs Cs) is 111 Mohm, at least five times the DDA's largest Rout in the tables. ``dda_ac`` loads the outputs with that same value.
     - ``dda_gain`` at all 54 points in ``signoff run``.
   * - S5
     - The documents gave ``dda_ac``'s gain and UGF as the built integrator's and stated no input range.
     - Documents only.
     - The figures are narrowed to ``dda_ac``, and the range is stated as not characterised.
     - ``doc/integrator.md``.
   * - M1
     - The PTAT core has a zero-current state of its own. On the 50 us ramp from 0 V it carries 2.5 to 33 nA at 1.0 V while Q3 conducts from about 0.55 V, so a biased comparator releases reset far below 1.067 V.
     - Met on the schematic.
     - The core has its own start-up, and release is gated by a detector that needs the core current above about 60% of its nominal value, and by the start-up's own flag. With no core current the output holds ``por_n`` low.
     - ``ramp`` from all nodes at 0 V at every corner, temperature and both ramps, with the core current at the release point printed as ``core_ua`` (row ``core_current_at_release``). In the sign-off run of 2026-12-24 the core carries 0.210 uA to 0.361 uA at the release point over all 282 runs, its full PTAT current at each temperature, and no run releases ``por_n`` below 1.0873 V.
   * - M2
     - The PTAT term's mismatch grows with absolute temperature, so a budget worked at 27 C underestimates the trip sigma at 125 C.
     - Met on the schematic.
     - 16:128 units unless the engine's budget at 125 C leaves 10 mV over with 8:64. Hysteresis from switching part of the supply tap. The budget's mismatch column is worked at 125 C.
     - ``make size`` prints the budget at 125 C for both arrays: a sigma of 8.3 mV for 8:64 and 6.8 mV for 16:128, which leaves 20.1 mV and 24.6 mV over after three sigma, so 8:64 is chosen. Its PTAT gain is 4.67, because the core mirror's ratio of 4 adds to the units' ratio of 8. The 40-sample rows in ``signoff run signoff/brownout.toml``: in the sign-off run of 2026-12-24 at 05:34 UTC both are met, and the 40 samples on the 2 ms ramp spread with a sigma of 9.1 mV on the rising trip at 125 C against 7.6 mV at 27 C and 6.9 mV at -20 C. The worst sample keeps 20.8 mV on each side, short of the goal of 25 mV (``doc/brownout.md``).
   * - M3
     - With Q3's collector into a PMOS diode, the collector junction is forward-biased at ss_bcs and 125 C and moves the trip.
     - Met on the schematic.
     - Q3's collector is held below the supply by the common-gate PMOS input MCG of the comparator.
     - ``make size`` prints Q3's collector-base voltage at the highest rising trip, and ``ramp`` prints it at the release point (row ``q3_collector_base``). ``make size`` gives -0.153 V at ss, and in the sign-off run of 2026-12-24 at 05:34 UTC Q3's collector sits at most 0.119 V below its base over every corner (``doc/brownout.md``). The plan's PMOS diode is not used, because it leaves MPA no headroom at 1.067 V and -20 C. The collector sits 0.123 V to 0.226 V below the supply at the rising trip, so the plan's range of 0.15 V to 0.25 V is missed at the cold corners (``doc/brownout.md``).
   * - M4
     - Runs of the 2 ms ramp stop with a time step too small, most at the trips, some in start-up, and which runs stop moves with any change of solver setting. The stops had hidden a start-up release.
     - Met on the schematic.
     - One solver setting for every run, and no loop of the decision that switches faster than the solver can follow.
     - The ramp bench runs Gear with a relative tolerance of 1e-4 and a step of at most 0.5 us. The logic gates are 0.5 um long: with 0.13 um, 8 of 40 samples at 125 C stopped where a gate switched, and none with 0.5 um. At 1 us, 4 of the 282 runs of a sign-off of an earlier sizing still stopped, and at 2 us 4 of 40. On this sizing at 1 us, a spec run outside the repository stopped 3 of the first 166 runs (samples at -20 C on the 2 ms ramp, in Q1's model near the rising trip), so the bench keeps 0.5 us. The sign-off run of this sizing has no stopped run in 282 (``doc/brownout.md``).
   * - M5
     - Reset is released at start-up at 0.36 V to 0.62 V, because each flag that gates the release reads release while its reference is still dead or starting.
     - Met on the schematic.
     - Every flag reads release only on a current from a running reference, and a thick-oxide lockout in the release pull-down blocks the release below about half a volt.
     - The bias flag compares a copy of the bias current with a copy of the core's, the start-up's flag ``sun`` rises some microseconds after the core runs, and MLK holds the release pull-down open below its threshold. With the three flags of the first build, 9 of 42 corner runs released at 0.33 V to 0.58 V, and before ``sun`` was delayed, 4 of 240 samples released at 0.81 V to 0.85 V on the 50 us ramp. The lowest release in the sign-off run of 2026-12-24 is 1.0956 V over the corners and 1.0873 V over the samples (``doc/brownout_figures.md``).
   * - M6
     - At 125 C the collector-substrate leakage of Q2's units and the leakage of a thin-oxide start-up device on ``pg`` lift the rising trip, by about 3.1 mV per nA.
     - Met on the schematic.
     - No thin-oxide NMOS on ``pg``, and the leakage of the npn13G2 units kept small against the core current by the unit count.
     - MSU1 is thick oxide, and Q2 has 64 units, half the first build's 128. At ff_wcs and 125 C the 2 ms rising trip fell from 1.2062 V (first build) to 1.1777 V with 64 units and a thin MSU1. A later sizing made MSU1 thick together with other changes, so the share of the thick MSU1 alone was not measured. In the sign-off run of 2026-12-24 that trip is 1.1548 V, 8.2 mV above tt at 125 C. The engine's table model still leaves the leakage out, and its targets are moved by the corner runs (``doc/brownout.md``).
   * - M7
     - The comparison mirrors dominate the mismatch budget, and their terms are estimates at an assumed gm/ID.
     - Met on the schematic.
     - The comparison mirrors get the area that the budget needs, and their terms are worked from the tables.
     - MPA and the core mirror are 9.6 um by 9.6 um units (92 um2, from 41 um2) and MNB0 and MNB two units each, which brought the sigma of the 40 samples at 125 C from 11 mV to 9.1 mV (the sign-off run of 2026-12-24 at 05:34 UTC). The engine now reads gm/ID from the MOS tables at each mirror's current (thick-oxide NMOS tables added for MNB) and the threshold mismatch from the kit's mismatch libraries, and its column gives 8.3 mV (``doc/brownout.md``).
   * - M8
     - The supply current at 1.2 V passes the 5 uA stretch row, mostly through the 1.2 Mohm tap and the copies of the core current.
     - Open.
     - A tap of about three times the resistance, fewer copies of the core current, and the unit count of M6.
     - The tap is 3.6 Mohm and the detector and level shift carry half the PTAT current each. In the sign-off run of 2026-12-24 at 05:34 UTC the supply current at 1.2 V is 3.38 uA to 6.65 uA (4.23 uA at tt and 27 C), so the 5 uA stretch row is still missed at 6 of 21 points, all at 125 C, and the 3 uA goal everywhere.
   * - M9
     - After a short supply interruption, reset was released at 0.79 V to 0.96 V.
     - Met on the schematic.
     - The detector ``lo`` arms the delay again, and MXP holds ``x`` at the supply until it ends.
     - ``ramp_return``, row ``asserted_below_return``.
