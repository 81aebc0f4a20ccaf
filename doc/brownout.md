# Brown-out monitor

`brownout` holds `por_n` low while the 1.2 V rail is too low for the front end and releases it once the rail is up. It must assert reset at every supply below 1.067 V and release it at every supply of 1.2 V or more, on a 2 ms and a 50 us ramp, at the seven corners of `signoff/brownout.limits.toml`, at -20 C, 27 C and 125 C, and in each of 40 mismatch samples. The engine sizes it into `designs/brownout.json` (`make size`), and `build/netlist/brownout.spice` is written from that file and the instance tables in `biaswright/cells.py`. The sizes are listed in `doc/brownout_sizes.md` and the figures of the last sign-off run in `doc/brownout_figures.md`, both generated. The monitor meets its four binding rows on the schematic. It has no layout yet, so the rows stay open in `signoff/pending` under the layout's name.

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | the monitored rail |
| `por_n` | output | low while reset is asserted |

## Design

A PTAT core is compared with a supply-sensing branch. Q1 (8 npn13G2 units, diode-connected) and Q2 (64 units, with R1 in its emitter) sit under the PMOS mirror MP2 (the diode, on `pg`) and MP1 (4 units of the same device). Q1 therefore carries 4 times Q2's current on an eighth of its area, and

    I_P = delta VBE / R1,   delta VBE = VT ln(4 * 64 / 8) = VT ln 32

which is 0.257 uA at 27 C. Q3 (4 units) has its base on the supply tap and Rs in its emitter. MPA (3 units of the mirror) brings 3 I_P to Q3's collector `x`, and MNB takes I_P back out of the preamplifier's output `y`, so reset is released once Q3 carries more than 2 I_P. The trip is

    VDD_trip = (VBE3 + G delta VBE) / k,   G = (m - b) Rs / R1

with m = 3, b = 1 and k the tap ratio. R1 and Rs are strings of one rppd segment (12 and 28 segments of 29.74 kohm), so G = 4.667 holds over the resistor corners. The engine picks G for the least spread of the sum VBE3 + G delta VBE from -20 C to 125 C in the npn13G2 and rppd tables. The tap is a string of 2 + 7 + 85 segments of 38.3 kohm (3.6 Mohm), with Q3's base above the bottom 85. k is 85/94 while reset is asserted. Once it is released, the PMOS switch MH shorts the top 2 segments and k becomes 85/92, so the hysteresis is a fixed fraction of the trip (24 mV at 27 C) and does not drift with temperature.

The engine aims at 1.149 V rising and 1.124 V falling, which are the plan's trips of 1.146 V and 1.121 V moved up by 3 mV. The corner runs of the schematic showed two effects that the table model leaves out. The comparison's own offset puts the trips about 15 mV below the model at -20 C and 27 C, and the collector-substrate leakage of Q2's units lifts them by about 12 mV at 125 C. The 3 mV centre the corner runs in the window.

### Preamplifier and decision

Q3's collector `x` is held 0.12 V to 0.22 V below the supply by the common-gate PMOS MCG, whose gate comes from the level shift MG (fed by MNG at half the PTAT current). MCG is the preamplifier and passes the difference of Q3's current and 3 I_P to `y`. With Q3's base about 0.1 V below the supply, its collector-base junction is forward-biased by at most 0.11 V. At the rising trip `x` sits 0.119 V (ff_wcs, -20 C) to 0.223 V (ss_bcs, 125 C) below the supply in the sign-off run below, worked from each run's trip, the tap ratio and Q3's collector-base voltage. The plan asks for 0.15 V to 0.25 V, which the cold corners miss. The level shift is the difference of two VSG in weak inversion and grows nearly in proportion to absolute temperature (1.62 times from -20 C to 125 C at tt, against 1.57 for the absolute temperature), so with the spread over the MOS corners no single ratio keeps both ends inside the plan's range. A deeper shift would forward-bias Q3's collector further at 125 C (M3). At 0.119 V MPA still has more than 4 VT across it. The plan's PMOS diode on `x` would leave no headroom for MPA at 1.067 V and -20 C, where VBE3, the PTAT drop and MPA's VSG and VDS must all fit under the supply, so the common-gate input replaces it.

The decision stage keeps `y` from moving far. The excess current flows into the thick-oxide diode MCL, which the decision device MND mirrors 8 times into `z` against the small load MPL. When the excess turns into a deficit, `z` rises and the follower MFN feeds `y` from the supply. `y` therefore stays near the threshold in both states and only tens of millivolts of it are crossed while the supply ramps. This loop holds `z` near its own threshold once reset is released, so MND2 (a quarter of MND) against MPL2 (half of MPL's current) makes a second copy `w` that swings from rail to rail, and the inverters MZ1 to MZ4 give the decision `zc`. MCL and MND are thick oxide, because with thin oxide the decision device's leakage at the floor of `y` was more than its load at 125 C and `z` never rose. MNB and its diode MNB0 are thick oxide too, so that MNB's drain near the clamp's threshold and its diode sit at about the same voltage.

On the 50 us ramp the supply moves at 26 mV/us, and the collector capacitance of Q2's 64 units on `pg` adds to the mirror's current on the way up and takes it off on the way down. The cap_cmim CX (30 um square) on `x` draws about the same share back out of the comparison while the supply moves. At tt the 50 us trips lie within 12.2 mV of the 2 ms trips on the rising edge and 7.8 mV on the falling edge. CX of 36 um left the comparison with too much current at start-up, and 5 corner runs of the 50 us ramp released `por_n` at 0.64 V to 0.79 V.

Every npn13G2 unit is a separate instance, because the kit draws the area mismatch of each instance on its own. Self-heating is off in each instance (`selft=0`), because at these currents it moves VBE by about 30 uV and it makes the transient stop with a time step too small.

### Bias and start-up

A wide-swing beta multiplier (MB1 to MBP5, RB in rppd) biases the core detector and the start-up pull-up. Its start-up pulls both `vbp` and the PMOS cascode gate `vpc` down (MS3, MS4) while the sense device MS1 sees no current. The cascoded branches need VGS plus two saturation voltages, about 0.75 V at ss and -20 C, so the wide-swing form fits at 1.067 V. RB is rppd, because with rhigh the bias current rose 2.8 times from -20 C to 125 C against 1.6 times for the core current.

The core has a zero-current state, so it has a start-up of its own. MSU3 (4 units of the core's sink) copies the core's current into node `su` against the weak pull-up MSU2 from the bias. With too little core current `su` is high and the thick-oxide MSU1 pulls the mirror's gate `pg` down until the core runs. MSU1 is thick oxide because a thin-oxide device on `pg` leaks enough at 125 C to lift the rising trip.

## Release

`por_n` is released only when four flags agree and the supply is above the lockout.

| Flag | High when |
|---|---|
| `zc` | the comparison reads release (Q3 carries more than 2 I_P) |
| `okc` | the detector npn QK (1 unit on Q1's base, so half the PTAT current) carries more than the bias copy MNK (half a bias branch), which at the bias current of about 0.146 uA that the engine assumes at 27 C needs the core above about 57% of its nominal current |
| `bok` | a copy of the bias current (MSB) beats a copy of the core current (MPB), so the bias runs |
| `sun` | the start-up has let go (`su` low), a few microseconds late |

The pull-down of `rst` is MR1, MR2, MR3 and MR7 in series with the thick-oxide lockout MLK, whose gate is the supply. MLK cannot conduct below about half a volt, where the weak pull-up MRW holds `rst` high. Each of the PMOS MR4, MR5, MR6 and MR8 pulls `rst` high when its flag is low, and MO1 and MO2 invert `rst` to `por_n`. With no core current or no bias current `rst` stays high and `por_n` stays low.

`sun` is the inverse of `su` through the inverter MSI1 and MSI2. Its PMOS MSI2 is weak and charges CSU on `sun`, so that `sun` rises microseconds after the core runs and `x` and `y` have settled before the decision can count. Without the delay, 4 of 240 samples on the 50 us ramp released `por_n` at 0.81 V to 0.85 V. Below about 0.6 V the flags are set by leakage and coupling, not by the circuit's currents, so three cap_cmim hold them towards reset while the supply rises faster than leakage can act: CR couples `rst` to the supply, CS couples the bias start-up's node `sb` to the supply, and CP holds `por_n` to vss.

## Window budget

`make size` prints the budget in two columns. The corner column takes the HBT and resistor corners from the tables over -20 C to 125 C. The MOS corners and the Q2 leakage do not enter this model. Its highest rising trip is 1.1644 V (HBT wcs, resistor bcs, 125 C) and its lowest falling trip 1.1119 V (HBT bcs, resistor wcs, 125 C), 35.6 mV and 44.9 mV inside the window. The mismatch column is worked at 125 C, where the PTAT term's mismatch is largest.

| Term at 125 C | One sigma on the supply |
|---|---|
| HBT area, Q1 against Q2 | 6.64 mV |
| HBT area, Q3 | 1.90 mV |
| core mirror MP1 against MP2 | 0.91 mV |
| comparison mirrors MPA and MNB | 7.19 mV |
| root sum | 10.01 mV |

The engine takes the plan's margin of 54 mV, less 9 mV of fixed terms (temperature residue, Q3's collector, fast ramp) and three sigma, and keeps the 8:64 array when 10 mV or more is left. 8:64 leaves 15.0 mV (5,756 um2 of array with a dummy ring) and 16:128 would leave 18.6 mV (10,703 um2), so 8:64 is used. The core mirror's ratio of 4 lowers the PTAT gain from 7.6 (for delta VBE = VT ln 8) to 4.667 (VT ln 32), which cuts the HBT term by the same factor. A 32:32 array with a mirror ratio of 8 would give 4.4 mV from the HBTs on the same area, but it leaves the fault `hbt_ratio_one` no unit ratio to break and adds the mirror's own offset, so it is printed and not used. After three sigma the engine's budget leaves 5.5 mV on the rising side and 14.9 mV on the falling side, below the goal of 25 mV. The mirror terms assume gm/ID = 20 /V and the kit's threshold mismatch, and are estimates, not read from the tables.

## Measured figures

The sign-off run of 2026-12-24 at 02:21 UTC (`signoff run signoff/brownout.toml`, 6 cores, 8.5 minutes) ran the 42 corner points and the 40 samples at tt on the schematic, 282 ramp runs in all. No run stopped, every row is met, and the fault `hbt_ratio_one` is caught. Its worst points are:

| Runs | Lowest release | Margin | Highest assert | Margin |
|---|---|---|---|---|
| 7 corners, 3 temperatures, 2 ramps (42) | 1.0956 V (fs_bcs, 27 C, 50 us) | 28.6 mV | 1.1706 V (sf_wcs, 125 C, 50 us) | 29.4 mV |
| 40 samples at tt (240) | 1.0873 V (27 C, 50 us, sample 21) | 20.3 mV | 1.1762 V (125 C, 50 us, sample 2) | 23.8 mV |

At the worst corner both sides keep the goal of 25 mV. In the worst sample neither does (20.3 mV and 23.8 mV). Over the 240 sample runs the trips spread from 1.1183 V to 1.1763 V rising and from 1.0873 V to 1.1447 V falling. `doc/brownout_figures.md` gives the trips at tt, with the hysteresis, the core current and Q3's collector-base voltage at the release point.

The worst samples are both on the 50 us ramp, whose trips at tt lie 10 mV to 12 mV above the 2 ms trips on the rising edge and 6 mV to 8 mV below them on the falling edge, because `y` and `z` are charged by currents of a few nanoamperes. Three attempts to bring the samples to 25 mV were run on 2026-12-24 outside the repository, and none is kept:

| Attempt | Change | Result |
|---|---|---|
| 1 | decision loads MPL and MPL2 four times larger (3.2/12.8 and 3.2/25.6), targets 15 mV higher | the 50 us trips at tt came within 4 mV of the 2 ms trips, and the worst sample kept 26.2 mV and 36.4 mV, but 4 runs at 125 C on the 2 ms ramp released `por_n` at 0.416 V to 0.443 V at start-up and one run stopped |
| 2 | as 1, with MND2 of 4 units so that `w` turns with `z`, re-centred | in single runs the start-up release at ss_bcs and 125 C came back at 0.417 V once the tap had moved |
| 3 | as 2, with the lockout MLK at 0.3/4 | 48 of 240 sample runs and 2 corner runs never released, and 3 runs stopped |

The larger load lets `w` stay high at about 0.45 V and 125 C, where the thick-oxide MND2 barely conducts and every other flag reads release for a moment, and a weaker lockout no longer pulls the release node down in every sample.

At release the core carries 0.210 uA to 0.361 uA over all 282 runs, its full PTAT current at each temperature (0.215 uA at -20 C, 0.257 uA at 27 C and 0.348 uA at 125 C at tt). Q3's collector sits 0.010 V to 0.113 V below its base at the release point over the corners, and 0.016 V to 0.104 V in the samples. The largest forward bias is at 125 C, because the level shift grows with temperature.

The supply current at 1.2 V (`bor_op`) is 3.37 uA to 6.67 uA over the corners and temperatures, and 4.23 uA at tt and 27 C. The stretch row of 5 uA is missed at 6 of 21 points, all at 125 C, and the goal of 3 uA is missed everywhere. The tap takes 0.33 uA, and most of the rest is the core (5 I_P, because Q1 carries 4 times Q2's current), MPA's 3 I_P, the other copies of the core current and the bias.

The planted fault `hbt_ratio_one` (`tests/faults/hbt_ratio_one.patch`) gives Q2 the 8 units of Q1. delta VBE falls to VT ln 4, so the core carries about 40% of its current, the detector never lets `por_n` rise, and 40 of the 42 runs of `asserted_below` give no release figure. The other two (ss_bcs and ss_wcs at 125 C on the 50 us ramp) release at 0.80 V. The row fails, so the sign-off catches the fault.

### Hand check and predictions

From the tables at tt and 27 C, delta VBE is 91.7 mV across R1 (356.9 kohm, 0.257 uA), and VBE3 is 0.6111 V at 0.1285 uA a unit (2 I_P over 4 units). The sum VBE3 + G delta VBE is 0.6111 + 4.667 x 0.0917 = 1.0391 V. With k = 85/94 this gives a rising trip of 1.1491 V, and with k = 85/92 a falling trip of 1.1247 V. The 2 ms run at tt and 27 C gives 1.1342 V and 1.1099 V, 14.9 mV and 14.8 mV below, which is the comparison's offset named in the engine's targets. The hysteresis is 24.4 mV in both. A swapped edge would put the falling trip 24 mV above the rising one, and a factor of 2 in the PTAT term would move the trip by 0.47 V. `make predict` prints the same comparison (1.3% on each edge) with the supply current at tt (within 14.7% at the three temperatures).

`bor_cmp` holds the supply with a servo where `y` sits at 0.5 V. At tt that is 1.1097 V, 24.5 mV below the rising trip, because `y` is near 0.3 V when `z` turns, so the bench does not sit at the rising trip that the rows `cmp_gain`, `cmp_ugf` and `cmp_noise` name. A servo on `z` would reach the trip only until the release switches the tap, and it is not built. There it gives 19.7 dB from the tap to `y` and 598 uVrms of noise from 1 Hz to 10 MHz referred to the supply. Because `y` is clamped by MCL, the small-signal gain is that of the clamp, not of the decision, and no unity-gain frequency is found. The engine's model leaves the clamp out (38.9 dB and 10.4 uV), so the prediction item stays open. At ss_wcs, ss_bcs and sf_wcs the servo does not reach its point (the clamp holds `y` away from 0.5 V), and the bench's figures there (down to -81.5 dB) are not figures of the trip.

## Simulation

The `ramp` bench raises the supply from 0 V to 1.3 V in `trise`, holds it for `trise`/20 and lowers it again over `trise`, from all nodes at 0 V with no current. The run ends with the supply at 0.065 V. `benches/ramp_trips.py` judges every time point from 0.1 V up, and a run in which `por_n` never rises gives no release figure and fails the row. The bench runs Gear integration with a relative tolerance of 1e-4 and a step of at most 0.5 us (50 ns on the 50 us ramp). With the default tolerance, with KLU, or with longer steps, a Newton step at a trip returns NaN from the device models and some runs stop with a time step too small. On an earlier sizing, 4 of 282 runs of a sign-off stopped at 1 us, and 4 of 40 at 2 us. On this sizing at 1 us, 3 of the first 166 runs of a spec run stopped (samples at -20 C on the 2 ms ramp, in Q1's model near the rising trip). Logic gates of 0.13 um stopped 8 of 40 samples at 125 C where a gate switched, and the logic is therefore 0.5 um long. A 2 ms run takes about 16 s and a 50 us run about 5 s on one idle core. A hold of `trise`/5 and a run to 0 V, as first built, took 9% longer and gave the same figures within 0.1 mV.

## Deviations

The decision pair MCL and MND is a mirror of 1 um2 and 8 um2 of gate, below the plan's 40 um2. Its mismatch moves only the small residue of current left in MCL when `z` turns, but the rule is not met for it. The same holds for MND2, the level shift MG against MCG and the start-up pull MSU2. None of these has a row of its own in `signoff/pending`, whose rows come from the locked list. The other mirrors keep 40 um2 or more, which `tests/test_brownout.py` checks against the engine's list.
