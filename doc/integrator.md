# The integrator

The integrator is the first stage of the delta-sigma front end and also its instrumentation amplifier (Delta-Sigma Modulator based Compact Sensor Signal Acquisition Front-end System, Section III.A and Section IV.A). The sensor input drives the DDA's signal pair directly, so the input impedance stays high and balanced. The DAC feedback enters through a resistor R into a feedback node, and a capacitor C from that node to each output closes the integrator around the DDA's feedback pair. The sizing makes gmi about six times gmf (the ratio n = gmi/gmf from `dda_ac` is given under Clocked operation). The resistors' noise is referred to the input scaled down by gmf/gmi, to about a sixth of its voltage.

The cell `integrator` contains the DDA, two transmission-gate choppers, the switched-capacitor CMFB, the two resistor strings and the two capacitor arrays. Its circuit is written once, in `biaswright/cells.py`, from which both `templates/integrator.spice.j2` and `biaswright/layout/integrator.py` take every device and net. Every size is held in `designs/integrator.json`, and `doc/integrator_sizes.md` lists each of them with the instances that carry it.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.067 V to 1.3 V |
| `ip`, `in` | input | sensor input, common mode 0.2 V to 0.4 V |
| `fp`, `fn` | input | feedback from the DAC, same common mode |
| `op`, `on` | output | integrator output, common mode set by `vcm` |
| `vcm` | input | desired output common mode, half the supply |
| `vbn` | output | the level that the CMFB's Cs is charged to, made inside by the DDA's replica of a top source; left open in use |
| `ibias` | input | bias current sunk from the block's reference (`ibias_a` in the sizing file); counted in the supply current |
| `ph1`, `ph2` | input | non-overlapping CMFB clocks at fs |
| `chop`, `chop_b` | input | chopper clock at fch = fs and its complement |
| `cmfb` | inout | the CMFB control node, brought out so that operating-point testbenches can hold the output common mode; left open in use |

The differential input range is not characterised. At N = 1 the DDA's feedback pair runs out of tail current below the loop model's full scale at some corners, so the integrator overloads there. In DC sweeps of the extracted integrator made outside the repository (tt at 1.2 V at both common modes, ss_wcs and ff_bcs at -20 C and 125 C), with the loop broken at the feedback pair's gates and a servo there holding the output at zero, the gain from the input to the virtual ground departs from its small-signal value by 1% at 3.0 mV to 4.0 mV of differential input and by 10% at 7.5 mV to 10.5 mV. The feedback pair can no longer balance the signal pair above 12.5 mV at ss_wcs and ff_bcs at -20 C, 14.5 mV at tt and 18 mV at 125 C, while the loop model's full scale at N = 1 is 100 mV over n, about 16.7 mV (`doc/loop.md`).

Note that `vbn` is an output, not an input as first planned. No other block makes a level that tracks the top sources' gate voltage over supply and corners (design review S2), so the DDA makes it.

## Circuit

The input chopper `XCI` sits between the sensor input (`ip`, `in`) and the DDA's signal pair, and the feedback chopper `XCF` between the feedback nodes (`xp`, `xn`) and the DDA's feedback pair. `XDDA` is the DDA, with its own output chopper at the cascode sources, and `XCM` is the CMFB, which senses the outputs and drives `cmfb` from `vcm` and `vbn`. Each resistor is a string of equal rppd segments from `fp` to `xp` (`fn` to `xn`), and each capacitor is a set of equal cap_cmim units from `xp` to `op` (`xn` to `on`) with the top plate at the feedback node. The sizing file sets the number of segments (`r_segments`) and of units (`c_units`). The instance table in `doc/integrator_sizes.md` gives every instance, the ranges of the resistor and capacitor instances and the nets on their ports.

Each chopper is four crossed transmission gates. With `chop` high, `a` passes to `ya` and `b` to `yb`; with `chop` low they cross. The output is demodulated inside the DDA, at the low-impedance sources of the cascodes, so the high-impedance outputs are never switched (design review S3). Four NMOS switches sit between the folding nodes and the NMOS cascode sources, and four PMOS switches between the top sources' drains and the PMOS cascode sources. Every chopper turns in the middle of a CMFB phase (Section IV.A, Fig. 6(d)).

The CMFB has a sense capacitor Cc from each output to `cmfb` and a switched capacitor Cs on each side. In phase 1 Cs is charged between `vcm` and `vbn`, and in phase 2 it is put across Cc. The outputs then settle at `vcm` plus the difference between the top sources' gate voltage and `vbn`. The DDA's replica (MB7, copies of the top source's unit as a diode, fed by MB8, units of the sink mirror) makes `vbn` at the top sources' current density, so that difference stays small. Two inverters in the cell make the complements of `ph1` and `ph2` for the transmission gates.

## Sizing

The engine (`make size`) sizes the switches, Cs, Cc, R and C together with the DDA and writes them to `designs/integrator.json`. The table below gives the rule behind each part and the keys that hold its size. The sizes themselves are in `doc/integrator_sizes.md`, which `python -m biaswright.guide` writes from the sizing file. `tests/test_guide.py` fails when that file no longer matches the committed sizing, so you run the generator again whenever `make size` writes a new sizing file.

| Part | Keys | Rule at the slow corner |
|---|---|---|
| Input choppers | `chopper.switch_n`, `chopper.switch_p` | two series switches add at most 15 nV/rtHz at either input common mode |
| Output chopper | `dda.switch_n`, `dda.switch_p` | at most 10 mV across a switch at the cascode current |
| CMFB switches | `cmfb.switch_n`, `cmfb.switch_p` | Cs settles within a tenth of half a period |
| CMFB inverters | `cmfb.inverter_n`, `cmfb.inverter_p` | fixed in the engine |
| Replica | `dda.replica`, `dda.bias_rep` | the top source's unit within 2% of the top sources' current density, at most four copies |
| Cs | `integrator.cs_f` | the largest multiple of 0.5 fF for which 1/(fs Cs) is at least five times the largest Rout |
| Cc | `integrator.cc_f` | fixed in the engine |
| R | `integrator.r_ohm`, `integrator.r_segments` | RC = Ts/G with G = 0.5 at the area model's point of least area (`doc/area.md`), in equal rppd segments of at most 12.5 kohm |
| C | `integrator.c_f`, `integrator.c_units` | the same RC, in an even number of equal cap_cmim units of at most 1.25 pF |

The engine reads the on-resistance of the input chopper from the tables at a VDS of 50 mV and gives 4.32 kohm and 13.8 nV/rtHz for the two series switches at worst. A separate ngspice operating point of the same transmission gate at ss, 125 C and 1.067 V, with 50 mV across it, gives 1.76 kohm at 0.2 V and 4.77 kohm at 0.4 V. The tables scale a 10 um wide device, which overstates a switch this narrow by about 10%. The noise of the two switches is then 14.5 nV/rtHz, still within the rule.

## Layout

`make layouts` draws all four cells from the sizing file. The capacitors form a common-centroid array of unit cap_cmim, CP and CN in ABBA rows with every other row swapped, so that both share one centroid. Their bottom plates join on Metal4 straps and their top plates on TopMetal2 straps, and no other net is routed under the array. The two resistor strings are interleaved segment by segment in rows, each row with a dummy segment at each end, and both strings share one centroid. Each passive array sits in a ptap ring. The DDA, the two choppers and the CMFB are placed whole as instances of their own cells, the arrangement of least area that routes is kept, and every connection between them is routed by the project's router on Metal1 to Metal4. The clock nets `chop`, `chop_b`, `ph1` and `ph2` are routed with supply metal on the neighbouring track on both sides, in the integrator and inside every cell, port stubs included.

| Cell | Width | Height | Area |
|---|---|---|---|
| `dda` | 111.5 um | 70.2 um | 7,832 um2 |
| `chopper` | 7.8 um | 17.7 um | 138 um2 |
| `cmfb` | 37.3 um | 22.7 um | 847 um2 |
| `integrator` | 124.3 um | 162.2 um | 20,162 um2 |

`make rules` finds no ring gap and no unshielded clock segment in any of the four cells. Note that `chop` and `chop_b` reach their ports on the bottom edge after about 100 um along the capacitor array, shielded on both sides. The supplies are routed at the minimum width.

## Testbench `integ_noise`

`benches/integ_noise.spice.j2` runs `.op` and `.noise` on the integrator with its clocks held: the choppers in their straight phase, `ph1` high and `ph2` low. An ideal common-mode loop in the testbench drives `cmfb`, and an offset servo holds the differential output at zero. Both integrate with a corner far below 1 kHz and are open in the noise sweep. The sensor source is one differential source split over `ip` and `in`, and the DAC level on `fp` and `fn` equals the input common mode.

| Figure | Meaning |
|---|---|
| `white_nv` | input-referred noise density at 20 kHz, flicker included, in nV/rtHz |
| `flicker_corner_hz` | the corner of a white floor plus a 1/f part fitted to the power densities at 1 kHz and 10 kHz |
| `idd_ua` | current drawn from `vdd`, which carries `ibias` as well |
| `offset_mv` | the input offset that the servo holds, for information |

## Testbench `chopped`

`benches/chopped.spice.j2` measures the stretch row `inband_noise` at tt. It first runs the `.op` and `.noise` of `integ_noise` with the clocks held and splits the input-referred density into the resistors' share (4kTR of both resistors in series, measured by an `.ac` run and referred to the input by a second `.noise` run) and the DDA's share, whose white floor and 1/f coefficient come from the densities at 1 kHz and 10 kHz. It then sets two trnoise sources from these levels (`alter @vdda[trnoise]`), with a step of 100 ns. The DDA's source is multiplied by the chopper's sign before the input chopper, so that it reaches the DDA's input unchopped and the choppers move its flicker out of the band. The resistors' source is in series with `fp` and `fn`. A behavioural feedback from the outputs to `fp` and `fn` closes the loop with a pole near 80 kHz, so the output stays in range over the run.

The transient runs 5 ms after 200 us of settling, with every clock running at fs. Its clocks are smooth tanh waveforms with edges of about 2 ns, because a `pulse` corner within femtoseconds of a trnoise sample stops the transient. A tone of 200 uV at 2 kHz gives the referral to the input. The post script `benches/chopped_fft.py` averages the record over 1 us and sums the five 200 Hz bins up to 1 kHz into `inband_uv`, without a window. The record holds exactly ten periods of the tone, so the tone stays in its own bin, and the band is white once chopped, so no window is needed against leakage. It also integrates the `.noise` density over the same band into `noise_inband_uv`, the unchopped figure. Because trnoise cannot be seeded, every run draws a new record, so the figure of one run is a score and not a gate.

| Run | Netlist | `inband_uv` | `.noise` over the band | Wall time |
|---|---|---|---|---|
| chopped | own extraction | 0.731 uV | 7.98 uV | 22.9 min |
| chopped | schematic | 1.107 uV | 7.89 uV | 11.2 min |
| choppers held | schematic | 6.62 uV | 7.89 uV | 8.9 min |

The figures come from `signoff sim signoff/integrator.toml chopped --corner tt` runs of 2026-12-22 with the 10 ms record and Hann window of that time (with `--schematic` on the schematic, and `--at chopping=0` for the held run). The held run is the second calculation: its transient figure lies 16% under the integral of the `.noise` density, within the 20% that one record allows. Chopped, the record on the schematic is flat at about 31 nV/rtHz, which `.noise` predicts for the DDA's white floor and the resistors together (about 0.99 uV over 1 kHz). The first extracted figure was about a third lower than that. The later runs below show that it was a low draw. The extracted run took about 23 minutes on one thread on 2026-12-22 and from 32 to 44 minutes in the runs of 2026-12-23, against the bench's `minutes = 50`.

Five runs of the extracted integrator at the same design, each with a 10 ms record, show how far one record scatters.

| Run | `inband_uv` |
|---|---|
| `signoff sim`, 2026-12-22 | 0.731 uV |
| `make signoff` at commit 369ae42, 2026-12-23 | 1.389 uV |
| `signoff sim`, 2026-12-23, first of three | 0.633 uV |
| `signoff sim`, 2026-12-23, second of three | 1.068 uV |
| `signoff sim`, 2026-12-23, third of three | 0.731 uV |

Their power mean is 0.95 uV, within 4% of the 0.99 uV that `.noise` predicts, but single runs lie from 0.64 to 1.40 times that figure. This is far wider than the 15% that was assumed for one 10 ms record before these runs. A figure that must be known within 20% therefore needs the power mean of several runs or a longer record. The loop model takes the figure of the sign-off run that it reads, and `doc/loop.md` names that run.

The record is 5 ms instead of 10 ms, which halves the run. The time steps are set by the circuit itself, because 100 us of the transient takes the same number of steps with the trnoise sources off and without the 100 ns step limit, so the run time follows the length of the transient. The 200 us of settling were kept, as they are 4% of the run. Without a window the five bins of white noise in the band are independent, and the figure of one record scatters as much as the ten correlated bins of the 10 ms Hann record did (about 22% rms, and 0.62 to 1.35 times the mean for 90% of records, against 0.64 to 1.35). The band, the tone, the trnoise sizing and the netlist are unchanged, and the `.noise` figures that size the sources print the same values. Only `noise_inband_uv`, the unchopped figure, falls (7.98 uV to 7.10 uV), because the band of five 200 Hz bins starts at 100 Hz rather than 50 Hz and the unchopped density is mostly flicker there. The runs below are on the extracted integrator, and the deck's `dda_white_nv` and `res_white_nv` (27.6 nV/rtHz and 20.7 nV/rtHz) predict 1.09 uV over 1 kHz for the chopped record.

| Run | Record | Window | `inband_uv` | Wall time |
|---|---|---|---|---|
| `signoff sim`, before the change | 10 ms | Hann | 0.798 uV | 42.4 min |
| the same record | 10 ms | none | 0.842 uV | |
| its first and second half | 5 ms each | none | 0.831 uV and 1.005 uV | |
| ngspice on the deck that `signoff` wrote, record cut to 5 ms | 5 ms | none | 1.141 uV | 23.0 min |
| `signoff sim`, after the change | 5 ms | none | 1.904 uV | 24.2 min |

The last record lies at 1.75 times the prediction. Its five bins in the band read 27 to 83 nV/rtHz, while the bins from 1.2 kHz to 5 kHz average 38.8 nV/rtHz and those from 5 kHz to 20 kHz 32.2 nV/rtHz, and a Hann window on the same record gives 1.866 uV, so the excess is not leakage. Note that a draw this high is rare for ten degrees of freedom, and more runs are needed before the figure of one run is compared with another.

## Testbenches `integ_ac` and `integ_swing`

These two testbenches give the figures of the built integrator that the loop model takes (`make loop`, `doc/loop.md`). Both run on the extracted integrator with the clocks held, the ideal common-mode loop of `integ_noise` and, in `integ_ac`, its offset servo.

`integ_ac` drives the feedback port and then the signal port with a differential AC source and records both responses from 1 Hz to 100 MHz. `benches/integ_ac_fit.py` fits the two together from 1 Hz to 1 MHz (the clock) with two shared poles, a right-half-plane zero on the feedback port and a zero on the signal port, and prints the fitted figures and the worst error of the fit. Above the clock the extracted integrator has more poles than this model holds, so the fit is not taken there. Fitted up to 10 MHz at tt, the same model missed the measured response by 1.8 dB and 87 degrees at the top of the band, and within 1 MHz it misses by 0.43 dB to 0.66 dB and 3.3 to 7.6 degrees over the 54 points (rows `loop_fit_error` and `loop_fit_phase`), which is more than the 0.5 dB and 5 degrees that the script prints as its own tolerance at some points. The loop model therefore leaves out whatever delay the integrator adds above the clock. `integ_swing` sweeps the signal port in DC by 3 mV either side of zero with the feedback port at the DAC level, where the integrator runs at its open-loop gain, and `benches/integ_swing_gain.py` gives the differential output on each side at which the incremental gain has fallen to half its peak.

The rows `loop_*` record these figures in `spec/values.csv`, without a limit. The fitted figures were compared once with the engine's model (`biaswright/sizing/model.py` on the device tables), and the swing with the engine's saturation margins and with the same sweep on the schematic. The figures below come from `signoff sim` runs of 2026-12-23 on the extracted integrator at R = 500 kohm.

| Figure | Testbench | Engine's model | Ratio |
|---|---|---|---|
| right-half-plane zero at tt, near gmf/(2 pi C) | 570 kHz | 689 kHz (gmf = 17.3 uS) | 0.83 |
| the same at ff_bcs, 125 C, 1.067 V | 498 kHz | 551 kHz (gmf = 13.9 uS) | 0.90 |
| feed-through 1/(1 + gmf R) at tt | 0.119 | 0.104 | 1.15 |
| n = Ai/Af at tt | 6.03 | 6.07 (gmi/gmf) | 0.99 |
| pole at tt against 1/(2 pi (Af + 1)(R + 1/gmf) C), Af from the fit | 182.7 Hz | 191 Hz | 0.96 |
| differential swing at ss_wcs, 0.2 V | ±0.265 V | ±0.143 V to ±0.299 V | inside |
| differential swing at tt, 0.2 V | ±0.568 V | ±0.415 V to ±0.602 V | inside |

The engine's swing is twice the saturation margin (VDS less the table's Vdsat) of the output cascode that leaves saturation first, and, as the upper bound, twice the margin of both devices of the stack on the narrower side. The schematic gives the same swing at ss_wcs as the extraction (±0.265 V at both input common modes). Note that the pole sits at about 0.87 times 1/(2 pi (Af + 1) RC) because the integrator's resistance is R + 1/gmf rather than R, with gmf R of about 7. The same factor sets the integrator's unity-gain frequency, which `doc/loop.md` takes up.

## Results after extraction

The `make signoff` run of 2026-12-22 on this sizing extracts the integrator with the project's own extractor (`doc/extraction.md`) and the other three cells with Magic, and runs both testbenches at all 54 points on the extracted netlists. The four cells are clean in DRC and LVS, every planted fault is caught, and the run ends `SIGNOFF PASS`. The rows `dda_gain` and `dda_ugf` come from `dda_ac`, which runs the DDA cell extracted alone, with the integrator's load as schematic devices and the CMFB as 1/(fs Cs) of the drawn Cs. The integrator's wiring and the parasitics of the CMFB's switched node are not in these figures, and both lower them.

| Row | Limit | Worst | Where |
|---|---|---|---|
| `dda_gain` | at least 60 dB | 61.89 dB in `dda_ac` | ff_bcs, 125 C, 1.067 V, 0.2 V |
| `dda_ugf` | at least 1 MHz | 1.423 MHz in `dda_ac` | ss_wcs, 125 C, 1.067 V, 0.4 V |
| `white_noise` | at most 105 nV/rtHz | 61.00 nV/rtHz | ss_wcs, 125 C, 1.067 V, 0.4 V |
| `supply_current` | at most 55 uA | 22.97 uA | ff_bcs, 125 C, 1.3 V, 0.2 V |
| `area` | at most 160,000 um2 | 20,162 um2 | bounding box |
| `area_small` (stretch) | at most 80,000 um2 | 20,162 um2 | bounding box |
| `dda_gain_feedback` (stretch) | at least 60 dB | 46.44 dB, missed | ff_bcs, 125 C, 1.067 V, 0.2 V |
| `offset_sigma` (stretch) | at most 2 mV | 0.52 mV | tt, 20 samples |

Runs made outside the repository show what the built integrator leaves of the two rows. The whole extracted integrator, with the loop broken at the feedback pair's gates and the same loads, gives `dda_ugf` of 1.128 MHz at worst over the same 54 points (ss_wcs, 125 C, 1.067 V, 0.4 V), 21% below `dda_ac`, where the schematic integrator gives 1.453 MHz. The difference is the wiring on `op` and `on`, about 169 fF on each output, 65 fF of it between the two. The `cmfb` cell run with its clocks, with its outputs held 10 mV either side of their common mode, loads each output with 46.6 Mohm to 52.9 Mohm rather than 111.1 Mohm (tt, ss_wcs at 125 C, ff_bcs at 125 C and -20 C), an effective Cs of 18.9 fF to 21.4 fF, because the switches' junctions and the wiring of the switched node are charged with Cs on every cycle. With that load the worst `dda_gain` over the 54 points is 60.32 dB (ss_wcs, 125 C, 1.067 V, 0.2 V), where the same bench gives 61.87 dB with the drawn 9 fF. Both rows are still met, with about a third of the UGF margin and a sixth of the gain margin that the table shows.

`make predict` of the same run holds the engine's figures to these at every point: gain within 12.7%, UGF within 2.9%, noise within 5.2% and supply current within 1.2%. The flicker corner that the engine predicts is 26.3 kHz at the slow corner, against the plan's 2.5 kHz, which the sizing does not reach. At the paper's point (R = 100 kohm), a least-squares fit of a white floor plus a 1/f part to the spectrum from 300 Hz to 20 kHz at the worst noise point gave 15.93 kHz, where the testbench's two-point figure was 15.88 kHz.

## Clocked operation

`make gain-check` runs the integrator with its clocks running and writes `doc/gain_check.md`. It compares the DC gain and the weight of the signal input against the feedback input with `dda_ac`, and reads the output common mode that the CMFB settles to at every point of the specification. Its run of 2026-12-22 on the schematic at R = 500 kohm gave the figures below at tt, 27 C and 1.2 V.

| Figure | 0.2 V | 0.4 V | Against |
|---|---|---|---|
| Ai, every clock running | 63.48 dB | 63.64 dB | 65.37 dB and 65.62 dB in `dda_ac`, tolerance 1 dB |
| Ai, CMFB clocked, choppers held | 64.71 dB | 64.91 dB | |
| Ai, every clock held | 67.01 dB | 67.32 dB | |
| weight of the signal input against the feedback input | 6.537 | 6.511 | n = 6.036 and 6.019 from `dda_ac`, tolerance 10% |

The weight lies 8.3% above n, inside the tolerance, so the chopper at the feedback node leaves the loop's scaling near where the plan puts it (design review R4). The DC gain with every clock running is 1.89 dB and 1.98 dB under `dda_ac`, outside the 1 dB that the report allows, and both are listed there as misses. Of the difference, 0.66 dB comes from the CMFB, whose switched capacitance is larger than Cs alone by the switches' junctions and the wiring, and 1.23 dB from the choppers. The output chopper inside the DDA is held in its straight phase in `dda_ac`, which an AC analysis cannot run in any other way, so that bench cannot show the choppers' share.

At the paper's point (R = 100 kohm, C = 20 pF) the choppers' share was 0.79 dB, and three changes were tried with the same runs at 0.2 V. None moved the clocked gain.

| Attempt at R = 100 kohm | Ai, every clock running |
|---|---|
| The design as drawn | 63.85 dB |
| The NMOS half of the output chopper moved from the cascode sources to the drains of the input pairs and of the sinks, which leaves the large gate capacitance of the NMOS cascodes unswitched | 63.79 dB |
| Every clock edge made 0.2 ns instead of 2 ns, closer to the 40 ps of the paper's clock generator (Section IV.G) | 63.88 dB |
| The PMOS half of the output chopper held | 63.87 dB |

The loss therefore does not come from the switched nodes inside the DDA or from the overlap of `chop` and `chop_b`. The clocked output shows a short step at each chopper edge with a signal and none without it. A likely path is that C couples this step into the feedback node, where the feedback chopper turns it into a DC term against the signal. This has not been shown. The row `dda_gain` holds 61.89 dB at worst in `dda_ac`. With 1.9 dB less in clocked operation the integrator would be at about 60.0 dB at that point, at the row's limit, which has not been simulated.

The output common mode lies from -34.8 mV to +30.4 mV from `vcm` over the 54 points, against the 30 mV that the report allows, and 4 of the 54 points lie outside. The report lists this as a miss. The replica now takes enough copies of a top source and units of the sink to come within 2% of the top sources' current density (the engine gives -3.6 mV to +0.1 mV between `vbn` and the top sources' gate at the slow corner). The rest lies in the CMFB itself, most likely the charge that its switches inject into the small Cs. Without the replica the difference would be the whole span of the top sources' gate voltage over supply and corners, 0.64 V to 1.02 V (design review S2).
