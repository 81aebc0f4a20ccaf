# Sizing engine check

The sizing engine (`biaswright/sizing/model.py`) predicts the DDA of `designs/integrator.json` from the device tables in `build/tables`. It gives the DC gain of the signal pair, the UGF of the feedback pair into the `dda_ac` load, the supply current from `vdd` with `ibias` included, and the input-referred noise at 20 kHz with flicker, for the DDA alone and with the two integrator resistors. The sign-off simulates the gain and the UGF again in `dda_ac`, and the current and the noise of the whole integrator in `integ_noise`. This check simulates all of these figures in ngspice at two points and compares them with the engine, closely enough to catch a factor of 2 or a swapped port.

## Running the check

Run the test from the project root:

    .venv/bin/python -m pytest -q -s tests/test_sizing_model.py

The device tables must be built first (`.venv/bin/python -m biaswright.tables`). The test renders the sizing file into its own temporary folder and never writes `build/` or `designs/`. It takes a few seconds and prints the engine figure, the ngspice figure and the error of every comparison.

## Testbench

`benches/sizing/dda_check.spice.j2` is rendered with the context of `biaswright.netlist.context`, to which the test adds the corner's model libraries, the temperature, the supply and the input common mode. The deck includes the rendered `dda.spice` and sets up the DDA as `dda_ac` does, with the same loads, the same ideal common-mode and offset loops and the same sources. Two additions serve the noise runs:

- `Vsig` is one differential source, applied as plus and minus half of itself to `ip` and `in` through two VCVS, so that the drive stays balanced. It carries the only AC value during the noise runs, because ngspice takes the noise gain from every AC source in the circuit.
- An rppd of the integrator R is placed in series with each feedback gate. A 1 milliohm short across each keeps `op` and `ac` identical to `dda_ac`, and the shorts are opened for the last noise run only.

| Figure | Meaning |
|---|---|
| `idd_ua` | Current from `vdd` in uA, `ibias` included |
| `gain_db` | Differential gain from `ip`, `in` at 1 Hz |
| `gain_fb_db` | Differential gain from `fp`, `fn` at 1 Hz |
| `ugf_hz` | Highest frequency at which the gain from `fp`, `fn` falls through unity, as in `dda_ac` |
| `dda_noise_nv`, `dda_noise_1k_nv` | Noise of `v(op,on)` referred to `Vsig` at 20 kHz and 1 kHz in nV/rtHz, feedback gates shorted to their sources |
| `noise_nv`, `noise_1k_nv` | The same with the integrator R on both feedback gates |

The engine's `noise_nv` adds 8kTR(gmf/gmi)^2 for the two resistors to the DDA noise in power. The deck's `noise_nv` contains the same resistors as kit devices, so the two are compared directly. The test also prints the resistor share of the deck, which is the difference in power between its two noise runs.

## Tolerances

| Figure | Engine | Deck | Tolerance |
|---|---|---|---|
| Signal gain | `ai_db` | `gain_db` | 1.5 dB |
| UGF | `ugf_hz` | `ugf_hz` | 25% |
| Supply current | `idd_ua` | `idd_ua` | 10% |
| Noise at 20 kHz | `noise_nv` | `noise_nv` | 25% |

The error is the engine figure over the ngspice figure, less one, and the difference in dB for the gain. A factor of 2 either way is an error of +100% or -50% (6 dB), which every tolerance refuses. A tolerance is never widened to pass a run. If a comparison falls outside its tolerance, it is marked `xfail` (strict) with the measured figures in its reason.

## Results

The run of 2026-12-22 with the command above, on the DDA with its replica and output chopper (held in its straight phase), passed all eight comparisons. The points are tt (27 C, 1.2 V, input common mode 0.2 V, typical passives) and the slow corner ss_wcs (125 C, 1.067 V, 0.4 V, worst-case rppd and cap_cmim). The rows marked "not checked" are printed for diagnosis only.

| Point | Figure | Engine | ngspice | Error | Tolerance |
|---|---|---|---|---|---|
| tt | Signal gain | 64.42 dB | 65.27 dB | -0.85 dB | 1.5 dB |
| tt | UGF | 2.383 MHz | 2.633 MHz | -9.5% | 25% |
| tt | Supply current | 17.25 uA | 17.27 uA | -0.1% | 10% |
| tt | Noise at 20 kHz | 44.89 nV/rtHz | 44.15 nV/rtHz | +1.7% | 25% |
| tt | DDA noise alone at 20 kHz | 42.52 nV/rtHz | 41.73 nV/rtHz | +1.9% | not checked |
| tt | Resistor noise at 20 kHz | 14.39 nV/rtHz | 14.39 nV/rtHz | -0.0% | not checked |
| ss_wcs | Signal gain | 61.24 dB | 62.19 dB | -0.96 dB | 1.5 dB |
| ss_wcs | UGF | 1.608 MHz | 1.774 MHz | -9.4% | 25% |
| ss_wcs | Supply current | 17.36 uA | 17.38 uA | -0.1% | 10% |
| ss_wcs | Noise at 20 kHz | 56.94 nV/rtHz | 55.79 nV/rtHz | +2.1% | 25% |
| ss_wcs | DDA noise alone at 20 kHz | 54.22 nV/rtHz | 52.95 nV/rtHz | +2.4% | not checked |
| ss_wcs | Resistor noise at 20 kHz | 17.39 nV/rtHz | 17.56 nV/rtHz | -1.0% | not checked |

At 1 kHz ngspice gives 145.7 nV/rtHz at tt and 177.5 nV/rtHz at the slow corner. The engine puts the flicker corner of the DDA at 29.8 kHz and 24.9 kHz, and flicker still dominates the 20 kHz figure.

The engine reads the gain and the UGF low at both points. It places the folding node lower than ngspice does, because it scales the narrow `bias_vbnc` diode (W = 1 um) from the 10 um reference devices of the tables and finds too low a VGS for it. The sinks then have more gds in the engine than in ngspice, which lowers Rout and the share of the feedback current that reaches the output. The error is on the safe side for both rows. For the same reason the VDSAT margin that the engine reports is pessimistic for the sinks and optimistic for the NMOS cascodes.

## Switch on-resistance

The engine sizes the input choppers from the on-resistance of a transmission gate at a VDS of 50 mV, read from the tables at the slow corner. A plain ngspice operating point of one transmission gate (1 um NMOS and PMOS, 0.13 um long) at mos_ss, 125 C and 1.067 V, with 50 mV across it and its source at the input common mode, gives the figures below.

| Input common mode | Engine | ngspice | Error |
|---|---|---|---|
| 0.2 V | | 1.76 kohm | |
| 0.4 V (the worst) | 4.32 kohm | 4.77 kohm | -9.4% |

The engine reads low because it scales the 10 um reference device down to 1 um. The rule of 15 nV/rtHz for the two series switches still holds with the ngspice figure (14.5 nV/rtHz).
