# Brown-out monitor

`brownout` holds `por_n` low while the 1.2 V rail is too low for the front end and releases it once the rail is up. It must assert reset at every supply below 1.067 V and release it at every supply of 1.2 V or more. The engine sizes it into `designs/brownout.json` (`make size`), and `build/netlist/brownout.spice` is written from that file and the instance tables in `biaswright/cells.py`. The monitor is not signed off yet, and the layout comes later. What is open stands in `signoff/pending`.

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | the monitored rail |
| `por_n` | output | low while reset is asserted |

## Design

A PTAT core compares with a supply-sensing branch. Q1 (16 npn13G2 units, diode-connected) and Q2 (128 units, with R1 in its emitter) are forced to equal currents by the PMOS mirror MP1 and MP2, so the core carries I_P = delta VBE / R1, about 0.257 uA at 27 C. Q3 (4 units) has its base on a resistive tap k of the supply and Rs in its emitter. The mirror MPA brings 3 I_P to Q3's collector, and MNB takes I_P back out of the preamplifier's output, so the comparison is between Q3's current and 2 I_P. The trip is

    VDD_trip = (VBE3 + G delta VBE) / k,   G = (m - b) Rs / R1

with m = 3 and b = 1. The engine chooses G for the least spread of the sum over -20 C to 125 C from the npn13G2 and rppd tables (7.600). R1 and Rs are strings of one segment length (15 and 57 segments of 14.27 kohm), so their ratio holds over the resistor corners. The tap (2 + 7 + 88 segments of 12.37 kohm) aims at the plan's targets of 1.146 V rising and 1.121 V falling, each lowered by 12 mV. The table model leaves out the collector-substrate leakage of Q2's 128 units, which feeds the core's mirror and lifts the simulated trips at 125 C by about 40 mV over 27 C (the 2 ms runs of the sign-off below); half of it is taken off at the centre. Once reset is released, the PMOS switch MH shorts the top 2 segments, so the hysteresis is a fixed fraction of the trip (about 23 mV).

Q3's collector `x` is held about 0.2 V below the supply by the common-gate PMOS MCG, whose gate comes from the level shift MG (1/8). With Q3's base about 0.1 V below the supply, its collector-base junction stays within about 0.1 V of zero (M3). MCG is the preamplifier: it passes the difference of the two currents to `y`. A deeper level shift (MG 1/20, the first sizing) left `x` 0.3 V to 0.45 V down, forward-biased Q3's collector by up to 0.35 V at 125 C and cut the preamplifier's gain, which lifted the hot trip by about 50 mV.

The decision stage is built so that `y` moves little. The excess current flows into the thick-oxide diode MCL, which the decision device MND mirrors 8 times into `z` against the small load MPL (a 1/16 share of the core's mirror). When the excess turns into a deficit, `z` rises and the follower MFN feeds `y` from the supply, so `y` stays near the threshold in both states and only tens of millivolts of it are crossed while the supply ramps. MZ1 to MZ4 bring `z` back to full logic levels. A first sizing with thin-oxide MCL and MND locked up at 125 C: the decision device's leakage at the floor of `y` was more than its load, so `z` never rose. The thick-oxide pair keeps its threshold about 0.45 V above that floor. MNB and its diode MNB0 are thick-oxide too, so that MNB's drain, at the thick-oxide threshold, and its diode sit at about the same voltage; with thin-oxide mirrors the drain difference moved MNB's current by 4% to 10% over the MOS corners.

On the 50 us ramp the supply moves at 26 mV/us, and the collector capacitance of Q2's 128 units (on `pg`, which follows the supply) adds about 3% to the core's mirror current on the way up and takes it off on the way down. The cap_cmim CX (36 um square, about 2 pF) on `x` draws the same share back out of the comparison while the supply moves, so the fast ramp trips within a few millivolts of the slow one. A thin-oxide gate capacitor of the same value was tried first; its gate leakage at 0.9 V moved the slow trip by 7 mV, so a cap_cmim is used.

Every unit of npn13G2 is a separate instance, because the kit draws the area mismatch of each instance on its own. Self-heating is turned off in each instance (`selft=0`), because at these currents it moves VBE by about 30 uV and it makes the transient stop with a time step too small.

A wide-swing beta multiplier (MB1 to MBP5, Rβ in rppd) biases the detector's threshold and the restoring stage MZ2. Its start-up pulls both `vbp` and the PMOS cascode gate `vpc` down (MS3, MS4) while the sense device MS1 sees no current. With only `vbp` pulled, the cascode gate stayed high at ss and -20 C on the 50 us ramp and the multiplier did not start until about 1.17 V. The cascoded branches need VGS plus two saturation voltages, about 0.75 V at ss and -20 C, so the wide-swing form fits at 1.067 V and was kept. Rβ is rppd rather than rhigh, because with rhigh the bias current rose 2.8 times from -20 C to 125 C against 1.6 times for the core current.

The decision pair MCL and MND is a mirror of 1 um2 and 8 um2 of gate, below the plan's 40 um2. Its mismatch moves only the small residue of current left in MCL when `z` turns, but the rule is not met for it. The level shift MG against MCG and the start-up pull MSU2 are also below 40 um2. None of these has a row of its own in `signoff/pending`, whose rows come from the locked list; the monitor's rows stay open there in any case. The other mirrors (the core's, MPA, MNB, the detector's and the bias's, and MPL and MZ2) keep 40 um2 or more.

## Start-up and release

The core has a zero-current state, so it has a start-up of its own. MSU3 (four units of the core's sink) mirrors the core's current into node `su` against the pull-up MSU2 from the bias. With too little core current `su` is high and MSU1 pulls the mirror's gate `pg` down until the core runs.

`por_n` rises only when three flags agree. `zc` is the comparator's decision. `okc` is high only when the npn QK (a quarter of Q1's units, base on Q1) carries more than the bias's quarter-size mirror MNK, which is about 65% of the nominal core current. `bok` is high when the bias's start-up has let go. With no core current or no bias current `rst` stays high and `por_n` stays low.

Below about 0.6 V the flags are set by leakage and coupling, not by the circuit's currents. Three cap_cmim hold them towards reset while the supply rises faster than leakage can act: CR couples `rst` to the supply, CS couples the bias flag's node `sb` to the supply (with the pull-up MS2 at 0.15/24), and CP holds `por_n` to vss. With only these, the 50 us ramps at ff and -20 C released `por_n` at 0.29 V to 0.37 V; with them, the releases below 0.9 V left in the sign-off run are the three at 125 C listed below.

## Window budget

`make size` prints the budget in two columns. The corner column takes the HBT and resistor corners from the tables (the MOS corners and the Q2 leakage do not enter this model). Its highest rising trip is 1.1513 V (hbt wcs, res bcs, 125 C) and its lowest falling trip 1.1011 V (hbt bcs, res wcs, 125 C), which leaves 48.7 mV and 34.1 mV. The mismatch column is worked at 125 C, where the PTAT term's mismatch is largest.

| Term at 125 C | One sigma on the supply |
|---|---|
| HBT area, Q1 against Q2 | 7.62 mV |
| HBT area, Q3 | 1.89 mV |
| core mirror MP1 against MP2 | 2.79 mV |
| comparison mirrors MPA and MNB | 8.79 mV |
| root sum | 12.11 mV |

The 8:64 array would give 14.5 mV, so the engine takes 16:128 (about 10,700 um2 of array with a dummy ring). A ratio of 8 from the mirror with 32:32 units would need about 5,760 um2 with 7.2 mV from the HBTs, but it leaves `hbt_ratio_one` no unit ratio to break and adds the mirror's own offset, so it is printed and not used. After three sigma the budget leaves 12.3 mV on the rising side and -2.3 mV on the falling side, below the goal of 25 mV. The mirror terms assume gm/ID = 20 /V and the kit's threshold mismatch for thin oxide (MNB is now thick oxide). They are estimates, not taken from the tables.

## Measured figures

These come from the sign-off run below (`signoff run signoff/brownout.toml`, on the sizing now in `designs/brownout.json`), at tt.

| Temperature | Ramp | Rising trip | Falling trip | Hysteresis | Core current at release | Q3 collector less base |
|---|---|---|---|---|---|---|
| -20 C | 2 ms | 1.1264 V | 1.1025 V | 24 mV | 0.215 uA | -0.080 V |
| -20 C | 50 us | 1.1348 V | 1.0963 V | 39 mV | 0.222 uA | -0.084 V |
| 27 C | 2 ms | stopped, time step too small | | | | |
| 27 C | 50 us | 1.1345 V | 1.0975 V | 37 mV | 0.265 uA | -0.120 V |
| 125 C | 2 ms | 1.1634 V | 1.1408 V | 23 mV | 0.354 uA | -0.192 V |
| 125 C | 50 us | 1.1695 V | 1.1393 V | 30 mV | 0.361 uA | -0.194 V |

As a hand check from the trip equation, the tables give a sum VBE3 + G delta VBE of 1.0293 V at tt and 27 C (VBE3 = 0.611 V at 0.1285 uA a unit, delta VBE = 55.0 mV, G = 7.6). With k = 88/97 this gives 1.1346 V rising and, with k = 88/95, 1.1112 V falling. The 50 us run at 27 C gives 1.1345 V and 1.0975 V, 0.1 mV and 13.7 mV lower. A swapped edge would put the two 23 mV apart the other way, and a factor of 2 in the PTAT term would move the trip by about 0.46 V. At -20 C the 2 ms rising trip is 10 mV below the table model, and at 125 C it is 27 mV above it: the Q2 leakage that the model leaves out.

At tt, at -20 C and 125 C, the 50 us ramps now trip within 9 mV of the 2 ms ramps on the rising edge and within 7 mV on the falling edge (the compensation on `x`); the first sizing was 37 mV to 47 mV late. Q3's collector sits 0.08 V to 0.21 V below its base at the release point over all corners, against 0.19 V to 0.35 V before. The forward bias is smallest at -20 C and largest at 125 C, because the level shift grows with temperature; review M3 counts as met only within that 0.21 V.

## Sign-off run

`signoff run signoff/brownout.toml` on this sizing ran every corner, temperature and ramp, and the 40 samples at tt, on the schematic (8 cores, 588 s for the spec check). Per run the post script printed these figures, and their summary is below.

| Runs | Lowest release | Highest assert | Runs that stopped | Runs outside the window |
|---|---|---|---|---|
| 7 corners, 3 temperatures, 2 ramps (42) | 0.356 V (sf_wcs, 125 C, 2 ms) | 1.2103 V (ff_wcs, 125 C, 50 us) | 7 | 3 below 1.067 V, 2 above 1.2 V |
| 40 samples at tt (240) | 1.0758 V (27 C, 50 us, sample 21) | 1.2031 V (125 C, 50 us, sample 29) | 13 | 0 below 1.067 V, 2 above 1.2 V |

The first sizing (commit ddfe566) gave 0.185 V and 1.300 V over the corners, with 5 runs stopped, and 0.100 V and 1.2635 V over the samples, with 33 runs stopped.

The window margins are therefore: at the worst corner -10.3 mV on the rising side (ff_wcs at 125 C) and, leaving out the three start-up releases, 25.7 mV on the falling side (1.0927 V, fs_bcs at -20 C on the 50 us ramp); in the worst sample -3.1 mV on the rising side and 8.8 mV on the falling side. The three runs that release below 0.9 V are all at 125 C: at start-up the comparator and both flags read "release" for a moment while `x` is still charging. The runs that stop do so where the output switches or in the start-up of the 2 ms ramp, with the npn13G2 model of Q1 named by ngspice; steps of at most 1 us (the bench's setting) made them fewer in exploratory runs outside the repository, but not gone.

The supply current at 1.2 V (`bor_op`) is 3.34 uA to 6.15 uA over the corners and temperatures (4.10 uA at tt and 27 C); the stretch limit of 5 uA is missed at 4 of 21 points, and the goal of 3 uA everywhere. `bor_cmp` gives 19.3 dB from the tap to `y` and 832 uVrms of noise from 1 Hz to 10 MHz referred to the supply at tt; with `y` now clamped by MCL, the bench's small-signal gain is that of the clamp, not of the decision, and no unity-gain frequency is found.
