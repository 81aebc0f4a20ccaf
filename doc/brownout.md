# Brown-out monitor

`brownout` holds `por_n` low while the 1.2 V rail is too low for the front end and releases it once the rail is up. It must assert reset at every supply below 1.067 V and release it at every supply of 1.2 V or more, on a 2 ms and a 50 us ramp, at the seven corners of `signoff/brownout.limits.toml`, at -20 C, 27 C and 125 C, and in each of 40 mismatch samples. It must also keep reset asserted below 1.067 V when the supply comes back over 20 us after 5 us or 10 us at 0 V. The engine sizes it into `designs/brownout.json` (`make size`), and `build/netlist/brownout.spice` is written from that file and the instance tables in `biaswright/cells.py`. The sizes are listed in `doc/brownout_sizes.md` and the figures of the last sign-off run in `doc/brownout_figures.md`, both generated. The monitor meets its five binding rows on the schematic. It has no layout yet, so the rows stay open in `signoff/pending` under the layout's name.

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | the monitored rail |
| `por_n` | output | low while reset is asserted |

## Design

A PTAT core is compared with a supply-sensing branch. Q1 (8 npn13G2 units, diode-connected) and Q2 (64 units, with R1 in its emitter) sit under the PMOS mirror MP2 (the diode, on `pg`) and MP1 (4 units of the same device). Q1 therefore carries 4 times Q2's current on an eighth of its area, and

    I_P = delta VBE / R1,   delta VBE = VT ln(4 * 64 / 8) = VT ln 32

which is 0.257 uA at 27 C. Q3 (4 units) has its base on the supply tap and Rs in its emitter. MPA (3 units of the mirror) brings 3 I_P to Q3's collector `x`, and MNB takes I_P back out of the preamplifier's output `y`, so reset is released once Q3 carries more than 2 I_P. The trip is

    VDD_trip = (VBE3 + G delta VBE) / k,   G = (m - b) Rs / R1

with m = 3, b = 1 and k the tap ratio. R1 and Rs are strings of one rppd segment (12 and 28 segments of 29.74 kohm), so G = 4.667 holds over the resistor corners. The engine picks G for the least spread of the sum VBE3 + G delta VBE from -20 C to 125 C in the npn13G2 and rppd tables. The tap is a string of 2 + 7 + 88 segments of 37.11 kohm (3.6 Mohm), with Q3's base above the bottom 88. k is 88/97 while reset is asserted. Once it is released, the PMOS switch MH shorts the top 2 segments and k becomes 88/95, so the hysteresis is a fixed fraction of the trip (about 24 mV at 27 C) and does not drift with temperature.

The engine aims at 1.145 V rising and 1.120 V falling, which are the plan's trips of 1.146 V and 1.121 V moved down by 1 mV. The corner runs of the schematic showed two effects that the table model leaves out. The comparison's own offset puts the trips about 15 mV below the model at -20 C and 27 C, and the collector-substrate leakage of Q2's units lifts them by about 12 mV at 125 C. The 1 mV shift gives the worst samples the same margin on both sides, because the 50 us ramp lifts the rising trip by more than it lowers the falling trip.

### Preamplifier and decision

Q3's collector `x` is held 0.12 V to 0.23 V below the supply by the common-gate PMOS MCG (20/2), whose gate comes from the level shift MG (2.4/19.2, fed by MNG at half the PTAT current). MCG is the preamplifier and passes the difference of Q3's current and 3 I_P to `y`. With Q3's base about 0.1 V below the supply, its collector-base junction is forward-biased by at most 0.12 V. At the rising trip `x` sits 0.123 V (ff_wcs, -20 C) to 0.226 V (ss_bcs, 125 C) below the supply in the sign-off run below, worked from each run's trip, the tap ratio and Q3's collector-base voltage. The plan asks for 0.15 V to 0.25 V, which the cold corners miss. The level shift is the difference of two VSG in weak inversion and grows nearly in proportion to absolute temperature (1.62 times from -20 C to 125 C at tt, against 1.57 for the absolute temperature), so with the spread over the MOS corners no single ratio keeps both ends inside the plan's range. A deeper shift would forward-bias Q3's collector further at 125 C (M3). At 0.123 V MPA still has more than 4 VT across it. The plan's PMOS diode on `x` would leave no headroom for MPA at 1.067 V and -20 C, where VBE3, the PTAT drop and MPA's VSG and VDS must all fit under the supply, so the common-gate input replaces it.

The decision stage keeps `y` from moving far. The excess current flows into the thick-oxide diode MCL (3.2/12.8), which the decision device MND (9.0/4.5, 8 times the W/L) mirrors into `z` against the small load MPL. When the excess turns into a deficit, `z` rises and the follower MFN feeds `y` from the supply. `y` therefore stays near the threshold in both states and only tens of millivolts of it are crossed while the supply ramps. This loop holds `z` near its own threshold once reset is released, so MND2 (4.5/9.0, a quarter of MND's W/L) against MPL2 (half of MPL's current) makes a second copy `w` that swings from rail to rail, and the inverters MZ1 to MZ4 give the decision `zc`. MCL and MND are thick oxide, because with thin oxide the decision device's leakage at the floor of `y` was more than its load at 125 C and `z` never rose. MNB and its diode MNB0 are thick oxide too, so that MNB's drain near the clamp's threshold and its diode sit at about the same voltage.

Each of MCL, MND and MND2 has 40 um2 of gate, so the ratio of 8 is drawn in W/L and not in units. The gate area on `y` sets how long the few nanoamperes left in MCL take to move it, and the corner runs of 2026-12-24 (2 ms and 50 us ramps at the 7 corners and 3 temperatures, the first three rows run outside the repository with the sign-off's decks, the last the sign-off run below) gave:

| Decision stage on `y` | Gate on `y` | 50 us trips against 2 ms, rising | falling | Worst corner margins |
|---|---|---|---|---|
| 0.5/2 units, 1 + 8 + 2, CX 30 um (before) | 11 um2 | +6 mV to +15 mV | -10 mV to -4 mV | 29.3 mV, 28.6 mV |
| 3.2/12.8 units, 1 + 8 + 2, CX 30 um | 451 um2 | +67 mV to +81 mV | -50 mV to -39 mV | outside the window |
| one device each, CX 30 um | 122 um2 | +29 mV to +40 mV | -24 mV to -18 mV | 4.9 mV, 12.2 mV |
| one device each, CX 38 um (built) | 122 um2 | +10 mV to +20 mV | -8 mV to +1 mV | 25.9 mV, 28.6 mV |

The last three rows also have the level shift, MSU2 and the start-up delay as built. MCL and MND differ in L, so their ratio matches less well than one of equal units. Its error moves only the residue of about I_PL/8 left in MCL when `z` turns, which is under 1% of the comparison's current.

On the 50 us ramp the supply moves at 26 mV/us, and the collector capacitance of Q2's 64 units on `pg` adds to the mirror's current on the way up and takes it off on the way down. The decision stage also lags, because `y` is charged by a few nanoamperes. The cap_cmim CX (38 um square) on `x` draws current back out of the comparison while the supply rises and adds it while the supply falls, which moves both trips against the lag. CX of 42 um moved the 50 us trips past the 2 ms trips at 125 C, and 14 of the 21 corner runs of the 50 us ramp then released `por_n` at start-up, at 0.77 V to 0.92 V.

Every npn13G2 unit is a separate instance, because the kit draws the area mismatch of each instance on its own. Self-heating is off in each instance (`selft=0`), because at these currents it moves VBE by about 30 uV and it makes the transient stop with a time step too small.

### Bias and start-up

A wide-swing beta multiplier (MB1 to MBP5, RB in rppd) biases the core detector and the start-up pull-up. Its start-up pulls both `vbp` and the PMOS cascode gate `vpc` down (MS3, MS4) while the sense device MS1 sees no current. The cascoded branches need VGS plus two saturation voltages, about 0.75 V at ss and -20 C, so the wide-swing form fits at 1.067 V. RB is rppd, because with rhigh the bias current rose 2.8 times from -20 C to 125 C against 1.6 times for the core current.

The core has a zero-current state, so it has a start-up of its own. MSU3 (4 units of the core's sink) copies the core's current into node `su` against the weak pull-up MSU2 from the bias. With too little core current `su` is high and the thick-oxide MSU1 pulls the mirror's gate `pg` down until the core runs. MSU1 is thick oxide because a thin-oxide device on `pg` leaks enough at 125 C to lift the rising trip.

## Release

`por_n` is released only when four flags agree and the supply is above the lockout.

| Flag | High when |
|---|---|
| `zc` | the comparison reads release (Q3 carries more than 2 I_P) |
| `okc` | the detector npn QK (1 unit on Q1's base, so half the PTAT current) carries more than the bias copy MNK (half a bias branch), which at the bias current of 0.146 uA at 27 C (49.0 mV on RB in `bor_op`) needs the core above about 57% of its nominal current |
| `bok` | a copy of the bias current (MSB) beats a copy of the core current (MPB), so the bias runs |
| `sund` | the start-up has let go (`su` low) a few microseconds ago, and the supply has stayed above the detector `lo` since |

The pull-down of `rst` is MR1, MR2, MR3 and MR7 in series with the thick-oxide lockout MLK, whose gate is the supply. MLK cannot conduct below about half a volt, where the weak pull-up MRW holds `rst` high. Each of the PMOS MR4, MR5, MR6 and MR8 pulls `rst` high when its flag is low, and MO1 and MO2 invert `rst` to `por_n`. With no core current or no bias current `rst` stays high and `por_n` stays low.

`sun` is the inverse of `su` through the inverter MSI1 and MSI2. Its PMOS MSI2 (0.15/20) is weak and charges CSU (20 um square) on `sun`, so that `sun` rises microseconds after the core runs. The inverters MSD1 to MSD4 square it up into `sund`, which gates MR7 and MR8. Until `sund` rises, the PMOS MXP holds `x` at the supply. CX therefore starts above its operating point, where MCG passes more current than MNB takes and the comparison reads reset, and `zc` reads release only once the comparison has settled from that side. If CX started below its operating point, MCG would be cut off and the comparison would read release until CX had charged. Without the delay, 4 of 240 samples on the 50 us ramp released `por_n` at 0.81 V to 0.85 V, and with the shorter delay of the earlier sizing (MSI2 0.15/10 and CSU 14 um) the 40 um2 level shift let 7 of the 42 corner runs release at 0.76 V to 0.91 V. Below about 0.6 V the flags are set by leakage and coupling, not by the circuit's currents, so three cap_cmim hold them towards reset while the supply rises faster than leakage can act: CR couples `rst` to the supply, CS couples the bias start-up's node `sb` to the supply, and CP holds `por_n` to vss.

The delay is armed again after every interruption that takes the supply below the detector `lo`, whatever charge CSU has kept. While the supply is too low for the thick-oxide MLO2 (0.3/6), the weak PMOS MLO1 (0.15/20) pulls `lo` up to `rst`, which MLK and MRW hold high at such a supply, and MSI3 empties CSU. In DC sweeps of MLO1 and MLO2 alone, made on 2026-12-24 outside the repository, `lo` reads high below 0.41 V (fs, 125 C) to 0.89 V (sf, -20 C). A shorter MLO2 leaked past MLO1 at fs and 125 C, and a longer one let go at 1.0 V at sf and -20 C. MLO1 is fed from `rst`, so it draws no current once reset is released. When `rst` falls, the channel charge of MLO1 lifts `lo` for some nanoseconds, so MSI3 is weak (0.15/1) and that pulse cannot empty CSU. Note that a dip that stays above `lo`'s threshold does not arm the delay again, and the comparison then holds reset alone.

## Window budget

`make size` prints the budget in two columns. The corner column takes the HBT and resistor corners from the tables over -20 C to 125 C. The MOS corners and the Q2 leakage do not enter this model. Its highest rising trip is 1.1606 V (HBT wcs, resistor bcs, 125 C) and its lowest falling trip 1.1090 V (HBT bcs, resistor wcs, 125 C), 39.4 mV and 42.0 mV inside the window. The mismatch column is worked at 125 C, where the PTAT term's mismatch is largest.

| Term at 125 C | One sigma on the supply |
|---|---|
| HBT area, Q1 against Q2 | 6.62 mV |
| HBT area, Q3 | 1.89 mV |
| core mirror MP1 against MP2 | 0.61 mV |
| comparison mirrors MPA and MNB | 4.59 mV |
| root sum | 8.29 mV |

The engine takes the plan's margin of 54 mV, less 9 mV of fixed terms (temperature residue, Q3's collector, fast ramp) and three sigma, and keeps the 8:64 array when 10 mV or more is left. 8:64 leaves 20.1 mV (5,756 um2 of array with a dummy ring) and 16:128 would leave 24.6 mV (10,703 um2), so 8:64 is used. The core mirror's ratio of 4 lowers the PTAT gain from 7.6 (for delta VBE = VT ln 8) to 4.667 (VT ln 32), which cuts the HBT term by the same factor. A 32:32 array with a mirror ratio of 8 would give 4.4 mV from the HBTs on the same area, but it leaves the fault `hbt_ratio_one` no unit ratio to break and adds the mirror's own offset, so it is printed and not used. After three sigma the engine's budget leaves 14.5 mV on the rising side and 17.2 mV on the falling side, below the goal of 25 mV.

The mirror terms take gm/ID from the MOS tables at each device's current at 125 C (13.5 /V for a PMOS unit of the core mirror, 10.1 /V for a unit of the thick-oxide sink MNB), and the threshold mismatch from the kit's mismatch libraries (2.2 mV um for the thin-oxide PMOS and 7.0 mV um for the thick-oxide NMOS) over each device's whole gate area. The comparison term counts MPA against MP2, and MNB against MNB0 with MPN, which feeds MNB0. The root sum of 8.3 mV compares with a sample sigma of 9.1 mV at 125 C in the sign-off run below, which also holds what the budget leaves out (the rppd strings and the decision stage).

## Measured figures

The sign-off run of 2026-12-24 at 22:47 UTC (`signoff run signoff/brownout.toml`, 8 cores, 11 minutes) ran the 42 corner points and the 40 samples at tt on the schematic, 282 ramp runs in all, and the 42 runs of `ramp_return`. No run stopped, every row is met, and the fault `hbt_ratio_one` is caught. Its worst points are:

| Runs | Lowest release | Margin | Highest assert | Margin |
|---|---|---|---|---|
| 7 corners, 3 temperatures, 2 ramps (42) | 1.0956 V (fs_bcs, 27 C, 50 us) | 28.6 mV | 1.1743 V (sf_wcs, 125 C, 50 us) | 25.7 mV |
| 40 samples at tt (240) | 1.0880 V (27 C, 50 us, sample 20) | 21.0 mV | 1.1736 V (125 C, 50 us, sample 33) | 26.4 mV |
| return after 5 us and 10 us off, 7 corners, 3 temperatures (42) | 1.1140 V (fs_bcs, 27 C, 5 us off) | 47.0 mV | | |

At the worst corner both sides keep the goal of 25 mV. In the worst samples the released side keeps it (26.4 mV) and the asserted side does not (21.0 mV). Over the 240 sample runs the trips spread from 1.1164 V to 1.1736 V rising and from 1.0880 V to 1.1347 V falling. The sample sigma of the 2 ms rising trip is 6.7 mV at -20 C, 7.3 mV at 27 C and 8.6 mV at 125 C, against the engine's 8.3 mV at 125 C. `doc/brownout_figures.md` gives the trips at tt, with the hysteresis, the core current and Q3's collector-base voltage at the release point.

The worst samples are both on the 50 us ramp, whose trips at tt lie 12 mV to 17 mV above the 2 ms trips on the rising edge and 2 mV to 5 mV below them on the falling edge, because `y` and `z` are charged by currents of a few nanoamperes. Three attempts to bring the samples to 25 mV were run on 2026-12-24 outside the repository, on the earlier sizing with the small decision stage (20.3 mV and 23.8 mV in the worst sample), and none is kept:

| Attempt | Change | Result |
|---|---|---|
| 1 | decision loads MPL and MPL2 four times larger (3.2/12.8 and 3.2/25.6), targets 15 mV higher | the 50 us trips at tt came within 4 mV of the 2 ms trips, and the worst sample kept 26.2 mV and 36.4 mV, but 4 runs at 125 C on the 2 ms ramp released `por_n` at 0.416 V to 0.443 V at start-up and one run stopped |
| 2 | as 1, with MND2 of 4 units so that `w` turns with `z`, re-centred | in single runs the start-up release at ss_bcs and 125 C came back at 0.417 V once the tap had moved |
| 3 | as 2, with the lockout MLK at 0.3/4 | 48 of 240 sample runs and 2 corner runs never released, and 3 runs stopped |

The larger load lets `w` stay high at about 0.45 V and 125 C, where the thick-oxide MND2 barely conducts and every other flag reads release for a moment, and a weaker lockout no longer pulls the release node down in every sample.

At release the core carries 0.210 uA to 0.357 uA over all 282 runs, its full PTAT current at each temperature (0.215 uA at -20 C, 0.257 uA at 27 C and 0.348 uA at 125 C at tt). Q3's collector sits 0.017 V to 0.119 V below its base at the release point over the corners, and 0.022 V to 0.111 V in the samples. The largest forward bias is at 125 C, because the level shift grows with temperature.

The supply current at 1.2 V (`bor_op`) is 3.38 uA to 6.73 uA over the corners and temperatures, and 4.23 uA at tt and 27 C. The devices that arm the delay again and hold `x` (MSI3, MLO1, MLO2, MSD1 to MSD4 and MXP) add 76 nA of it at ff and 125 C and 17 nA at tt and 125 C, against the netlist without them in `bor_op` runs of 2026-12-24 outside the repository. The stretch row of 5 uA is missed at 6 of 21 points, all at 125 C, and the goal of 3 uA is missed everywhere. The tap takes 0.34 uA, and most of the rest is the core (5 I_P, because Q1 carries 4 times Q2's current), MPA's 3 I_P, the other copies of the core current and the bias.

The planted fault `hbt_ratio_one` (`tests/faults/hbt_ratio_one.patch`) gives Q2 the 8 units of Q1. delta VBE falls to VT ln 4, so the core carries about 40% of its current, the detector never lets `por_n` rise, and 40 of the 42 runs of `asserted_below` give no release figure. The other two (ss_bcs and ss_wcs at 125 C on the 50 us ramp) release at 0.96 V and 0.97 V. The row fails, so the sign-off catches the fault.

### Hand check and predictions

From the tables at tt and 27 C, delta VBE is 91.7 mV across R1 (356.9 kohm, 0.257 uA), and VBE3 is 0.6111 V at 0.1285 uA a unit (2 I_P over 4 units). The sum VBE3 + G delta VBE is 0.6111 + 4.667 x 0.0917 = 1.0391 V. With k = 88/97 this gives a rising trip of 1.1454 V, and with k = 88/95 a falling trip of 1.1218 V. The 2 ms run at tt and 27 C gives 1.1317 V and 1.1054 V, 13.7 mV and 16.4 mV below, which is the comparison's offset named in the engine's targets. The hysteresis is 23.6 mV in the model and 26.3 mV in the run. A swapped edge would put the falling trip 24 mV above the rising one, and a factor of 2 in the PTAT term would move the trip by 0.47 V. `make predict` prints the same comparison (1.2% and 1.5%) with the supply current at tt (within 14.0% at the three temperatures, with the bias current that the engine works from the MOS table, 0.154 uA at 27 C).

`bor_cmp` holds the supply with a servo where `y` sits at 0.5 V. At tt that is 1.1262 V, 5.5 mV below the rising trip of the 2 ms run at 27 C, because `y` is a little lower when `z` turns, so the bench sits near but not at the rising trip that the rows `cmp_gain`, `cmp_ugf` and `cmp_noise` name. A servo on `z` would reach the trip only until the release switches the tap. Tried on 2026-12-24 outside the repository, its operating point did not converge, and it is not built. At tt the bench gives 15.1 dB from the tap to `y` and 477 uVrms of noise from 1 Hz to 10 MHz referred to the supply. Because `y` is clamped by MCL, the small-signal gain is that of the clamp, not of the decision, and no unity-gain frequency is found. The engine reads MCL's gm at 0.5 V from the thick-oxide table and predicts Q3's transconductance through Rs over the conductance of `y`, 14.85 dB against the 15.06 dB of the run. For the noise it adds the drain noise currents at `y` from the tables (MPA, the core's reference MP2 copied twice over, MPN, MNB0 and MNB, MCL) and the thermal noise of Rs and the tap through Q3, refers them to the supply and integrates them from 1 Hz to 10 MHz through the pole of `y` (155 kHz, from the gate and drain capacitances there), while the bench's supply reaches `y` through the stage's couplings without that pole. It predicts 474 uVrms against the 477 uVrms of the run. Most of it is the white noise of the PMOS mirrors between 1 kHz and the pole, about 1 uV/rtHz at the supply, and the flicker noise below 1 kHz adds about 100 uVrms. Because the supply reaches `y` through those couplings, the bench's gain stays above 1 up to 1 GHz, so the unity-gain frequency (830 kHz predicted) is not measured and the prediction item stays open for it. At ss_wcs and ss_bcs the servo does not reach its point (the clamp holds `y` away from 0.5 V), and the bench's figures there (-56.6 dB and -67.8 dB) are not figures of the trip.

## Simulation

The `ramp` bench raises the supply from 0 V to 1.3 V in `trise`, holds it for `trise`/20 and lowers it again over `trise`, from all nodes at 0 V with no current. The run ends with the supply at 0.065 V. `benches/ramp_trips.py` judges every time point from 0.1 V up, and a run in which `por_n` never rises gives no release figure and fails the row. The bench runs Gear integration with a relative tolerance of 1e-4, a truncation error factor (`trtol`) of 1 and a step of at most 0.5 us (50 ns on the 50 us ramp). With the default tolerances, with KLU, or with longer steps, a Newton step at a trip returns NaN from the device models and some runs stop with a time step too small. On an earlier sizing, 4 of 282 runs of a sign-off stopped at 1 us, and 4 of 40 at 2 us. On the sizing before the 40 um2 decision stage, at 1 us, 3 of the first 166 runs of a spec run stopped (samples at -20 C on the 2 ms ramp, in Q1's model near the rising trip). With the 40 um2 decision stage and the default `trtol` of 7, 1 of the 282 runs of a sign-off (sample 29 at 27 C on the 2 ms ramp, at the falling trip) and 2 of 240 samples of an earlier centring stopped. With `trtol` = 1 none of 282 stopped in two full runs, the trips moved by less than 0.1 mV, and two 2 ms runs timed side by side took the same time within 5%. Logic gates of 0.13 um stopped 8 of 40 samples at 125 C where a gate switched, and the logic is therefore 0.5 um long. A 2 ms run takes about 16 s and a 50 us run about 5 s on one idle core. A hold of `trise`/5 and a run to 0 V, as first built, took 9% longer and gave the same figures within 0.1 mV.

The `ramp_return` bench powers the monitor up on the 50 us ramp from all nodes at 0 V and holds the supply at 1.3 V until 70 us. It then lowers the supply to 0 V in 1 us, keeps it there for `toff` (5 us and 10 us) and brings it back to 1.3 V in 20 us. `por_n` drives the input of a kit `sg13g2_buf_1` and 10 fF. `benches/ramp_return_trips.py` judges the return alone, from the last point below 0.1 V on, and gives the lowest supply at which `por_n` is above half the supply (row `asserted_below_return`, at least 1.067 V). The bench runs the solver settings of `ramp` with a step of at most 40 ns, which is 2.6 mV of the return, and a run takes 9 s to 15 s on one core. A hold until 350 us gave the same release within 0.1 mV, and a step of 20 ns within 0.4 mV, at tt and fs_bcs at 27 C, ss_wcs at -20 C and sf_wcs at 125 C. `bor_op` runs with `trtol` = 1 as well, because with the default of 7 its run at ff_wcs and -20 C stopped with a time step too small at 0.72 V of its ramp.

Runs of 2026-12-24 outside the repository, with the same netlist, the solver settings of `ramp` and a step of 20 ns at the 7 corners and 3 temperatures, went beyond the bench. With off times of 1 ns, 1 us, 2 us and 100 us and a 20 us return, and with 5 us off and returns over 5 us and 50 us, reset was released at 1.116 V at the lowest (126 runs). Dips to 0.3 V, 0.5 V, 0.7 V and 0.9 V for 5 us with a 20 us return released at 1.131 V at the lowest (84 runs), and fresh ramps of 2 us, 5 us and 20 us at 1.173 V (63 runs). The 20 us return is faster than the specification's fast ramp, and the delay and the settling of `x` from above make reset let go late on it: at 1.191 V at the latest after 5 us off and at 1.246 V after 100 us off (ss_wcs, 125 C), where the netlist without them let go at 1.224 V at the latest after 100 us off (42 runs each).

## Deviations

Every mirror device has 40 um2 of gate or more, which `tests/test_brownout.py` checks against the engine's list. The decision ratio of MND and MND2 to MCL is drawn in W/L with unequal L, for the speed of `y` (see Preamplifier and decision). Q3's collector sits 0.123 V below the supply at the cold corners, short of the plan's 0.15 V, for the reason given in the same section.
