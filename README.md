# bias-wright

bias-wright sizes and lays out the 1.2 V acquisition front end of a sensor chip on IHP SG13G2. It writes the netlists and the layouts of each block from one sizing file, so the schematic and the layout always describe the same devices, and it hands both to `signoff`, which runs the kit's DRC and LVS, extracts the parasitics and holds the benches to the specification tables.

The first block is the DDA-based continuous-time R-C integrator of the delta-sigma front end (Delta-Sigma Modulator based Compact Sensor Signal Acquisition Front-end System, Section III.A and Section IV.A), which also serves as the instrumentation amplifier. Its core cell, the fully differential DDA, is built and signed off now. The brown-out and power-on-reset monitor comes later.

## Commands

Run the main job (every netlist and layout from source):

    make

Run the tests and the sign-off:

    make check

Both set up a Python 3.11 virtual environment in `.venv` on first use. `make check` runs the unit tests and then `signoff run` on each block's configuration, and fails when a sign-off fails.

## Required tools

| Tool | Used for |
|---|---|
| `signoff` | the sign-off: DRC, LVS, extraction, benches over corners, planted faults |
| ngspice 45 with the kit's OSDI models | every simulation |
| KLayout and its Python module | layouts from the kit's PCells, DRC |
| Magic and Netgen | extraction and LVS inside `signoff` |
| the IHP SG13G2 kit under `PDK_ROOT` | devices, models, rule decks |
| Python 3.11 | the `biaswright` package (numpy, scipy, sympy, jinja2, spicelib, klayout, pytest) |

`signoff` is required. A block is signed off only when the last line of `signoff run` reads `SIGNOFF PASS`. A run that ends `SIGNOFF OPEN` has failed items that are all listed in `signoff/pending`, and is not signed off.

Note that `$PDK` may name another kit in your shell. The Makefile sets `PDK=ihp-sg13g2` for every run.

## How the pieces fit

| Step | Reads | Writes | Command |
|---|---|---|---|
| Sizing | hand calculation (the engine follows) | `designs/integrator.json` | |
| Netlists and benches | `designs/integrator.json`, `templates/`, `benches/` | `build/netlist/`, `build/bench/` | `make netlists` |
| Layouts | `designs/integrator.json`, the kit's PCells | `build/gds/` | `make layouts` |
| Tests | the package | | `make test` |
| Sign-off | all of the above | `build/signoff/NAME/` | `make signoff` |

The specification tables in `signoff/*.limits.toml` are locked copies and are never edited. `signoff/integrator.toml` names the cells, benches and planted faults. `signoff/pending` lists every row and item that is not built or not met yet, with its reason, and CI prints it.

## Folders

| Folder | Contents |
|---|---|
| `biaswright/` | the Python package: sizing reader, netlister, layout generators |
| `biaswright/layout/` | kit devices, placement, the router, one generator per cell |
| `templates/` | Jinja2 templates of the SPICE subcircuits |
| `benches/` | templates of the ngspice benches that `signoff` runs, and the sizing decks |
| `designs/` | sized parameters of each block |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tests/` | pytest tests, `tests/faults/` the planted-fault patches |
| `doc/` | sizing notes and the design review table |

GDS files, waveforms, extracted netlists and every other output stay in `build/`, which is not committed.
