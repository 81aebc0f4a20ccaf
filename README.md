# bias-wright

bias-wright sizes and lays out the 1.2 V acquisition front end of a sensor chip on IHP SG13G2. It writes the netlists and the layouts of each block from one sizing file, so the schematic and the layout always describe the same devices, and it hands both to `signoff`, which runs the kit's DRC and LVS, extracts the parasitics and holds the benches to the specification tables.

The first block is the DDA-based continuous-time R-C integrator of the delta-sigma front end (Delta-Sigma Modulator based Compact Sensor Signal Acquisition Front-end System, Section III.A and Section IV.A), which also serves as the instrumentation amplifier. The whole integrator (the DDA, its choppers, the switched-capacitor CMFB, the feedback resistors and the integrating capacitors) is built and laid out, and `doc/integrator.md` describes it. The brown-out and power-on-reset monitor is built, sized by the engine and meets its four window rows on the schematic, while its layout is still to come (`doc/brownout.md`).

## Commands

Run the main job (every netlist and layout from source):

    make

Run the tests and the sign-off:

    make check

Both set up a Python 3.11 virtual environment in `.venv` on first use, with every package pinned in `requirements.txt` to the version CI installs. `make check` runs the unit tests and then `signoff run` on both blocks' configurations at once, so that the monitor's ramps use the cores that the integrator's single chopped run leaves idle. It prints each sign-off's output when both have ended (each is also kept in `build/logs/`) and fails when a sign-off fails.

## Required tools

| Tool | Used for |
|---|---|
| `signoff` | the sign-off: DRC, LVS, extraction, benches over corners, planted faults |
| ngspice 45 with the kit's OSDI models | every simulation |
| KLayout and its Python module | layouts from the kit's PCells, DRC |
| Magic and Netgen | extraction and LVS inside `signoff` |
| the IHP SG13G2 kit under `PDK_ROOT` | devices, models, rule decks |
| Python 3.11 | the `biaswright` package (numpy, scipy, sympy, jinja2, spicelib, klayout, matplotlib, pytest) |

`signoff` is required. A block is signed off only when the last line of `signoff run` reads `SIGNOFF PASS`. A run that ends `SIGNOFF OPEN` has failed items that are all listed in `signoff/pending`, and is not signed off.

Note that `$PDK` may name another kit in your shell. The Makefile sets `PDK=ihp-sg13g2` for every run. When `PDK_ROOT` is unset, the Makefile and the package use `/opt/pdk`, and a step that does not find `ihp-sg13g2` there stops with one line that names the folder.

## How the pieces fit

| Step | Reads | Writes | Command |
|---|---|---|---|
| Device tables | the kit's MOS models at mos_tt, mos_ss and mos_ff, -20 C to 125 C, and npn13G2 and rppd at their corners | `build/tables/*.npz` | `make tables` |
| Sizing | the tables, `signoff/integrator.limits.toml`, `biaswright/equations.py` | `designs/integrator.json`, `designs/brownout.json`, `build/predict/*.json` | `make size` |
| Area front | the same, over fs of 0.5 MHz to 4 MHz | `doc/area.md`, `doc/area_front.png`, `designs/integrator.json` | `make area` |
| Netlists and benches | `designs/*.json`, `templates/`, `benches/` | `build/netlist/`, `build/bench/` | `make netlists` |
| Layouts | `designs/integrator.json`, the kit's PCells | `build/gds/` | `make layouts` |
| Own extraction | `build/gds/`, `build/netlist/`, the kit's LVS deck and layer stack | `build/pex/CELL.spice` | `make pex` |
| Rule script | `build/gds/CELL.gds`, `build/gds/CELL.nets.json` | `build/reports/rules_CELL.txt` | `make rules` |
| Area check | `designs/integrator.json`, `build/gds/integrator.gds`, `signoff/pending` | | `make area-check` |
| Tests | the package | | `make test` |
| Sign-off | all of the above | `build/signoff/NAME/` | `make signoff` |
| Predictions | `build/predict/NAME.json`, `build/signoff/NAME/spec/values.csv`, `signoff/pending` | | `make predict` |
| Loop model | `designs/integrator.json`, `build/signoff/integrator/spec/values.csv` | `doc/loop.md`, `doc/loop_spectrum.png` | `make loop` |
| Tables of sizes | `designs/integrator.json`, `designs/brownout.json` | `doc/integrator_sizes.md`, `doc/brownout_sizes.md` | `make guide` |
| Monitor figures | `build/signoff/brownout/spec/values.csv` | `doc/brownout_figures.md` | `make monitor-figures RUN="..."` |
| Monitor margins | `build/signoff/brownout/spec/values.csv` | | `make margins` |
| Clocked gain check | the netlists, `dda_ac` on the schematic at tt | `doc/gain_check.md` | `make gain-check` |

`make` runs every step up to the layouts, and `make check` adds the tests, the rule script, the area check, the own extraction, the sign-off, the predictions, the loop model and the monitor's window margins at its worst corner and worst sample. The sizing engine writes `designs/integrator.json`, which is committed, and names itself in the file. CI sizes again from fresh tables and fails when the result differs from the committed file, so you commit the file that `make size` writes. Every step that reads a sizing file holds each transistor, cap_cmim and rppd to the kit's least width and length, as the kit's PCells read them from `sg13g2_tech.json`, and stops before it writes anything with one line that names the file, the field and the limit. `make tables` reads every table again and builds them all when one is missing, cannot be read, or records another device, corner or temperature than its file name. `doc/dda_sizing.md` describes the tables, the sizing rules and what the engine prints.

The specification tables in `signoff/*.limits.toml` are locked copies and are never edited. `signoff/integrator.toml` names the cells, benches and planted faults, and adds rows of its own without a limit (`loop_*`), so that the figures of the testbenches `integ_ac` and `integ_swing` reach `spec/values.csv` for the loop model. `signoff` prints them as measured and they gate nothing. `signoff/pending` lists every row and item that is not built or not met yet, with its reason, and CI prints it.

`make area-check` and `make predict` fail when the model or a prediction is more than 25% from the drawing or the sign-off run, and when a predicted figure is not measured. A `values.csv` without a measured line, or one that measures none of the predicted rows, is refused. Each check reads `signoff/pending` for its item, `bias-wright:engine:area_integrator` for the area check and `bias-wright:engine:predict_BLOCK` for the predictions of a block. The key may name the check alone (`bias-wright:engine`) or hold `*` in its parts. If a row stands for the item, the failure is printed with the row's line and reason and the check passes. The row stands for every figure of the block, so the printed figures show which of them are open. An item that is met while a row names it exactly fails as well, because the row must then be removed. A missing or garbled pending file fails the check.

## Layouts

`biaswright/layout/` holds one generator per cell (`dda.py`, `chopper.py`, `cmfb.py` and `integrator.py`), all reading the same sizing file and the same instance tables in `biaswright/cells.py` as the netlist templates. Each transistor is a row of equal unit cells built on the kit's `sg13_lv_nmos` and `sg13_lv_pmos` PCells, each MOS group sits in a guard ring of its type, and the capacitors and resistors come from the kit's `cmim` and `rppd` PCells (`passives.py`). In the DDA the signal pair and the feedback pair are each placed in two rows in common centroid (ABBA over BAAB) with a dummy at each row end, and the mirrors are interdigitated. The integrator places the other three cells whole, with a common-centroid array of the two integrating capacitors and the two resistor strings interleaved in rows, and keeps the arrangement of least area that routes. Every passive array sits in a ptap ring. Ports are Metal3 stubs labelled on `Metal3.pin` and `Metal3.text` in each top cell.

Each generator also writes `build/gds/CELL.nets.json`, which places the clock nets, vss and vdd and lists each guard-ring group with its devices. The rule script (`make rules`, or `python -m biaswright.layout.rules CELL`) checks that every MOS group and passive array sits in a closed ring of its type (ptap for NMOS and passives, ntap for PMOS, gaps of up to 0.27 um) and that every clock wire on Metal1 to Metal4 has supply metal on both sides, close enough that no other wire fits between (0.52 um on Metal1, 0.62 um above), or supply metal above and below. It writes `build/reports/rules_CELL.txt`, exits 1 on a violation and 2 on input it cannot read or that was made from another design.

`make pex` writes the project's own RC extraction of each cell to `build/pex/CELL.spice`, from the kit's KLayout LVS deck and the kit's layer stack, and the integrator is signed off on it. `doc/extraction.md` describes it and compares it with Magic's extraction.

`biaswright/layout/router.py` joins the terminals on a 0.5 um grid on Metal1 to Metal4. Wires are drawn at the minimum width and vias with a pad on both metals, so wires of different nets on neighbouring grid nodes always keep the spacing rule; a node is taken away from a net that would come too near other metal. A clock net is routed only where the tracks on both sides are free, and those tracks become VSS shield wires. A net that cannot route moves to the front and all nets route again, at most once per net; if that fails, `make layouts` writes nothing and removes the layouts of every cell.

## State of the blocks

The integrator is sized by the engine at the point of least area that the area model finds at fs = 1 MHz, R = 500 kohm and C = 4 pF (`doc/area.md`). The `make signoff` run of 2026-12-22 on that sizing ends `SIGNOFF PASS`, so the integrator is signed off; the stretch rows are printed and gate nothing. The brown-out monitor has its own configuration, `signoff/brownout.toml`. Its rows stay open in `signoff/pending` until the monitor is laid out, and their `ROW/schematic` items hold the schematic to them meanwhile. The four cells (`dda`, `chopper`, `cmfb` and `integrator`) are clean in DRC, LVS and the rule script, and after extraction (the integrator by the own extractor, the other cells by Magic) every binding row of the integrator is met at all 54 points: `dda_gain` 61.89 dB and `dda_ugf` 1.423 MHz at worst in `dda_ac`, `white_noise` 61.00 nV/rtHz and `supply_current` 22.97 uA at worst. `dda_ac` runs the DDA cell extracted alone, with the integrator's load as schematic devices and the CMFB as 1/(fs Cs) of the drawn Cs. The integrator's wiring and the parasitics of the CMFB's switched node are not in its figures, and both lower them (`doc/integrator.md`). The integrator measures 124.3 um by 162.2 um, 20,162 um2 against the limits of 160,000 um2 and 80,000 um2 (stretch), and the area model priced it at 24,555 um2 (+21.8%). The three planted faults are caught:

| Fault | Patch | Fails |
|---|---|---|
| the feedback tail mirror halved | `tests/faults/tail_mirror_halved.patch` | `spec:dda_ugf` |
| the DDA ports `on` and `cmfb` shorted on Metal3 | `tests/faults/layout_short.patch` | `lvs` |
| contacts 0.14 um apart in gate bars and guard rings | `tests/faults/cut_spacing.patch` | `drc` (Cnt.b) |

The stretch row `inband_noise` is measured by the `chopped` testbench, a 5 ms transient with trnoise sources, analysed without a window, that took 24 minutes in a `signoff sim` run of 2026-12-23 (the earlier 10 ms record took 23 to 44 minutes), which makes it the longest step of CI; five runs on the own extraction at the same design gave from 0.63 uV to 1.39 uV against 3.3 uV, because trnoise cannot be seeded and one record scatters widely (`doc/integrator.md`). The stretch row `dda_gain_feedback` is missed: 46.4 dB at worst against 60 dB. `signoff` prints stretch rows as notes and refuses a pending row under which nothing fails, so this miss is named here and in `doc/dda_sizing.md` rather than in `signoff/pending`. Two of the plan's sizing rules are not met by the engine's sizing, the flicker corner of 2.5 kHz (26.3 kHz) and Af of 54 dB (45.7 dB in the tables). Both stay on the open list.

The loop model (`make loop`, `doc/loop.md`) runs the reference paper's second-order 1-bit modulator at fs = 1 MHz and OSR 500, first with an ideal first integrator and then with the built one, whose transfer, noise and output swing it reads from the sign-off run's `spec/values.csv`. On the `make signoff` run of 2026-12-23 at commit 369ae42, the ideal loop gives the same bit stream at N = 1, 2, 4 and 8 (a spread of 0.00 dB against the limit of 1 dB), a noise floor of 123.2 dB against the textbook estimate of 123.8 dB, and a peak SQNR of 115.7 dB at -5 dBFS. The built integrator's transfer lowers the floor by 2.8 dB at tt and 2.7 dB at the least feedback gain, mostly because its unity-gain frequency is 0.85 of the intended one at tt (its resistance is R + 1/gmf, not R) and because gmf R is only 5 to 7. The output swing of ±0.265 V at the slow corner does not bind, and the overload level, which assumes a linear integrator, stays at -0.5 dBFS. With the chopped noise of that run (1.389 uV) the SNR of a full-scale sine is 78.9 dB at N = 1 and falls by 6 dB for each doubling of N. With the power mean of five chopped runs (0.95 uV) it would be 3.3 dB higher. `doc/loop.md` also gives the R, C and gmf R that would recover the floor. `make loop` fails when the ideal loop's spread over N passes 1 dB.

`make gain-check` runs the integrator with its clocks running, which takes about ten minutes and is not part of `make check`, and its report `doc/gain_check.md` lists where the clocked integrator departs from `dda_ac`. On its schematic the brown-out monitor keeps reset asserted below 1.067 V and releases it below 1.2 V at every corner, temperature and ramp and in all 40 samples, it keeps reset asserted below 1.067 V when the supply comes back after 5 us or 10 us at 0 V, and its planted fault `hbt_ratio_one` is caught. In the sign-off run of 2026-12-24 at 22:47 UTC the worst corner leaves 28.6 mV above 1.067 V and 25.7 mV below 1.2 V, the worst sample 21.0 mV and 26.4 mV, short of the block's goal of 25 mV on the first side, and the return 47.0 mV. The supply current at 1.2 V is 3.38 uA to 6.73 uA, above the stretch row of 5 uA at 6 of 21 points and above the goal of 3 uA everywhere (`doc/brownout.md`, with the figures of the run in `doc/brownout_figures.md`). The monitor is not signed off, because it has no layout yet. `signoff/pending` lists its open rows with every other open item.

## CI time

`.ci/run` prints the time of each step. The first two runs were made on clean clones of commit 96a7ac5 with an empty HOME on 2026-12-24, and the 2-core one shared the machine with a run of `.ci/run` pinned to the other six cores for its first 20 minutes. The third was made on a clean clone of commit 18cd651, which adds the monitor's `ramp_return` bench, with an empty HOME and nothing else running, on the evening of 2026-12-24.

| Step | 8 cores, 96a7ac5 (s) | 2 cores, 96a7ac5 (s) | 2 cores, 18cd651 (s) |
|---|---|---|---|
| install | 26 | 25 | 23 |
| tables and HBT tables | 14 | 45 | 50 |
| size and size brownout | 43 | 105 | 147 |
| netlists and layouts | 26 | 26 | 23 |
| test | 72 | 65 | 64 |
| rules, area-check and pex | 33 | 32 | 23 |
| sign-off of the integrator (at the same time as the monitor's) | 997 | 1,394 | 1,327 |
| sign-off of the monitor | 596 | 2,309 | 3,061 |
| predict and loop | 28 | 36 | 44 |
| total | 1,239 | 2,643 | 3,435 |

On 2 cores the monitor's sign-off is the longest step. In the run of 18cd651 the run times of its 42 runs of `ramp_return` add up to 483 s, those of its 282 ramp runs to 5,097 s and those of the 42 of its fault to 395 s, two runs at a time, while the integrator's chopped run held one core for part of that time. That run ended 2.7 minutes inside the 60, so there is no room left on 2 cores for the monitor's layout, extraction and faults unless the runs get faster. The ramp bench holds the supply for `trise`/20 and ends at `vdd`/20, which cut its runs by 9% against the first hold of `trise`/5 and a run to 0 V. The rise and fall times, the rows and the sample count are those of the specification. A step of 1 us instead of 0.5 us would have halved the 2 ms runs, but 3 of the first 166 runs stopped with a time step too small (`doc/brownout.md`).

## Folders

| Folder | Contents |
|---|---|
| `biaswright/` | the Python package: device tables, design equations, sizing reader, netlister, predictions |
| `biaswright/sizing/` | the sizing engine: the DDA model from the tables and the sizing rules |
| `biaswright/layout/` | kit devices and passives, placement, the router, one generator per cell |
| `templates/` | Jinja2 templates of the SPICE subcircuits |
| `benches/` | templates of the ngspice testbenches that `signoff` runs, the table sweep, the engine's check deck and the clocked gain check |
| `designs/` | sized parameters of each block |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tests/` | pytest tests, `tests/faults/` the planted-fault patches |
| `doc/` | the guides of both blocks and their generated tables of sizes and figures, sizing notes, the engine check, the gain check, the loop model and the design review table |

GDS files, waveforms, extracted netlists and every other output stay in `build/`, which is not committed.

## Build outputs

Every output of the netlist, layout, rule, extraction and sizing steps names the design file that made it, by its path from the project root and the sha256 of its bytes. It is recorded in a different place for each kind of file:

| Output | Record |
|---|---|
| netlists, benches, `build/pex/CELL.spice` | a comment line `* made from designs/integrator.json sha256 ...` after the title |
| `build/gds/CELL.nets.json`, `build/predict/NAME.json` | the field `made_from` |
| `build/gds/CELL.gds` | the side file `build/gds/CELL.gds.json`, which holds the GDS's own sha256 as well |
| `build/reports/rules_CELL.txt` | its second line |

The rule script, the extraction, the area check, the predictions and the clocked gain check refuse an output that was made from another design file or from other contents of the same file, and name both. Each file is written under a temporary name and renamed into place. A step that fails removes its outputs for every cell, so that no file of an earlier design remains beside the new ones. The rule script is the exception, because it keeps the report of the cell that failed. The rule script and the extraction take `--no-design` for layouts that no design made, such as the test cases.
