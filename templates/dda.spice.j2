* dda: fully differential folded-cascode DDA with the output chopper at the cascode sources
* Written by {{ generator }} from {{ source }}. Edit the sizing file, not this netlist.
{% from "templates/cells.spice.j2" import subcircuit with context %}

{{ subcircuit("dda", cells.DDA_PORTS, cells.DDA, design.dda.devices) -}}
.ends dda
