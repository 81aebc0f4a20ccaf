# Brown-out monitor

`brownout` holds `por_n` low while the 1.2 V rail is too low for the front end and releases it once the rail is up. It must assert reset at every supply below 1.067 V and release it at every supply of 1.2 V or more. The engine sizes it into `designs/brownout.json` (`make size`), and `build/netlist/brownout.spice` is written from that file and the instance tables in `biaswright/cells.py`. The monitor is not signed off yet, and the layout comes later. What is open stands in `signoff/pending`.

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | the monitored rail |
| `por_n` | output | low while reset is asserted |

## Design

A PTAT core compares with a supply-sensing branch. Q1 (16 npn13G2 units, diode-connected) and Q2 (128 units, with R1 in its emitter) are forced to equal currents by the PMOS mirror MP1 and MP2, so the core carries I_P = delta VBE / R1, about 0.257 uA at 27 C. Q3 (4 units) has its base on a resistive tap k of the supply and Rs in its emitter. The mirror MPA brings 3 I_P to Q3's collector, and MNB takes I_P back out of the preamplifier's output, so the comparison is between Q3's current and 2 I_P. The trip is

    VDD_trip = (VBE3 + G delta VBE) / k,   G = (m - b) Rs / R1

with m = 3 and b = 1. The engine chooses G for the least spread of the sum over -20 C to 125 C from the npn13G2 and rppd tables (7.600), and k from the plan's targets of 1.146 V rising and 1.121 V falling. R1 and Rs are strings of one segment length (15 and 57 segments of 14.27 kohm), so their ratio holds over the resistor corners. The tap is 2 + 8 + 88 segments of 12.24 kohm. Once reset is released, the PMOS switch MH shorts the top 2 segments, so the hysteresis is a fixed fraction of the trip (about 25 mV).

Q3's collector is held below the supply by the common-gate PMOS MCG, whose gate comes from the level shift MG. MCG is the preamplifier. Its output `y` drives the decision stage MND, loaded by the bias. Every unit of npn13G2 is a separate instance, because the kit draws the area mismatch of each instance on its own. Self-heating is turned off in each instance (`selft=0`), because at these currents it moves VBE by about 30 uV and it makes the transient stop with a time step too small.

A wide-swing beta multiplier (MB1 to MBP5, Rβ in rppd) biases the decision stage and sets the detector's threshold. Its start-up pulls `vbp` down through MS3 while the sense device MS1 sees no current. The plan's cascoded branches need VGS plus two saturation voltages, about 0.75 V at ss and -20 C, so the wide-swing form fits at 1.067 V and was kept. Rβ is rppd rather than rhigh, because with rhigh the bias current rose 2.8 times from -20 C to 125 C against 1.6 times for the core current, and the detector lost its threshold at 125 C.

## Start-up and release

The core has a zero-current state, so it has a start-up of its own. MSU3 mirrors the core's current into node `su` against the weak pull-up MSU2. With no core current `su` is high and MSU1 and MSU4 pull the mirror's gate `pg` down until the core runs.

`por_n` rises only when three flags agree. `z` is the comparator's decision. `okc` is high only when the npn QK (a quarter of Q1's units, base on Q1) carries more than the bias's quarter-size mirror MNK, which is about 65% of the nominal core current. `bok` is high when the bias's start-up has let go. The flag `okc` comes from an npn, which cannot conduct at low supply, so it holds reset at any supply below about 0.6 V, where the CMOS flags are not reliable. With no core current or no bias current `rst` stays high and `por_n` stays low.

## Window budget

`make size` prints the budget in two columns. The corner column takes the HBT and resistor corners from the tables (the MOS corners do not enter this model). Its highest rising trip is 1.1632 V (hbt wcs, res bcs, 125 C) and its lowest falling trip 1.1127 V (hbt bcs, res wcs, 125 C), which leaves 36.8 mV and 45.7 mV. The mismatch column is worked at 125 C, where the PTAT term's mismatch is largest.

| Term at 125 C | One sigma on the supply |
|---|---|
| HBT area, Q1 against Q2 | 7.70 mV |
| HBT area, Q3 | 1.91 mV |
| core mirror MP1 against MP2 | 2.82 mV |
| comparison mirrors MPA and MNB | 8.88 mV |
| root sum | 12.23 mV |

The 8:64 array would give 14.6 mV, so the engine takes 16:128 (about 10,700 um2 of array with a dummy ring). A ratio of 8 from the mirror with 32:32 units would need about 5,760 um2 with 7.3 mV from the HBTs, but it leaves `hbt_ratio_one` no unit ratio to break and adds the mirror's own offset, so it is printed and not used. After three sigma the budget leaves 0.1 mV on the rising side and 9.0 mV on the falling side, below the goal of 25 mV. The mirror terms assume gm/ID = 20 /V and the kit's threshold mismatch. They are estimates, not taken from the tables.

## Measured figures

These come from `signoff sim signoff/brownout.toml ramp --schematic --corner tt --samples 0` on the sizing now in `designs/brownout.json`, run while this guide was written.

| Temperature | Ramp | Rising trip | Falling trip | Hysteresis | Core current at release | Q3 collector less base |
|---|---|---|---|---|---|---|
| -20 C | 2 ms | stopped, time step too small | | | | |
| -20 C | 50 us | 1.1834 V | 1.0751 V | 108 mV | 0.223 uA | -0.187 V |
| 27 C | 2 ms | 1.1465 V | 1.1193 V | 27 mV | 0.257 uA | -0.232 V |
| 27 C | 50 us | 1.1833 V | 1.0777 V | 106 mV | 0.265 uA | -0.238 V |
| 125 C | 2 ms | 1.1959 V | 1.1713 V | 25 mV | 0.353 uA | -0.349 V |
| 125 C | 50 us | 1.2375 V | 1.1297 V | 108 mV | 0.360 uA | -0.354 V |

The engine predicts 1.1477 V rising and 1.1216 V falling at tt and 27 C. The 2 ms ramp gives 1.1465 V and 1.1193 V, 1.2 mV and 2.3 mV lower. As a hand check from the trip equation, the tables give VBE3 = 0.611 V at 0.1285 uA a unit and delta VBE = 55.0 mV at 27 C, so G delta VBE = 0.418 V and the sum is 1.029 V. With k = 88/98 this gives 1.146 V rising and, with k = 88/96, 1.123 V falling, within 0.3 mV and 3.6 mV of the 2 ms run. A swapped edge would put the two 27 mV apart the other way, and a factor of 2 in the PTAT term would move the trip by about 0.46 V.

These runs leave the monitor unmet on the schematic. The 50 us ramps are 37 mV to 42 mV late on both edges, so the preamplifier's delay is far above the plan's 5 mV. At 125 C the fast rising trip is 1.2375 V, past 1.2 V, and the slow trip rises 49 mV from 27 C to 125 C, where the tables predict 2 mV. Q3's collector sits 0.19 V to 0.35 V below its base, so the level shift does not achieve the fix of review M3. The 2 ms run at -20 C stops in the start-up. The corners other than tt and the 40 samples are run by `signoff run signoff/brownout.toml` in CI and are not met. The supply current at 1.2 V is about 3.4 uA at -20 C to 4.9 uA at 125 C in exploratory runs of an earlier sizing, above the goal of 3 uA and below the stretch row of 5 uA.

## Sign-off run

`signoff run signoff/brownout.toml` in the `.ci/run` of commit ddfe566 on a clean clone (8 cores) ran every corner, temperature and ramp, and the 40 samples at tt, on the schematic. Per run the post script printed these figures, and their summary is below.

| Runs | Lowest release | Highest assert | Runs that stopped | Runs outside the window |
|---|---|---|---|---|
| 7 corners, 3 temperatures, 2 ramps (42) | 0.185 V (ss_wcs, 125 C, 2 ms) | 1.300 V (ff_wcs, 125 C, 50 us) | 5 | 2 below 1.067 V, 12 above 1.2 V |
| 40 samples at tt (240) | 0.100 V (125 C, 2 ms, sample 31) | 1.2635 V (125 C, 50 us, sample 29) | 33 | 13 below 1.067 V, 63 above 1.2 V |

Where the runs complete and start cleanly, the 2 ms ramps keep the window at 27 C at every corner (rising 1.1335 V to 1.1569 V, falling 1.1115 V to 1.1297 V). The trip then rises by about 50 mV to 125 C, and the 50 us ramps add 37 mV to 47 mV of delay, which together push the rising trip past 1.2 V. The window margins at the worst corner and in the worst sample are therefore negative on the rising side (1.2 V less 1.300 V, and 1.2 V less 1.2635 V). On the falling side the release glitches at 0.1 V to 0.3 V in a few slow runs are the worst cases. The runs that stop all stop in the 2 ms ramp's start-up at -20 C or 27 C with a time step too small.

The supply current at 1.2 V (`bor_op`) is 2.98 uA to 5.87 uA over the corners and temperatures, and 11.72 uA at fs_bcs and 125 C, where the stretch limit of 5 uA is missed at 4 of 21 points. `bor_cmp` (`signoff sim signoff/brownout.toml bor_cmp --schematic --corner tt`) gives 23.3 dB from the tap to the preamplifier's output and 1,259 uVrms of noise from 1 Hz to 10 MHz referred to the supply. Its gain stays above 1 up to 1 GHz, so no unity-gain frequency is found. A gain this low means that the bench's operating point, or the stage, is not what the engine models, and that is still open.
