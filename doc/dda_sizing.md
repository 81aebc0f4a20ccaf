# DDA sizing

The DDA is a fully differential folded cascode with two PMOS input pairs. The signal pair (MI1, MI2) and the feedback pair (MF1, MF2) each have their own PMOS tail mirrored from `ibias`, and both fold into the same NMOS sinks (MN1, MN2). NMOS cascodes (MC1, MC2) and PMOS cascodes (MP3, MP4) meet at the outputs, and the PMOS top sources (MP1, MP2) take their gate from `cmfb`. A rise of `ip` raises `op` and a rise of `fp` lowers it, so `ip` is the non-inverting signal input and `fp` the inverting feedback input. The output chopper sits at the cascode sources (MSN1 to MSN4 and MSP1 to MSP4), and a replica of a top source (MB7 fed by MB8) makes the CMFB's level `vtop`. `doc/integrator.md` describes both.

The sizes are written by the sizing engine into `designs/integrator.json`, which both `templates/dda.spice.j2` and the layout generator read. Nothing else may carry a size. You rebuild them with:

    make size

which first builds the device tables (`make tables`) if they are older than their sources or if one of them is missing or cannot be used. `make size` sizes the DDA at every resistance of the area model at fs = 1 MHz and writes the point of least area (see Design point below). The engine refuses to write anything when a binding row fails at any of the 54 points in its tables, so an older sizing file is never replaced by a worse one. CI runs the same command on a clean clone and fails when the result differs from the committed file.

## Device tables

`biaswright/tables.py` runs one ngspice deck (`benches/tables/sweep.spice.j2`) for each of `sg13_lv_nmos` and `sg13_lv_pmos` at the corners mos_tt, mos_ss and mos_ff of `cornerMOSlv.lib` and at -20 C, 27 C and 125 C, and for the thick-oxide `sg13_hv_nmos` of the brown-out monitor at the same corners of `cornerMOShv.lib`, from its least length of 0.45 um. Each deck holds a 10 um wide reference device for every length and source-bulk voltage and sweeps VGS and VDS in one nested DC analysis. The 27 decks run in parallel, one ngspice thread each, and take about 20 s on 8 cores. Tables go to `build/tables/*.npz`. Each table records its device, corner and temperature, and the reader refuses a table whose records differ from its file name, such as a mos_ss table copied over a mos_tt one.

| Axis | Values |
|---|---|
| L | 0.13, 0.2, 0.3, 0.5, 1, 2, 4, 8 and 10 um |
| VGS | 0 V to 1.3 V in 10 mV |
| VDS | 0.05 V to 1.3 V in 50 mV |
| VSB | 0, 0.2, 0.4, 0.6 and 0.8 V |

Note that the grid reaches further than the plan's in two places. The NMOS sinks and cascodes need the kit's longest device (10 um) for gain, and the input pairs sit in the supply's well, so their source-bulk voltage reaches 0.75 V at 1.3 V and a common mode of 0.2 V. PMOS voltages are stored as magnitudes.

Each point holds ID, gm, gds, gmb, cgg (with both overlaps), cdd (with the drain overlap and junction), VDSAT and the drain noise current density. The noise comes from the model's own operating-point outputs, the white part (sid) once and the flicker part (sfl/f) at 1 kHz, 20 kHz and 1 MHz. `tests/test_tables.py` holds one table point to a plain ngspice operating point of the same device and the noise to a `.noise` run, and both agree within 0.1%.

`Table.bias(L, W, ID, VDS, VSB)` finds the operating point of a device of any width at a given current, by scaling the reference device with W. Note that this misses narrow-width effects, which matter below a few micrometres. The 1 um wide diode MB4 reads about 40 mV higher in ngspice than in the tables.

## Sizing rules

The engine sizes in this order, every figure at the slow corner (ss, wcs passives, 125 C, 1.067 V) at both input common modes unless stated.

1. The PMOS mirror unit (L = 2 um) runs at gm/ID = 12 at 0.5 uA, so the diode and the mirrors to the NMOS diodes have two units each and a tail is set in steps of 0.5 uA. The NMOS sink unit (L = 10 um) is tried at gm/ID of 8, 10 and 12, the NMOS cascode at 14 with L = 10 um, the top source at 10 with L = 8 um and the PMOS cascode at 12 with L = 4 um.
2. The sinks carry both pairs' current and 1 uA to 2 uA for each cascode branch, rounded up to whole units of 1 uA.
3. The folding node is set midway between the saturation edges of the sink and the NMOS cascode, and the PMOS cascode node likewise between the top source and its cascode. The diodes MB4 and MB6 (L = 10 um) are sized to give those levels at 1 uA.
4. The feedback pair takes the least tail and the least gmf that give 1.3 times the UGF row with the `dda_ac` load (1.3 times fs where fs is faster), with Cgg,f at most C/10 and 1/(4 Cgg,f fch) at least 10 R. The 0.5 uA steps keep gmf close to the rule, so that a halved tail falls below the row.
5. The signal pair is tried at L of 1, 2, 4 and 8 um, gm/ID of 18, 20 and 22 and tails of 8 uA to 16 uA. The engine keeps the candidate of least gate area that reaches Ai of 62 dB at tt and 60 dB at the slow corner, holds the DDA's noise at 20 kHz (flicker included) to 60 nV/rtHz and the noise with both resistors to 0.9 times the row, and leaves every device 30 mV above VDSAT.
6. Cs is the largest multiple of 0.5 fF for which 1/(fs Cs) is at least five times the largest Rout of the 54 points. Above fs = 1 MHz the CMFB is refreshed at a divided clock of 1 MHz, so Cs does not shrink below the switches' parasitics.
7. The replica takes the fewest copies of the top source (at most four) that put it within 2% of the top sources' current density, and MB8 the matching number of sink units.
8. Every binding row is then checked at all 54 points from the tables.

The gains come from a small-signal model of one side (`biaswright/equations.py`): the pair current enters the folding node, the NMOS cascode carries it to the output, and the output drives the `dda_ac` load. The gain is read at 1 Hz, as the testbench reads it, so the share of the current that the folding node loses is counted. Ai is therefore a little below gmi Rout.

A candidate that breaks a rule is refused. The flicker corner rule is the exception described below.

## Design point

The area model (`biaswright/area.py`) chooses R and C. At each clock it sizes the DDA with the rules above for every R from 50 kohm to 2 Mohm, with C = Ts/(G R), and prices the integrator from the sizing. It keeps a point when the engine sizes it, the noise at the slow corner is at most 0.9 times the row, the UGF at the slow corner reaches the row or fs (the higher), every binding row holds in the tables, and a halved feedback tail falls below the UGF row. `make size` runs the sweep at fs = 1 MHz only and writes the kept point of least area. `make area` runs it at 0.5, 1, 2 and 4 MHz and writes the front to `doc/area.md` and `doc/area_front.png`, with the DDA current that each point needs.

| Part | Price |
|---|---|
| DDA, choppers, CMFB | the summed outlines of their MOS units (fingers at 0.35 um of diffusion each, bars of 1.3 um for NMOS and 1.75 um for PMOS) and the CMFB's cap_cmim, times a block factor (2.55, 5.40 and 2.53) |
| Capacitors | both C as one square array of cap_cmim units at 1.5 fF/um2, each unit with 1.8 um of border, and 14 um of plate straps |
| Resistors | both R as rppd segments 0.5 um wide at 260 ohm/sq, on a 2 um pitch with 2.5 um of heads, and a dummy at each end |
| Routing and spacing | the sum of the parts times 1.11 |

The block factors and the routing factor are the ratios of the drawn outlines to the priced parts at the paper's point (R = 100 kohm, C = 20 pF: DDA 7,125 um2, chopper 138 um2, CMFB 764 um2, integrator 46,569 um2). At fs = 1 MHz the least area lies at R = 500 kohm and C = 4 pF, priced at 24,555 um2, against 46,448 um2 at the paper's point. Below about 400 kohm the capacitors dominate, and above 700 kohm the resistors, which cost 2 um of pitch for every 0.5 um of body. A faster clock would shrink C further, but at fs = 2 MHz every point from 100 kohm up keeps a halved-tail UGF of 1.35 MHz or more, so the planted fault would pass, and at 4 MHz no feedback pair reaches a UGF of 5.2 MHz within the Cgg,f bound.

`make area-check` compares the model with the drawn outline and fails on a miss over 25%. The integrator drawn at the chosen point measures 20,162 um2, so the model is 21.8% high. The drawn DDA (7,832 um2 against 9,533 um2 priced) folds its rows more tightly than the one that the factors came from, and the new floorplan packs the blocks more closely than the old one.

## Sizing file

| Instances | Key | Type | W/L (um) | ng | Units |
|---|---|---|---|---|---|
| MB0 | `bias_diode` | PMOS diode | 2.1/2 | 1 | 2 |
| MB1, MB3 | `bias_n`, `bias_nc` | PMOS | 2.1/2 | 1 | 2 |
| MTI | `tail_i` | PMOS | 2.1/2 | 1 | 16 |
| MTF | `tail_f` | PMOS | 2.1/2 | 1 | 3 |
| MI1, MI2 | `pair_i` | PMOS | 17.2/1 | 4 | 4 |
| MF1, MF2 | `pair_f` | PMOS | 3.5/1 | 1 | 2 |
| MN1, MN2 | `sink` | NMOS | 6.6/10 | 1 | 6 |
| MC1, MC2 | `casc_n` | NMOS | 13.2/10 | 2 | 1 |
| MP1, MP2 | `top` | PMOS | 12.6/8 | 2 | 1 |
| MP3, MP4 | `casc_p` | PMOS | 10.6/4 | 2 | 1 |
| MB2 | `bias_vbn` | NMOS diode | 6.6/10 | 1 | 1 |
| MB4 | `bias_vbnc` | NMOS diode | 1/10 | 1 | 1 |
| MB5 | `bias_mpc` | NMOS | 6.6/10 | 1 | 1 |
| MB6 | `bias_pc` | PMOS diode | 1.9/10 | 1 | 1 |
| MB7 | `replica` | PMOS diode | 12.6/8 | 2 | 4 |
| MB8 | `bias_rep` | NMOS | 6.6/10 | 1 | 5 |
| MSN1 to MSN4 | `switch_n` | NMOS switch | 1/0.13 | 1 | 1 |
| MSP1 to MSP4 | `switch_p` | PMOS switch | 1/0.13 | 1 | 1 |

`w_um` is the width of one unit over its `ng` fingers and `units` is the number of units in parallel, written as `m=` on the kit device. The mirrors of `bias_diode` draw its unit, and so do `bias_mpc`, `bias_rep` and `sink` with the unit of `bias_vbn`, so their currents are set by `units` alone. `replica` draws the unit of `top`. Each unit of a PMOS mirror carries 0.5 uA and each unit of a sink 1 uA. The integrator values in the same file are R = 500 kohm in 40 rppd segments and C = 4 pF in 4 cap_cmim units at fs = 1 MHz, Cc = 100 fF, Cs = 9 fF with the CMFB refreshed at fs, 1 pF for the next stage, and Cgg,f = 38.6 fF (one feedback device at tt). The sections `chopper` and `cmfb` hold the switches of those cells. `biaswright.design.load` checks the file on every load.

## Engine figures

`make size` of 2026-12-22 printed these figures from the tables.

| Figure | tt | Slow corner |
|---|---|---|
| Ai | 64.44 dB | 61.18 dB |
| Af | 48.79 dB | 45.72 dB |
| UGF | | 1.396 MHz |
| UGF with the feedback tail halved | | 0.782 MHz |
| DDA noise at 20 kHz, flicker included | | 54.3 nV/rtHz |
| Noise at 20 kHz with the two resistors | | 60.3 nV/rtHz |
| Flicker corner of the DDA | | 26.3 kHz |
| Supply current, `ibias` and the replica included | 21.9 uA at most | |

Two of the plan's sizing rules are not met. Both are printed by every run and stay on the open list.

### Flicker corner

The plan keeps the DDA's flicker corner at 2.5 kHz or below at the slow corner. No candidate reaches it, so the engine writes the least-area candidate that keeps every other rule and prints the flicker rule as unmet. The corner of the chosen sizing is 25.2 kHz. Of this, 19.0 kHz comes from the signal pair, 4.7 kHz from the feedback pair, 1.2 kHz from the sinks and 0.3 kHz from the top sources. The noise row is not at risk, because the reading at 20 kHz with flicker included is 56.9 nV/rtHz against 105 nV/rtHz.

Three attempts were made with the engine's model (`biaswright/sizing/model.py`) on the tables of 2026-12-22.

| Attempt | Search | Least corner | Gate area |
|---|---|---|---|
| 1 | the engine's search, feedback pair of least gmf (L = 1 um, gm/ID 20) | 4.15 kHz | 42,273 um2 |
| 2 | the same search with the feedback pair at gm/ID 22 (L = 1 um, Cgg,f 154 fF) | 2.94 kHz | 42,320 um2 |
| 3 | the best of attempt 2 taken apart: signal pair at L = 8 um and gm/ID 22 on a 16 uA tail, sinks at gm/ID 12 | 2.94 kHz | 42,318 um2 |

In attempt 3 the signal pair adds only 0.19 kHz, but the feedback pair adds 1.46 kHz, the sinks 1.11 kHz and the top sources 0.18 kHz, which together pass 2.5 kHz already. Its UGF also falls to 1.10 MHz, under the 1.3 MHz that rule 1 asks for, because the large signal pair loads the folding node. The feedback pair cannot grow, because Cgg,f is held to 250 fF at R = 100 kohm, and the sinks are held to gm/ID of 8 to 12. The rule is therefore out of reach at the paper's point with the plan's ranges. A smaller R from the area model widens the Cgg,f bound and is the first place to look again.

### Feedback gain

Af is 49.07 dB at the slow corner in the tables and 49.7 dB at worst after extraction, short of the 54 dB (OSR 500) of sizing rule 3 and of the 60 dB stretch row. The plan reaches it with gain-boosted NMOS cascodes, which are not built yet.

## Testbench `dda_ac`

`benches/dda_ac.spice.j2` is rendered to `build/bench/dda_ac.spice` with the values of the sizing file. The source drives `fp` and `fn`. Each output drives the integrator's C (cap_cmim) into a replica feedback node, which carries R (rppd) to the DAC level `{vicm}` and Cgg,f to ground. Each output also carries 1 pF of cap_cmim, Cc and Cs to the output common mode, and the resistor 1/(fs Cs). Two ideal integrators in the testbench hold the operating point. One drives `cmfb` until the output common mode equals half the supply, and the other nulls the differential output through the signal inputs. Both have corners far below the first AC point and are open in every AC sweep. Their outputs are limited to the rails, which keeps the operating-point search away from solutions with gates far beyond the supply.

| Figure | Meaning |
|---|---|
| `gain_db` | Differential gain from `ip`, `in` at 1 Hz |
| `gain_fb_db` | Differential gain from `fp`, `fn` at 1 Hz |
| `ugf_hz` | Highest frequency at which the gain from `fp`, `fn` to the outputs falls through unity |
| `phase_margin_deg` | 180 degrees plus the phase of that gain at `ugf_hz`, with the port's inversion taken out |
| `offset_mv` | Input-referred offset of the signal pair, read from the nulling integrator |

Runs that set no input common mode (the mismatch samples) use 0.3 V.

## Results after extraction

`make check` builds the layout, and `signoff run signoff/integrator.toml` extracts it with Magic and runs `dda_ac` on the extracted netlist with the output chopper held in its straight phase. The `make signoff` run of 2026-12-22 on the engine's sizing at R = 500 kohm (layout of 111.5 um by 70.2 um, 7,832 um2) gave:

| Row | Limit | Worst of 54 points | Where |
|---|---|---|---|
| `dda_gain` | at least 60 dB | 61.89 dB | ff_bcs, 125 C, 1.067 V, 0.2 V |
| `dda_ugf` | at least 1 MHz | 1.423 MHz | ss_wcs, 125 C, 1.067 V, 0.4 V |
| `dda_gain_feedback` (stretch) | at least 60 dB | 46.4 dB | ff_bcs, 125 C, 1.067 V, 0.2 V |
| `offset_sigma` (stretch) | at most 2 mV | 0.52 mV | tt, 20 samples |

These are figures of the DDA cell extracted alone, with the integrator's load as schematic devices and the CMFB as 1/(fs Cs) of the drawn Cs. `doc/integrator.md` gives what the integrator's wiring and the CMFB's switched node take off them. `make predict` of the same run compares the engine's figures with these and with `integ_noise` at every point. The gain differs by 12.7% at most, the UGF by 2.9%, the noise at 20 kHz by 5.2% and the supply current by 1.2%, so none is a miss.

## Planted fault

`tests/faults/tail_mirror_halved.patch` doubles the bias diode and the mirrors that share its gate (`bias_diode`, `bias_n` and `bias_nc` from 2 to 4 units, `tail_i` from 16 to 32) and keeps `tail_f` at 3 units, so only the feedback tail's ratio halves, from 1.5 uA to 0.75 uA. The feedback tail has an odd count, so halving its units was not possible. The engine predicts 0.782 MHz at the slow corner for it. In the `faults` check of the run above it fails `dda_ugf` at 18 of the 54 points, the lowest at 0.792 MHz (ss_wcs, 125 C, 1.067 V, 0.4 V).

## Hand sizing that the engine replaced

The first sizing was found by hand from single-device operating points. It used a 12 uA signal tail and sinks of 8 uA, and gave 62.75 dB and 1.333 MHz at worst after extraction, Af of 46.5 dB and a layout of 7,703 um2. The engine's sizing draws about 4 uA less, has 1.0 dB less gain margin and a faster UGF, and its layout is 10% larger because the sinks and NMOS cascodes are wider.
