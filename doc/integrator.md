# The integrator

The integrator is the first stage of the delta-sigma front end and also its instrumentation amplifier (Delta-Sigma Modulator based Compact Sensor Signal Acquisition Front-end System, Section III.A and Section IV.A). The sensor input drives the DDA's signal pair directly, so the input impedance stays high and balanced. The DAC feedback enters through a resistor R into a feedback node, and a capacitor C from that node to each output closes the integrator around the DDA's feedback pair. Because gmf is about a quarter of gmi, the resistors' noise is referred to the input scaled down by gmf/gmi.

The cell `integrator` contains the DDA, two transmission-gate choppers, the switched-capacitor CMFB, the two resistor strings and the two capacitor arrays. Its circuit is written once, in `biaswright/cells.py`, from which both `templates/integrator.spice.j2` and `biaswright/layout/integrator.py` take every device and net.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.067 V to 1.3 V |
| `ip`, `in` | input | sensor input, common mode 0.2 V to 0.4 V |
| `fp`, `fn` | input | feedback from the DAC, same common mode |
| `op`, `on` | output | integrator output, common mode set by `vcm` |
| `vcm` | input | desired output common mode, half the supply |
| `vbn` | output | the level that the CMFB's Cs is charged to, made inside by the DDA's replica of a top source; left open in use |
| `ibias` | input | 1 uA sunk from the block's reference; counted in the supply current |
| `ph1`, `ph2` | input | non-overlapping CMFB clocks at fs |
| `chop`, `chop_b` | input | chopper clock at fch = fs and its complement |
| `cmfb` | inout | the CMFB control node, brought out so that operating-point testbenches can hold the output common mode; left open in use |

Note that `vbn` is an output, not an input as first planned. No other block makes a level that tracks the top sources' gate voltage over supply and corners (design review S2), so the DDA makes it.

## Circuit

| Instance | Cell | Between |
|---|---|---|
| `XCI` | `chopper` | the sensor input (`ip`, `in`) and the DDA's signal pair |
| `XCF` | `chopper` | the feedback nodes (`xp`, `xn`) and the DDA's feedback pair |
| `XDDA` | `dda` | with its own output chopper at the cascode sources |
| `XCM` | `cmfb` | the outputs, `vcm`, `vbn` and the control node `cmfb` |
| `XRP_1` to `XRP_8`, `XRN_1` to `XRN_8` | rppd | `fp` to `xp` and `fn` to `xn`, eight equal segments each |
| `XCP_1` to `XCP_16`, `XCN_1` to `XCN_16` | cap_cmim | `xp` to `op` and `xn` to `on`, top plate at the feedback node |

Each chopper is four crossed transmission gates. With `chop` high, `a` passes to `ya` and `b` to `yb`; with `chop` low they cross. The output is demodulated inside the DDA, at the low-impedance sources of the cascodes, so the high-impedance outputs are never switched (design review S3). Four NMOS switches sit between the folding nodes and the NMOS cascode sources, and four PMOS switches between the top sources' drains and the PMOS cascode sources. Every chopper turns in the middle of a CMFB phase (Section IV.A, Fig. 6(d)).

The CMFB has a sense capacitor Cc of 100 fF from each output to `cmfb` and a switched capacitor Cs on each side. In phase 1 Cs is charged between `vcm` and `vbn`, and in phase 2 it is put across Cc. The outputs then settle at `vcm` plus the difference between the top sources' gate voltage and `vbn`. The DDA's replica (MB7, one unit of the top source as a diode, fed by MB8, one unit of the sink mirror) makes `vbn` at the top sources' current density, so that difference stays small. Two inverters in the cell make the complements of `ph1` and `ph2` for the transmission gates.

## Sizing

The engine (`make size`) sizes the switches, Cs, Cc, R and C together with the DDA and writes them to `designs/integrator.json`. Every switch is 0.13 um long.

| Part | Rule at the slow corner | Size |
|---|---|---|
| Input choppers | two series switches add at most 15 nV/rtHz at either input common mode | 1 um NMOS and PMOS, 4.32 kohm and 13.8 nV/rtHz from the tables |
| Output chopper | at most 10 mV across a switch at the cascode current | 1 um NMOS and PMOS |
| CMFB switches | Cs settles within a tenth of half a period | 1 um NMOS and PMOS |
| CMFB inverters | | 1 um NMOS, 2 um PMOS |
| Replica | the top source's unit at the top source's current | one top unit, one sink unit |
| Cs | 1/(fs Cs) at least five times the largest Rout | 9 fF |
| Cc | | 100 fF |
| R | RC = Ts/G at fs = 1 MHz and G = 0.5 | 100 kohm in eight rppd segments of 0.5 um by 24.34 um |
| C | | 20 pF in sixteen cap_cmim units of 28.81 um square |

The engine's on-resistance of the input chopper is read from the tables at a VDS of 50 mV. A separate ngspice operating point of the same transmission gate at ss, 125 C and 1.067 V, with 50 mV across it, gives 1.76 kohm at 0.2 V and 4.77 kohm at 0.4 V, against 4.32 kohm at worst from the tables. The tables scale a 10 um wide device, which overstates a 1 um one by about 10%. The noise of the two switches is then 14.5 nV/rtHz, still within the rule.

## Layout

`make layouts` draws all four cells from the sizing file. The capacitors take the left of the block as a four by eight array of unit cap_cmim, CP and CN in ABBA rows with every other row swapped, so that both share one centroid and the same number of edge units. Their bottom plates join on Metal4 straps and their top plates on TopMetal2 straps. The two resistor strings are interleaved segment by segment with a dummy segment at each end. The DDA, the two choppers and the CMFB are placed whole as instances of their own cells, and every connection between them is routed by the project's router on Metal1 to Metal4. The clock nets `chop`, `chop_b`, `ph1` and `ph2` are routed with a VSS wire on the neighbouring track on both sides, in the integrator and inside every cell.

| Cell | Width | Height | Area |
|---|---|---|---|
| `dda` | 93.5 um | 76.2 um | 7,125 um2 |
| `chopper` | 7.8 um | 17.7 um | 138 um2 |
| `cmfb` | 35.2 um | 21.7 um | 764 um2 |
| `integrator` | 366.1 um | 127.2 um | 46,569 um2 |

Note that the shields have gaps. The Metal3 port stubs of the clock nets inside the cells, the gate bars they land on, and a few grid steps where a clock wire leaves or reaches its own pin (five on `chop` and two on `ph2` in the integrator) have a shield on one side only. The rule script that will find every such gap is not written yet.

## Testbench `integ_noise`

`benches/integ_noise.spice.j2` runs `.op` and `.noise` on the integrator with its clocks held: the choppers in their straight phase, `ph1` high and `ph2` low. An ideal common-mode loop in the testbench drives `cmfb`, and an offset servo holds the differential output at zero. Both integrate with a corner far below 1 kHz and are open in the noise sweep. The sensor source is one differential source split over `ip` and `in`, and the DAC level on `fp` and `fn` equals the input common mode.

| Figure | Meaning |
|---|---|
| `white_nv` | input-referred noise density at 20 kHz, flicker included, in nV/rtHz |
| `flicker_corner_hz` | the corner of a white floor plus a 1/f part fitted to the power densities at 1 kHz and 10 kHz |
| `idd_ua` | current drawn from `vdd`, which carries `ibias` as well |
| `offset_mv` | the input offset that the servo holds, for information |

## Results after extraction

`signoff run signoff/integrator.toml` of 2026-12-22 on this sizing extracts all four cells with Magic and runs both testbenches at all 54 points on the extracted netlists. The four cells are clean in DRC and LVS, every planted fault is caught, and the run ends `SIGNOFF PASS`.

| Row | Limit | Worst | Where |
|---|---|---|---|
| `dda_gain` | at least 60 dB | 61.75 dB | ff_bcs, 125 C, 1.067 V, 0.2 V |
| `dda_ugf` | at least 1 MHz | 1.748 MHz | ss_wcs, 125 C, 1.067 V, 0.4 V |
| `white_noise` | at most 105 nV/rtHz | 57.98 nV/rtHz | ss_wcs, 125 C, 1.067 V, 0.4 V |
| `supply_current` | at most 55 uA | 18.09 uA | ff_bcs, 125 C, 1.3 V, 0.2 V |
| `area` | at most 160,000 um2 | 46,569 um2 | bounding box |
| `area_small` (stretch) | at most 80,000 um2 | 46,569 um2 | bounding box |
| `dda_gain_feedback` (stretch) | at least 60 dB | 49.71 dB, missed | ff_bcs, 125 C, 1.067 V, 0.2 V |
| `offset_sigma` (stretch) | at most 2 mV | 0.45 mV | tt, 20 samples |

`make predict` of the same run holds the engine's figures to these at every point: gain within 12.1%, UGF within 9.4%, noise within 6.7% and supply current within 0.6%. The flicker corner that `integ_noise` prints after extraction is 15.5 kHz to 24.2 kHz over the 54 points, against the plan's 2.5 kHz, which the sizing does not reach. As a second calculation, a least-squares fit of a white floor plus a 1/f part to the spectrum from 300 Hz to 20 kHz at the worst noise point (ss_wcs, 125 C, 1.067 V, 0.4 V) gives 15.93 kHz and a floor of 43.3 nV/rtHz, where the testbench's two-point figure is 15.88 kHz.

## Clocked operation

`make gain-check` runs the integrator with its clocks running and writes `doc/gain_check.md`. It compares the DC gain and the weight of the signal input against the feedback input with `dda_ac`, and reads the output common mode that the CMFB settles to at every point of the specification. Its run of 2026-12-22 on the schematic gave the figures below at tt, 27 C and 1.2 V.

| Figure | 0.2 V | 0.4 V | Against |
|---|---|---|---|
| Ai, every clock running | 63.85 dB | 64.00 dB | 65.27 dB and 65.53 dB in `dda_ac`, tolerance 1 dB |
| Ai, CMFB clocked, choppers held | 64.64 dB | 64.83 dB | |
| Ai, every clock held | 66.94 dB | 67.25 dB | |
| weight of the signal input against the feedback input | 4.131 | 4.127 | n = 4.000 from `dda_ac`, tolerance 10% |

The weight agrees with n within 3.3%, so the chopper at the feedback node leaves the loop's scaling where the plan puts it (design review R4). The DC gain with every clock running is 1.42 dB and 1.53 dB under `dda_ac`, outside the 1 dB that the report allows, and both are listed there as misses. Of the difference, 0.63 dB comes from the CMFB, whose switched capacitance is larger than Cs alone by the switches' junctions and the wiring, and 0.79 dB from the choppers. The output chopper inside the DDA is held in its straight phase in `dda_ac`, which an AC analysis cannot run in any other way, so that bench cannot show the choppers' share.

Three changes were tried with the same runs at 0.2 V, and none moved the clocked gain.

| Attempt | Ai, every clock running |
|---|---|
| The design as drawn | 63.85 dB |
| The NMOS half of the output chopper moved from the cascode sources to the drains of the input pairs and of the sinks, which leaves the large gate capacitance of the NMOS cascodes unswitched | 63.79 dB |
| Every clock edge made 0.2 ns instead of 2 ns, closer to the 40 ps of the paper's clock generator (Section IV.G) | 63.88 dB |
| The PMOS half of the output chopper held | 63.87 dB |

The loss therefore does not come from the switched nodes inside the DDA or from the overlap of `chop` and `chop_b`. The clocked output shows a short step of up to 1.9 mV at each chopper edge with the 84 mV signal and none without it. A likely path is that C couples this step into the feedback node, where the feedback chopper turns it into a DC term against the signal. This has not been shown yet and is left for the chopped noise work. The row `dda_gain` holds 61.75 dB at worst in `dda_ac`. With 1.4 dB less in clocked operation the integrator would still have about 60.3 dB at that point, which has not been simulated.

The output common mode lies from -34.7 mV to +39.4 mV from `vcm` over the 54 points, against the 30 mV that the report allows, and is listed there as a miss. About half of it is the difference between `vbn` and the top sources' gate voltage (from -9 mV to +23 mV). The replica carries one unit of sink current at its own VDS, while the top sources carry the difference of six sink units and five tail units, each at its own VDS, so a small error in either sets a larger one in the difference. The rest lies in the CMFB itself, most likely the charge that its 1 um switches inject into the 9 fF Cs. Without the replica the difference would be the whole span of the top sources' gate voltage over supply and corners, 0.64 V to 1.02 V (design review S2).
