# Own RC extraction

`biaswright.layout.extract` turns a cell's GDS into a flat SPICE subcircuit with its devices, its wiring capacitance and its wire resistance. Devices and connectivity come from the kit's KLayout LVS deck (`sg13g2.lvs`), and every parasitic value is derived from the kit's layer stack in `libs.tech/parasitics/itf/sg13g2_typ.itf`. The netlist has the schematic's name, port order and net names, so signoff accepts it as `extracted =` in place of Magic's.

## Running it

```
python -m biaswright.layout.extract integrator
python -m biaswright.layout.extract compare build/pex/integrator.spice build/extracted/integrator.spice
```

The first command reads `build/gds/CELL.gds` and every `build/netlist/*.spice` made from the same design file, and writes `build/pex/CELL.spice`. It takes more than one cell (`make pex` gives it all four), and when one of them fails, it removes the outputs of all of them. It never writes under `build/extracted/`, which belongs to `signoff extract`. The second prints the capacitance of each net from both files and appends the table to this document.

| option | default | meaning |
| --- | --- | --- |
| `--gds` | `build/gds/CELL.gds` | layout to extract |
| `--schematic` | every `build/netlist/*.spice` made from `--design` | SPICE files that define the cell and its subcells, repeated for more than one |
| `--no-schematic` | off | name nets from the layout's labels and take the labelled nets as ports in name order |
| `--out` | `build/pex/CELL.spice` | netlist to write |
| `--kit` | `ihp-sg13g2` | the only kit this extractor knows |
| `--itf` | the kit's `sg13g2_typ.itf` | layer stack |
| `--no-resistance` | off | write capacitance only |
| `--design` | `designs/integrator.json` | sizing file that the GDS and the netlists must be made from |
| `--no-design` | off | extract a layout that no design made, such as a test case |

The extractor exits non-zero, writes nothing and removes its older output when an input is missing, when the GDS or a netlist was made from another design than `--design` (`designs/integrator.json` by default), when the GDS holds a layer that the kit's layer definitions do not name, when a line of the ITF cannot be read, when the deck fails, or when the layout does not match the schematic.

## How it works

The kit's deck runs in flat, net-only mode inside a small wrapper script. After the deck has extracted its devices, the wrapper writes every net's shapes on each conductor, the devices with their parameters and terminal nets, the pins, and the MIM and Activ layers. Conductor pieces that the deck leaves out because they reach no device (a floating shield, a test plate) become nets of their own, named by a label on them if there is one.

The layout's devices are then matched against the flattened schematic with KLayout's netlist comparer. Parallel transistors and series or parallel passives are merged for the comparison only, and each port is paired by name. When the comparer guesses wrong between two symmetric nets (the input choppers of the integrator are a case), the guessed pair is tried the other way round, up to eight times. Matched nets take the schematic's flattened name, in which `XDDA/fa` becomes `xdda_fa` as in Magic's netlist. Nets that the comparer merged away, such as the inner nodes of an rppd string, keep a generated name (`n66`).

The fingers of one transistor (one model, W, L, gate and bulk, and one pair of drain and source nets) are written as one instance with `m` set to their count and the mean of their junction values, because the 10 ms chopped transient took 40 minutes with a finger per instance and 23 minutes after the change (on a loaded and an idle machine, so the two are not a clean comparison). Every device carries the kit's subcircuit names and the deck's own values: `w`, `l`, `as`, `ad`, `ps`, `pd` and `pre_layout=0` for MOS devices, `w`, `l` and `b` for rppd, and `w` and `l` for cap_cmim with the top plate first.

### Layer stack

The ITF lists the stack from the top down. Each dielectric starts where the one below it ends, and each conductor sits on the dielectric listed below it and is embedded in those above, so it adds no height of its own. The duplicated `oxTopMetal2` line is read as two layers, which together embed the 3 um TopMetal2. The resulting heights are:

| conductor | bottom (um) | thickness (um) | sheet resistance (ohm/sq) |
| --- | ---: | ---: | ---: |
| Activ | 0.40 | 0.398 | 1 |
| GatPoly | 0.80 | 0.16 | 7.0 |
| Metal1 | 1.48 | 0.42 | 0.110 |
| Metal2 | 2.40 | 0.49 | 0.088 |
| Metal3 | 3.43 | 0.49 | 0.088 |
| Metal4 | 4.46 | 0.49 | 0.088 |
| Metal5 | 5.49 | 0.49 | 0.088 |
| TopMetal1 | 6.83 | 2.0 | 0.018 |
| TopMetal2 | 11.63 | 3.0 | 0.011 |

The substrate is the plane at height 0, under the `Trench` dielectric.

### Capacitance

Three terms are computed for every net on every conductor from GatPoly up.

- Area: the plate capacitance through the dielectrics between the conductor's bottom and the top of whatever lies below, `eps0 / sum(t_i / er_i)`.
- Fringe: each edge adds `eps0 * er_eff * 1.40 * (T/H)^0.222` per unit length, which is one edge's share of the Sakurai and Tamaru fringe term for a line of thickness `T` at height `H`. `er_eff` is the thickness-weighted series permittivity of the gap.
- Lateral: two nets on the same layer facing each other at spacing `S` couple with the Sakurai and Tamaru two-line formula, `eps0 * er * (0.03 W/H + 0.83 T/H - 0.07 (T/H)^0.222) * (S/H)^-1.34`, with `W` the layer's minimum width and `er` the dielectric around the conductor. Edge pairs are taken with projection metrics out to a spacing equal to the conductor's height, and the edges used there carry no fringe.

A net's area and remaining edges look down layer by layer. Where another net's shape lies below, the area couples to it with the gap's area capacitance, and edges within one gap height of it couple with the gap's fringe value. Any shape below, also of the same net, then shields that part from the layers further down. What is left over an NWell couples to the well's net, and the rest to the substrate net, which is the net of the deck's `pwell_sub` (node `0` when that net is not a port). Edges that no lateral neighbour takes also fringe upward to plates above them, once per plate.

Some overlaps are left out because the kit's device models already contain them:

- GatPoly over Activ (the gate) has no capacitance of its own, but a wire above it couples to the gate net.
- Activ (drain, source and taps) has no capacitance of its own, because the junctions are in the models through `as`, `ad`, `ps` and `pd`. Wires above it couple to its net.
- TopMetal1 over Metal5 inside the MIM layer is the capacitor itself.

### Resistance

The wire resistance of each net is extracted with `klayout.pex` (the `RNetExtractor` of KLayout 0.30) from Metal1 to TopMetal2 and the vias between them. Sheet resistances are the ITF's `RPSQ`, and a via's resistance is its `RPV` times its `AREA` divided by the drawn cut area. Every MOS drain, gate and source becomes a port at the box of its contacts on Metal1, and the ports of the fingers of one transistor on one net are joined into one node. The network is reduced to those ports by eliminating its inner nodes, and resistors above 1 Mohm are dropped.

The first terminal of a net (in the deck's device order) keeps the net's name, and the other terminals connect to `NET__1`, `NET__2` and so on. Pins, bulk terminals, rppd and cap_cmim terminals and all of the net's capacitance sit on the named node. Pieces that only poly or diffusion joins, and ports off the wires, are tied to the named node with 1 mohm. Contacts have no resistance, because the ITF's `Cont` and `ContIntActiv` lie below Metal1 and the ports sit on top of them.

## Check against a hand calculation

The plate layout that `tests/cases/extract/make_plate.py` writes when the tests run holds one Metal4 rectangle of 20 um by 10 um, labelled `plate`, and nothing else.

Between the substrate and the bottom of Metal4 (4.46 um) the ITF stacks Trench (0.4 um, er 8.85), fox (0.4 um, 3.95), nitride (0.04 um, 6.5), dummyOx (0.64 um, 4.1), ox1 (0.92 um, 4.1), ox2 (1.03 um, 4.1) and ox3 (1.03 um, 4.1).

| quantity | value |
| --- | --- |
| sum of t/er | 0.04520 + 0.10127 + 0.00615 + 0.15610 + 0.22439 + 0.25122 + 0.25122 = 1.03554 um |
| area capacitance | 8.8542 aF/um / 1.03554 um = 8.5503 aF/um2 |
| er_eff | 4.46 / 1.03554 = 4.3069 |
| fringe per edge length | 8.8542 aF/um x 4.3069 x 1.40 x (0.49 / 4.46)^0.222 = 8.8542 x 4.3069 x 1.40 x 0.61245 = 32.698 aF/um |
| area term | 200 um2 x 8.5503 aF/um2 = 1.7101 fF |
| fringe term | 60 um x 32.698 aF/um = 1.9619 fF |
| total | 3.6719 fF |

`extract.py` writes `Cw0 0 plate 3.6719e-15` for this layout, the same value to the printed digits. `tests/test_extract.py` holds it to 1%.

## Sign-off on the own netlist

`signoff/integrator.toml` names `build/pex/integrator.spice` as the integrator's `extracted` netlist, and `make signoff` runs `make pex` first. The other three cells are simulated on Magic's extraction. The `make signoff` run of 22 December 2026 at R = 500 kohm and C = 4 pF ended `SIGNOFF PASS`.

| figure | own netlist | limit |
| --- | ---: | --- |
| integrator wiring | 1414.6 fF (86.7% of Magic's 1632.6 fF) | at least half of Magic's |
| white_noise, worst | 61.00 nV/rtHz | at most 105 |
| supply_current, worst | 22.97 uA | at most 55 |
| area | 20,162 um2 | at most 160,000 |

## Comparison with Magic

`compare` adds up, for each net, its capacitance to ground and all its coupling capacitance, with the pieces `NET__k` counted as `NET`. A net passes when the ratio of the own value to Magic's lies between 1/1.5 and 1.5. Nets under 1 fF in both files pass when they differ by at most 0.5 fF. Every port must be in both files, and a net that is named in only one file is listed as not paired and not judged. The tolerance was fixed before the first comparison, and a factor of 2 in either direction fails it. The command also fails when the two files are the same bytes, when either is missing or cannot be read, and when their ports differ.

With this tolerance the comparison fails on every cell of the current build: vdd in the chopper (1.94) and in the CMFB (1.96), on in the CMFB (1.69), pb (1.63), sa (1.62) and vss (0.66) in the DDA, and in the integrator the DDA's pa, pb, qb, sa and sb (1.52 to 1.79). The totals of all capacitors lie within 25% of Magic's (0.83 to 1.24). The known differences are these:

- Wires over an NWell couple to the well's net here, so vdd carries about twice Magic's value in the chopper and the CMFB, and vss less.
- The cascode source nodes sa and sb and the top-source drains pa and pb of the DDA come out 50 to 80% above Magic's, and the cause has not been found.
- Magic gives the long-gate bias net vbn of the DDA about 45% more, and the own extraction does not account for it.
- Magic writes a floating net of about 3.2 fF for each rppd segment (80 in the integrator). The rppd body is left to the kit's model here.
- The inner nodes of the rppd strings are not paired, because Magic names them by position.

Note that `signoff extract` hands back the own netlist, under a new title, for a cell that names an `extracted` netlist. Magic's netlist of the integrator must therefore come from a configuration without that key, such as `build/scratch/pex-magic.toml`, and `compare` refuses a pair whose elements are the same.

The tables below were made by `compare` on the netlists of `make netlists layouts pex` and `signoff extract` of 22 December 2026 at R = 500 kohm and C = 4 pF.

| cell | devices | nets | resistors | capacitance (fF) | extract.py time (s) |
| --- | ---: | ---: | ---: | ---: | ---: |
| chopper | 8 | 8 | 24 | 38.4 | 3.6 |
| cmfb | 24 | 15 | 48 | 109.1 | 5.0 |
| dda | 110 | 26 | 76 | 519.9 | 6.1 |
| integrator | 238 | 119 | 206 | 1414.6 | 15.1 |

About 2.5 s of each time is the kit's deck.

<!-- compare chopper -->

Comparison of `build/pex/chopper.spice` with `build/extracted/chopper.spice` (the run of make netlists layouts pex and signoff extract of 22:02 UTC on 22 December 2026, at R = 500 kohm and C = 4 pF; Magic's integrator from a configuration without extracted =).

| net | own (fF) | Magic (fF) | ratio | within tolerance |
| --- | ---: | ---: | ---: | --- |
| a | 6.690 | 6.715 | 0.996 | yes |
| b | 7.502 | 6.525 | 1.150 | yes |
| chop | 8.186 | 7.047 | 1.162 | yes |
| chop_b | 7.224 | 6.931 | 1.042 | yes |
| vdd | 8.719 | 4.504 | 1.936 | no |
| vss | 20.524 | 21.280 | 0.965 | yes |
| ya | 9.038 | 6.344 | 1.425 | yes |
| yb | 8.853 | 6.222 | 1.423 | yes |
| all capacitors | 38.368 | 32.784 | 1.170 | |
<!-- end chopper -->

<!-- compare cmfb -->

Comparison of `build/pex/cmfb.spice` with `build/extracted/cmfb.spice` (the run of make netlists layouts pex and signoff extract of 22:02 UTC on 22 December 2026, at R = 500 kohm and C = 4 pF; Magic's integrator from a configuration without extracted =).

| net | own (fF) | Magic (fF) | ratio | within tolerance |
| --- | ---: | ---: | ---: | --- |
| cmfb | 16.366 | 12.481 | 1.311 | yes |
| on | 13.422 | 7.941 | 1.690 | no |
| op | 14.443 | 10.484 | 1.378 | yes |
| ph1 | 10.060 | 8.522 | 1.180 | yes |
| ph1_b | 6.917 | 6.483 | 1.067 | yes |
| ph2 | 9.769 | 8.783 | 1.112 | yes |
| ph2_b | 8.509 | 8.315 | 1.023 | yes |
| tan | 9.815 | 7.569 | 1.297 | yes |
| tap | 11.009 | 7.590 | 1.450 | yes |
| tbn | 11.440 | 9.343 | 1.225 | yes |
| tbp | 10.162 | 8.434 | 1.205 | yes |
| vbn | 12.844 | 8.641 | 1.486 | yes |
| vcm | 11.450 | 10.043 | 1.140 | yes |
| vdd | 20.063 | 10.217 | 1.964 | no |
| vss | 52.008 | 51.298 | 1.014 | yes |
| all capacitors | 109.138 | 88.071 | 1.239 | |
<!-- end cmfb -->

<!-- compare dda -->

Comparison of `build/pex/dda.spice` with `build/extracted/dda.spice` (the run of make netlists layouts pex and signoff extract of 22:02 UTC on 22 December 2026, at R = 500 kohm and C = 4 pF; Magic's integrator from a configuration without extracted =).

| net | own (fF) | Magic (fF) | ratio | within tolerance |
| --- | ---: | ---: | ---: | --- |
| chop | 19.448 | 20.995 | 0.926 | yes |
| chop_b | 19.190 | 21.473 | 0.894 | yes |
| cmfb | 25.227 | 33.929 | 0.744 | yes |
| fa | 55.651 | 52.488 | 1.060 | yes |
| fb | 52.203 | 52.937 | 0.986 | yes |
| fn | 11.176 | 13.061 | 0.856 | yes |
| fp | 8.745 | 9.790 | 0.893 | yes |
| ibias | 45.856 | 41.039 | 1.117 | yes |
| in | 21.677 | 25.606 | 0.847 | yes |
| ip | 23.585 | 26.909 | 0.876 | yes |
| on | 11.194 | 8.683 | 1.289 | yes |
| op | 14.141 | 9.779 | 1.446 | yes |
| pa | 6.666 | 4.909 | 1.358 | yes |
| pb | 7.250 | 4.439 | 1.633 | no |
| qa | 5.036 | 3.882 | 1.297 | yes |
| qb | 4.991 | 3.736 | 1.336 | yes |
| sa | 9.678 | 5.974 | 1.620 | no |
| sb | 8.057 | 5.705 | 1.412 | yes |
| tail_f | 10.211 | 12.299 | 0.830 | yes |
| tail_i | 44.658 | 42.686 | 1.046 | yes |
| vbn | 142.507 | 206.197 | 0.691 | yes |
| vbnc | 39.060 | 52.806 | 0.740 | yes |
| vbpc | 34.886 | 35.795 | 0.975 | yes |
| vdd | 156.882 | 188.994 | 0.830 | yes |
| vss | 193.092 | 292.288 | 0.661 | no |
| vtop | 68.679 | 83.353 | 0.824 | yes |
| all capacitors | 519.874 | 629.875 | 0.825 | |
<!-- end dda -->

<!-- compare integrator -->

Comparison of `build/pex/integrator.spice` with `build/extracted/integrator.spice` (the run of make netlists layouts pex and signoff extract of 22:02 UTC on 22 December 2026, at R = 500 kohm and C = 4 pF; Magic's integrator from a configuration without extracted =).

| net | own (fF) | Magic (fF) | ratio | within tolerance |
| --- | ---: | ---: | ---: | --- |
| chop | 80.708 | 81.517 | 0.990 | yes |
| chop_b | 73.950 | 94.884 | 0.779 | yes |
| cmfb | 67.659 | 63.562 | 1.064 | yes |
| dfn | 35.003 | 28.502 | 1.228 | yes |
| dfp | 35.735 | 28.805 | 1.241 | yes |
| din | 40.154 | 38.403 | 1.046 | yes |
| dip | 57.954 | 47.028 | 1.232 | yes |
| fn | 10.733 | 10.715 | 1.002 | yes |
| fp | 10.210 | 9.775 | 1.044 | yes |
| ibias | 64.030 | 55.788 | 1.148 | yes |
| in | 23.276 | 25.550 | 0.911 | yes |
| ip | 18.467 | 19.643 | 0.940 | yes |
| on | 186.174 | 148.486 | 1.254 | yes |
| op | 209.563 | 168.648 | 1.243 | yes |
| ph1 | 19.639 | 21.666 | 0.906 | yes |
| ph2 | 18.863 | 19.137 | 0.986 | yes |
| vbn | 112.946 | 111.984 | 1.009 | yes |
| vcm | 12.525 | 11.215 | 1.117 | yes |
| vdd | 315.629 | 256.473 | 1.231 | yes |
| vss | 653.069 | 926.083 | 0.705 | yes |
| xcm_ph1_b | 6.915 | 6.484 | 1.067 | yes |
| xcm_ph2_b | 8.846 | 8.362 | 1.058 | yes |
| xcm_tan | 10.525 | 7.848 | 1.341 | yes |
| xcm_tap | 11.335 | 7.831 | 1.447 | yes |
| xcm_tbn | 12.168 | 9.658 | 1.260 | yes |
| xcm_tbp | 9.704 | 8.458 | 1.147 | yes |
| xdda_fa | 57.177 | 52.770 | 1.084 | yes |
| xdda_fb | 52.545 | 53.299 | 0.986 | yes |
| xdda_pa | 9.281 | 5.175 | 1.794 | no |
| xdda_pb | 8.347 | 4.762 | 1.753 | no |
| xdda_qa | 5.655 | 3.944 | 1.434 | yes |
| xdda_qb | 5.766 | 3.794 | 1.520 | no |
| xdda_sa | 9.441 | 5.986 | 1.577 | no |
| xdda_sb | 9.037 | 5.829 | 1.551 | no |
| xdda_tail_f | 9.751 | 12.420 | 0.785 | yes |
| xdda_tail_i | 45.013 | 43.209 | 1.042 | yes |
| xdda_vbn | 146.775 | 209.314 | 0.701 | yes |
| xdda_vbnc | 40.733 | 53.842 | 0.757 | yes |
| xdda_vbpc | 37.172 | 36.687 | 1.013 | yes |
| xn | 110.227 | 110.218 | 1.000 | yes |
| xp | 100.719 | 103.064 | 0.977 | yes |
| n162 | 1.257 | - | | not paired |
| n163 | 1.054 | - | | not paired |
| n164 | 1.353 | - | | not paired |
| n165 | 0.821 | - | | not paired |
| n166 | 0.907 | - | | not paired |
| n167 | 0.858 | - | | not paired |
| n168 | 0.702 | - | | not paired |
| n169 | 1.076 | - | | not paired |
| n170 | 0.702 | - | | not paired |
| n171 | 1.076 | - | | not paired |
| n172 | 0.702 | - | | not paired |
| n173 | 1.076 | - | | not paired |
| n174 | 0.702 | - | | not paired |
| n175 | 1.076 | - | | not paired |
| n176 | 0.702 | - | | not paired |
| n177 | 1.076 | - | | not paired |
| n178 | 0.702 | - | | not paired |
| n179 | 1.076 | - | | not paired |
| n180 | 0.702 | - | | not paired |
| n181 | 1.076 | - | | not paired |
| n182 | 0.712 | - | | not paired |
| n183 | 1.206 | - | | not paired |
| n184 | 0.713 | - | | not paired |
| n185 | 1.171 | - | | not paired |
| n186 | 0.696 | - | | not paired |
| n187 | 0.933 | - | | not paired |
| n188 | 0.696 | - | | not paired |
| n189 | 0.933 | - | | not paired |
| n190 | 0.698 | - | | not paired |
| n191 | 0.922 | - | | not paired |
| n192 | 1.479 | - | | not paired |
| n193 | 1.015 | - | | not paired |
| n194 | 1.339 | - | | not paired |
| n195 | 0.850 | - | | not paired |
| n196 | 1.339 | - | | not paired |
| n197 | 0.850 | - | | not paired |
| n198 | 1.339 | - | | not paired |
| n199 | 0.850 | - | | not paired |
| n200 | 1.364 | - | | not paired |
| n201 | 0.850 | - | | not paired |
| n31 | 1.271 | - | | not paired |
| n32 | 1.271 | - | | not paired |
| n33 | 1.271 | - | | not paired |
| n34 | 1.271 | - | | not paired |
| n35 | 1.271 | - | | not paired |
| n36 | 1.271 | - | | not paired |
| n37 | 1.271 | - | | not paired |
| n38 | 1.271 | - | | not paired |
| n39 | 1.271 | - | | not paired |
| n40 | 1.271 | - | | not paired |
| n41 | 1.271 | - | | not paired |
| n42 | 1.271 | - | | not paired |
| n43 | 1.275 | - | | not paired |
| n44 | 1.300 | - | | not paired |
| n45 | 1.392 | - | | not paired |
| n46 | 1.510 | - | | not paired |
| n47 | 1.593 | - | | not paired |
| n50 | 0.599 | - | | not paired |
| n51 | 0.570 | - | | not paired |
| n52 | 1.579 | - | | not paired |
| n53 | 0.777 | - | | not paired |
| n54 | 0.637 | - | | not paired |
| n55 | 0.637 | - | | not paired |
| n56 | 0.637 | - | | not paired |
| n57 | 0.637 | - | | not paired |
| n58 | 0.637 | - | | not paired |
| n59 | 0.637 | - | | not paired |
| n60 | 0.637 | - | | not paired |
| n61 | 0.637 | - | | not paired |
| n62 | 0.637 | - | | not paired |
| n63 | 0.637 | - | | not paired |
| n64 | 0.637 | - | | not paired |
| n65 | 0.637 | - | | not paired |
| n66 | 0.641 | - | | not paired |
| n67 | 0.663 | - | | not paired |
| n68 | 0.721 | - | | not paired |
| n69 | 0.815 | - | | not paired |
| n70 | 0.849 | - | | not paired |
| net_10_25_131_28 | - | 3.314 | | not paired |
| net_10_25_155_62 | - | 0.967 | | not paired |
| net_11_25_131_28 | - | 3.315 | | not paired |
| net_11_25_155_62 | - | 0.589 | | not paired |
| net_12_25_130_85 | - | 1.410 | | not paired |
| net_12_25_131_28 | - | 3.315 | | not paired |
| net_13_25_130_85 | - | 0.463 | | not paired |
| net_13_25_131_28 | - | 3.314 | | not paired |
| net_14_25_131_28 | - | 3.314 | | not paired |
| net_14_25_155_62 | - | 0.911 | | not paired |
| net_15_25_131_28 | - | 3.315 | | not paired |
| net_15_25_155_62 | - | 0.933 | | not paired |
| net_16_25_130_85 | - | 1.407 | | not paired |
| net_16_25_131_28 | - | 3.315 | | not paired |
| net_17_25_130_85 | - | 0.462 | | not paired |
| net_17_25_131_28 | - | 3.314 | | not paired |
| net_18_25_131_28 | - | 3.314 | | not paired |
| net_18_25_155_62 | - | 0.911 | | not paired |
| net_19_25_131_28 | - | 3.315 | | not paired |
| net_19_25_155_62 | - | 0.933 | | not paired |
| net_1_25_131_28 | - | 3.556 | | not paired |
| net_20_25_130_85 | - | 1.401 | | not paired |
| net_20_25_131_28 | - | 3.315 | | not paired |
| net_21_25_130_85 | - | 0.462 | | not paired |
| net_21_25_131_28 | - | 3.314 | | not paired |
| net_22_25_131_28 | - | 3.314 | | not paired |
| net_22_25_155_62 | - | 0.911 | | not paired |
| net_23_25_131_28 | - | 3.315 | | not paired |
| net_23_25_155_62 | - | 0.933 | | not paired |
| net_24_25_130_85 | - | 1.400 | | not paired |
| net_24_25_131_28 | - | 3.315 | | not paired |
| net_25_25_130_85 | - | 0.462 | | not paired |
| net_25_25_131_28 | - | 3.314 | | not paired |
| net_26_25_131_28 | - | 3.314 | | not paired |
| net_26_25_155_62 | - | 0.911 | | not paired |
| net_27_25_131_28 | - | 3.315 | | not paired |
| net_27_25_155_62 | - | 0.933 | | not paired |
| net_28_25_130_85 | - | 1.398 | | not paired |
| net_28_25_131_28 | - | 3.315 | | not paired |
| net_29_25_130_85 | - | 0.462 | | not paired |
| net_29_25_131_28 | - | 3.314 | | not paired |
| net_2_25_131_28 | - | 3.422 | | not paired |
| net_2_25_155_62 | - | 1.190 | | not paired |
| net_30_25_131_28 | - | 3.314 | | not paired |
| net_30_25_155_62 | - | 0.911 | | not paired |
| net_31_25_131_28 | - | 3.315 | | not paired |
| net_31_25_155_62 | - | 0.933 | | not paired |
| net_32_25_130_85 | - | 1.399 | | not paired |
| net_32_25_131_28 | - | 3.315 | | not paired |
| net_33_25_130_85 | - | 0.462 | | not paired |
| net_33_25_131_28 | - | 3.314 | | not paired |
| net_34_25_131_28 | - | 3.314 | | not paired |
| net_34_25_155_62 | - | 0.911 | | not paired |
| net_35_25_131_28 | - | 3.315 | | not paired |
| net_35_25_155_62 | - | 0.933 | | not paired |
| net_36_25_130_85 | - | 1.400 | | not paired |
| net_36_25_131_28 | - | 3.315 | | not paired |
| net_37_25_130_85 | - | 0.462 | | not paired |
| net_37_25_131_28 | - | 3.314 | | not paired |
| net_38_25_131_28 | - | 3.314 | | not paired |
| net_38_25_155_62 | - | 0.911 | | not paired |
| net_39_25_131_28 | - | 3.315 | | not paired |
| net_39_25_155_62 | - | 0.933 | | not paired |
| net_3_25_131_28 | - | 3.384 | | not paired |
| net_3_25_155_62 | - | 0.760 | | not paired |
| net_40_25_130_85 | - | 1.400 | | not paired |
| net_40_25_131_28 | - | 3.315 | | not paired |
| net_41_25_130_85 | - | 0.462 | | not paired |
| net_41_25_131_28 | - | 3.314 | | not paired |
| net_42_25_131_28 | - | 3.314 | | not paired |
| net_42_25_155_62 | - | 0.888 | | not paired |
| net_43_25_131_28 | - | 3.315 | | not paired |
| net_43_25_155_62 | - | 0.950 | | not paired |
| net_44_25_130_85 | - | 1.400 | | not paired |
| net_44_25_131_28 | - | 3.320 | | not paired |
| net_45_25_130_85 | - | 0.462 | | not paired |
| net_45_25_131_28 | - | 3.312 | | not paired |
| net_46_25_131_28 | - | 3.312 | | not paired |
| net_46_25_155_62 | - | 0.864 | | not paired |
| net_47_25_131_28 | - | 3.315 | | not paired |
| net_47_25_155_62 | - | 0.893 | | not paired |
| net_48_25_130_85 | - | 1.400 | | not paired |
| net_48_25_131_28 | - | 3.320 | | not paired |
| net_49_25_130_85 | - | 0.462 | | not paired |
| net_49_25_131_28 | - | 3.312 | | not paired |
| net_4_25_130_85 | - | 0.934 | | not paired |
| net_4_25_131_28 | - | 3.365 | | not paired |
| net_50_25_131_28 | - | 3.312 | | not paired |
| net_50_25_155_62 | - | 0.863 | | not paired |
| net_51_25_131_28 | - | 3.315 | | not paired |
| net_51_25_155_62 | - | 0.769 | | not paired |
| net_52_25_130_85 | - | 1.400 | | not paired |
| net_52_25_131_28 | - | 3.315 | | not paired |
| net_53_25_130_85 | - | 0.463 | | not paired |
| net_53_25_131_28 | - | 3.312 | | not paired |
| net_54_25_131_28 | - | 3.312 | | not paired |
| net_54_25_155_62 | - | 0.863 | | not paired |
| net_55_25_131_28 | - | 3.315 | | not paired |
| net_55_25_155_62 | - | 0.769 | | not paired |
| net_56_25_130_85 | - | 1.402 | | not paired |
| net_56_25_131_28 | - | 3.315 | | not paired |
| net_57_25_130_85 | - | 0.462 | | not paired |
| net_57_25_131_28 | - | 3.314 | | not paired |
| net_58_25_131_28 | - | 3.312 | | not paired |
| net_58_25_155_62 | - | 0.865 | | not paired |
| net_59_25_131_28 | - | 3.315 | | not paired |
| net_59_25_155_62 | - | 0.771 | | not paired |
| net_5_25_130_85 | - | 0.613 | | not paired |
| net_5_25_131_28 | - | 3.354 | | not paired |
| net_60_25_130_85 | - | 1.406 | | not paired |
| net_60_25_131_28 | - | 3.317 | | not paired |
| net_61_25_130_85 | - | 0.462 | | not paired |
| net_61_25_131_28 | - | 3.312 | | not paired |
| net_62_25_131_28 | - | 3.312 | | not paired |
| net_62_25_155_62 | - | 1.214 | | not paired |
| net_63_25_131_28 | - | 3.324 | | not paired |
| net_63_25_155_62 | - | 0.598 | | not paired |
| net_64_25_130_85 | - | 1.406 | | not paired |
| net_64_25_131_28 | - | 3.316 | | not paired |
| net_65_25_130_85 | - | 0.463 | | not paired |
| net_65_25_131_28 | - | 3.316 | | not paired |
| net_66_25_131_28 | - | 3.318 | | not paired |
| net_66_25_155_62 | - | 1.340 | | not paired |
| net_67_25_131_28 | - | 3.316 | | not paired |
| net_67_25_155_62 | - | 0.597 | | not paired |
| net_68_25_130_85 | - | 1.406 | | not paired |
| net_68_25_131_28 | - | 3.316 | | not paired |
| net_69_25_130_85 | - | 0.462 | | not paired |
| net_69_25_131_28 | - | 3.319 | | not paired |
| net_6_25_131_28 | - | 3.347 | | not paired |
| net_6_25_155_62 | - | 1.123 | | not paired |
| net_70_25_131_28 | - | 3.316 | | not paired |
| net_70_25_155_62 | - | 1.338 | | not paired |
| net_71_25_131_28 | - | 3.316 | | not paired |
| net_71_25_155_62 | - | 0.597 | | not paired |
| net_72_25_130_85 | - | 1.407 | | not paired |
| net_72_25_131_28 | - | 3.318 | | not paired |
| net_73_25_130_85 | - | 0.463 | | not paired |
| net_73_25_131_28 | - | 3.316 | | not paired |
| net_74_25_131_28 | - | 3.316 | | not paired |
| net_74_25_155_62 | - | 1.338 | | not paired |
| net_75_25_131_28 | - | 3.324 | | not paired |
| net_75_25_155_62 | - | 0.597 | | not paired |
| net_76_25_130_85 | - | 1.399 | | not paired |
| net_76_25_131_28 | - | 3.335 | | not paired |
| net_77_25_130_85 | - | 0.463 | | not paired |
| net_77_25_131_28 | - | 3.341 | | not paired |
| net_78_25_131_28 | - | 3.353 | | not paired |
| net_78_25_155_62 | - | 1.326 | | not paired |
| net_79_25_131_28 | - | 3.373 | | not paired |
| net_79_25_155_62 | - | 0.598 | | not paired |
| net_7_25_131_28 | - | 3.339 | | not paired |
| net_7_25_155_62 | - | 0.594 | | not paired |
| net_80_25_131_28 | - | 3.395 | | not paired |
| net_81_25_131_28 | - | 3.431 | | not paired |
| net_82_25_131_28 | - | 3.567 | | not paired |
| net_8_25_130_85 | - | 1.405 | | not paired |
| net_8_25_131_28 | - | 3.328 | | not paired |
| net_9_25_130_85 | - | 0.465 | | not paired |
| net_9_25_131_28 | - | 3.320 | | not paired |
| all capacitors | 1414.625 | 1632.550 | 0.867 | |
<!-- end integrator -->
