# DDA sizing

The DDA is a fully differential folded cascode with two PMOS input pairs. The signal pair (MI1, MI2) and the feedback pair (MF1, MF2) each have their own PMOS tail mirrored from `ibias`, and both fold into the same NMOS sinks (MN1, MN2). NMOS cascodes (MC1, MC2) and PMOS cascodes (MP3, MP4) meet at the outputs, and the PMOS top sources (MP1, MP2) take their gate from `cmfb`. A rise of `ip` raises `op` and a rise of `fp` lowers it, so `ip` is the non-inverting signal input and `fp` the inverting feedback input.

The sizes were found by hand from ngspice operating points of single devices and then held to the locked rows by the `dda_ac` testbench. They live in `designs/integrator.json`, which both `templates/dda.spice.j2` and the layout generator read. Nothing else may carry a size.

## Sizing file

`w_um` is the width of one unit over its `ng` fingers and `units` is the number of units in parallel, written as `m=` on the kit device. The mirrors of `bias_diode` draw its unit, and so do `bias_mpc` and `sink` with the unit of `bias_vbn`, so their currents are set by `units` alone. `designs/integrator.json` is checked on every load by `biaswright.design.load`, which refuses missing or mistyped keys, a finger narrower than 1.0 um, sizes off the 0.01 um grid, an odd unit count on either pair and a mirror that does not share its unit.

| Instances | Key | Type | W/L (um) | ng | Units | Current each |
|---|---|---|---|---|---|---|
| MB0 | `bias_diode` | PMOS diode | 4/2 | 1 | 1 | 1 uA |
| MB1, MB3 | `bias_n`, `bias_nc` | PMOS | 4/2 | 1 | 1 | 1 uA |
| MTI | `tail_i` | PMOS | 4/2 | 1 | 12 | 12 uA |
| MTF | `tail_f` | PMOS | 4/2 | 1 | 2 | 2 uA |
| MI1, MI2 | `pair_i` | PMOS | 20/2 | 4 | 6 | 6 uA |
| MF1, MF2 | `pair_f` | PMOS | 3.5/1 | 1 | 2 | 1 uA |
| MN1, MN2 | `sink` | NMOS | 5/10 | 1 | 8 | 8 uA |
| MC1, MC2 | `casc_n` | NMOS | 10/10 | 2 | 1 | 1 uA |
| MP1, MP2 | `top` | PMOS | 8/8 | 2 | 1 | 1 uA |
| MP3, MP4 | `casc_p` | PMOS | 8/4 | 2 | 1 | 1 uA |
| MB2 | `bias_vbn` | NMOS diode | 5/10 | 1 | 1 | 1 uA |
| MB4 | `bias_vbnc` | NMOS diode | 1/10 | 1 | 1 | 1 uA |
| MB5 | `bias_mpc` | NMOS | 5/10 | 1 | 1 | 1 uA |
| MB6 | `bias_pc` | PMOS diode | 2/10 | 1 | 1 | 1 uA |

In the netlist each instance carries an `X` in front of its name (`XMB0`), because the kit's devices are subcircuits.

The integrator values in the same file are R = 100 kohm and C = 20 pF at fs = 1 MHz, Cc = 100 fF, Cs = 8 fF with the CMFB refreshed at fs, 1 pF for the next stage, and Cgg,f = 34 fF. Cgg,f is the gate capacitance of one feedback device (MF1 with both its units) at the typical operating point, well inside the bounds of C/10 and 1/(40 R fch) = 250 fF.

## Operating plan

The sinks carry the pair currents (6 uA and 1 uA) and leave 1 uA for each cascode branch, which the CMFB matches with the top sources. The DDA draws 19.3 uA to 20.8 uA from `vdd` over the 54 points, `ibias` included, against a budget of about 30 uA.

The output common mode is half the supply, so at 1.067 V each side of the output stack has 0.53 V. The NMOS side is the tight one, because the kit's NMOS reaches a gm/gds of only 35 to 50 even at L = 10 um. `bias_vbnc` is a narrow strong-inversion diode, so the folding node sits near 0.24 V at the slow corner and both the sink and the NMOS cascode keep 0.24 V to 0.29 V. Over the 54 points the sinks keep at least 28 mV above VDSAT and the top sources at least 32 mV. These two margins will move first if the bias levels change.

## Device operating points

Two decks hold every device of the DDA alone, at its planned current and its planned terminal voltages, and print its operating point:

| Deck | Corner | Plan |
|---|---|---|
| `benches/sizing/dda_devices_tt.spice` | tt, 27 C | 1.2 V, output 0.6 V, folding node 0.19 V |
| `benches/sizing/dda_devices_slow.spice` | ss, 125 C | 1.067 V, output 0.534 V, folding node 0.24 V |

To run one, copy it into an empty folder together with the kit's `.spiceinit` and call `PDK=ihp-sg13g2 ngspice -b dda_devices_slow.spice`. Diodes take 1 uA from a current source. Every other device has its drain held at the plan through an ammeter, and the deck sweeps its gate to find the planned current before the final operating point. The decks carry the sizes of the committed sizing file, so you must edit them when a size changes.

| Device | Current | gm/ID tt (1/V) | gm/gds tt | VDSAT tt (V) | gm/ID slow (1/V) | gm/gds slow | VDSAT slow (V) |
|---|---|---|---|---|---|---|---|
| MB0 | 1 uA | 14.8 | 219 | 0.142 | 12.0 | 217 | 0.178 |
| MTI | 12 uA | 14.9 | 239 | 0.142 | 12.0 | 235 | 0.178 |
| MTF | 2 uA | 14.9 | 227 | 0.142 | 12.0 | 222 | 0.178 |
| MI1 | 6 uA | 23.8 | 531 | 0.113 | 18.7 | 366 | 0.147 |
| MF1 | 1 uA | 21.9 | 293 | 0.118 | 17.3 | 211 | 0.152 |
| MN1 | 8 uA | 14.7 | 38.1 | 0.148 | 10.9 | 34.3 | 0.194 |
| MC1 | 1 uA | 18.6 | 51.5 | 0.129 | 13.8 | 37.3 | 0.171 |
| MP1 | 1 uA | 11.3 | 106 | 0.169 | 9.3 | 75.7 | 0.209 |
| MP3 | 1 uA | 14.7 | 275 | 0.144 | 11.9 | 155 | 0.181 |
| MB2 | 1 uA | 14.8 | 45.0 | 0.147 | 10.9 | 37.4 | 0.194 |
| MB4 | 1 uA | 7.8 | 53.0 | 0.230 | 5.8 | 48.8 | 0.305 |
| MB5 | 1 uA | 14.8 | 59.2 | 0.145 | 10.9 | 41.9 | 0.193 |
| MB6 | 1 uA | 5.7 | 483 | 0.291 | 4.7 | 467 | 0.350 |

## Hand calculation

The decks finish with the calculation below, from the same operating points.

- gmi and gmf are the gm of MI1 and MF1, and n = gmi/gmf.
- The NMOS side gives Rn = (1 + (gm + gmb)/gds of MC1) / (gds of MN1 + MI1 + MF1).
- The PMOS side gives Rp = (1 + (gm + gmb)/gds of MP3) / gds of MP1.
- The DDA alone has Rn in parallel with Rp. The CMFB adds 1/(fs Cs) = 125 Mohm on each output, which gives Rout.
- Ai = gmi Rout and Af = gmf Rout.
- Above the integrator corner 1/(2 pi RC) the capacitor C is a short, and the feedback current flows into R in parallel with the output capacitance Ct (the next stage, Cc, Cs, Cgg,f and the cascode drains). Part of it is lost in the folding node, because the cascode's input resistance (1 + R gds)/(gm + gmb) works against the folding node's own resistance. The gain from `fp`, `fn` levels off there at k, that share times gmf R, and falls through unity at sqrt(k^2 - 1) / (2 pi R Ct).
- When k is below one, the gain falls through unity before the plateau instead, near gmf / (2 pi (C + Ct)), which is about a tenth of the row.

| Quantity | tt | Slow corner |
|---|---|---|
| gmi | 142.9 uS | 111.7 uS |
| gmf | 21.9 uS | 17.3 uS |
| n | 6.5 | 6.5 |
| Rn, Rp | 17.1 Mohm, 3.0 Gohm | 14.8 Mohm, 1.5 Gohm |
| Rout of the DDA alone | 17.0 Mohm | 14.6 Mohm |
| Rout with 1/(fs Cs) | 14.9 Mohm | 13.1 Mohm |
| Ai | 66.6 dB | 63.3 dB |
| Af | 50.3 dB | 47.1 dB |
| Mid-band gain k of the feedback port | 1.87 | 1.59 |
| UGF | 2.20 MHz | 1.43 MHz |
| gmf with the feedback tail halved | 12.8 uS | 9.9 uS |
| k with the feedback tail halved | 1.10 | 0.91 |
| UGF with the feedback tail halved | 0.62 MHz | about 0.1 MHz (k below 1, crossing before the plateau) |

The estimates read 5% to 10% above the testbench for the UGF, because the capacitance of the folding node is left out, and within 0.3 dB for the gains. Note that the UGF is not proportional to gmf here. Halving the feedback tail takes k below one at the slow corner, so the crossing drops below the plateau, to about a tenth of the row, rather than to 0.7 times the row.

## CMFB capacitor

The DDA's own Rout spans 16.1 Mohm (ff_bcs, 125 C, 1.067 V) to 22.0 Mohm (tt, -20 C, 1.3 V) in the testbench. For 1/(fs Cs) to stay at least five times the largest of these with the refresh at fs = 1 MHz, Cs must be 9 fF or less. The sizing file takes 8 fF (125 Mohm, 5.7 times). This is practical but close to the floor. It is a cap_cmim of about 2.3 um square, and the parasitic capacitance of the CMFB switches adds to it, so the switches must be near minimum size and the drawn Cs reduced by their capacitance. If a later sizing raises Rout, the refresh must run at a divided clock instead of shrinking Cs further.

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

## Results

The results below come from these commands, run from the project root:

    .venv/bin/python -m biaswright.netlist
    signoff sim signoff/integrator.toml dda_ac --schematic

| Row | Limit | Worst of 54 points | Where | Margin |
|---|---|---|---|---|
| `dda_gain` | at least 60 dB | 62.75 dB | ff_bcs, 125 C, 1.067 V, 0.2 V | 2.75 dB |
| `dda_ugf` | at least 1 MHz | 1.360 MHz | ff_bcs, 125 C, 1.067 V, 0.2 V | 36% |
| `dda_gain_feedback` (stretch) | at least 60 dB | 46.5 dB | ff_bcs, 125 C, 1.067 V, 0.2 V | missed |
| `offset_sigma` (stretch) | at most 2 mV | 0.28 mV | tt, 20 samples | met |

The phase margin is 98 degrees or more at every point. These are schematic figures; the figures after extraction are those of the last `signoff run`.

| Point | `gain_db` | `gain_fb_db` | `ugf_hz` | `phase_margin_deg` |
|---|---|---|---|---|
| tt, 27 C, 1.2 V, 0.2 V | 66.38 | 50.07 | 2.02 MHz | 104 |
| tt, 27 C, 1.2 V, 0.4 V | 66.59 | 50.31 | 2.06 MHz | 104 |
| ss_wcs, 125 C, 1.067 V, 0.2 V | 63.06 | 46.83 | 1.362 MHz | 112 |
| ss_wcs, 125 C, 1.067 V, 0.4 V | 63.24 | 47.04 | 1.371 MHz | 112 |

### After layout and extraction

`make check` builds the layout, and `signoff run signoff/integrator.toml` extracts it with Magic and runs `dda_ac` on the extracted netlist. The run of 2026-12-22 on this sizing (layout of 98.5 um by 78.2 um, 7,703 um2, 510 fF of wiring) gave:

| Row | Limit | Worst of 54 points | Where | Schematic |
|---|---|---|---|---|
| `dda_gain` | at least 60 dB | 62.75 dB | ff_bcs, 125 C, 1.067 V, 0.2 V | 62.75 dB |
| `dda_ugf` | at least 1 MHz | 1.333 MHz | ff_bcs, 125 C, 1.067 V, 0.2 V | 1.360 MHz |
| `dda_gain_feedback` (stretch) | at least 60 dB | 46.5 dB | ff_bcs, 125 C, 1.067 V, 0.2 V | 46.5 dB |
| `offset_sigma` (stretch) | at most 2 mV | 0.30 mV | tt, 20 samples | 0.28 mV |

The wiring costs 2% of the UGF at the worst point and nothing of the gain. `signoff` does not report the missed stretch row as a failure and refuses a pending row for it, so the miss stands here and in every run's notes.

## Planted fault

`tests/faults/tail_mirror_halved.patch` halves `tail_f.units` from 2 to 1. Applied to a copy of the project and rebuilt with the commands above, it leaves `dda_gain` met and fails `dda_ugf` at 44 of the 54 points. At the slow corner the gain from `fp`, `fn` levels off below one, so it falls through unity at 134 kHz (0.2 V) and 130 kHz (0.4 V), against the hand estimate of about 0.1 MHz. Only cold points still cross above 1 MHz, the highest at 1.085 MHz. After extraction, in the `faults` check of the run above, it fails `dda_ugf` at 45 of the 54 points, the lowest at 103 kHz.

## Open points

Af is 46.5 dB to 52 dB, short of the 54 dB that the sizing rules ask for and of the 60 dB stretch row. Af = gmf Rout, gmf is fixed by the UGF row, and Rout is held near 15 Mohm by the NMOS cascodes, which this topology cannot boost. Rout of 30 Mohm needs gain-boosted NMOS cascodes or much less sink current, and the latter would cost gmi. The noise of this sizing has not been checked here. Each input device has 240 um2 of gate and each sink 400 um2, but the flicker corner must still be shown by `integ_noise`.
