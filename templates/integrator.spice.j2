* integrator: DDA-based continuous-time R-C integrator with choppers and SC CMFB
* Written by {{ generator }} from {{ source }}. Edit the sizing file, not this netlist.
* The dda subcircuit comes from dda.spice.
{% from "templates/cells.spice.j2" import subcircuit with context %}

* crossed transmission-gate chopper
{{ subcircuit("chopper", cells.CHOPPER_PORTS, cells.CHOPPER, design.chopper.devices) -}}
.ends chopper

* switched-capacitor CMFB
{{ subcircuit("cmfb", cells.CMFB_PORTS, cells.CMFB, design.cmfb.devices) -}}
{% for name, (key, top, bottom) in cells.CMFB_CAPS.items() %}
X{{ name }} {{ top }} {{ bottom }} cap_cmim w={{ cmfb_sides[key] }}u l={{ cmfb_sides[key] }}u
{% endfor %}
.ends cmfb

.subckt integrator {{ cells.INTEGRATOR_PORTS | join(" ") }}
{% for name, (cell, nets) in cells.INTEGRATOR.items() %}
{{ name }} {{ nets | join(" ") }} {{ cell }}
{% endfor %}

* feedback resistors, strings of equal rppd segments
{% for name in cells.RESISTORS %}
{% for start, end in resistor_nets(name, design.integrator.r_segments) %}
X{{ name }}_{{ loop.index }} {{ start }} {{ end }} vss rppd w={{ r_width_um }}u l={{ r_segment_um }}u
{% endfor %}
{% endfor %}

* integrating capacitors, equal cap_cmim units, top plate at the feedback node
{% for name, (top, bottom) in cells.CAPACITORS.items() %}
{% for index in range(design.integrator.c_units) %}
X{{ name }}_{{ index + 1 }} {{ top }} {{ bottom }} cap_cmim w={{ c_unit_side_um }}u l={{ c_unit_side_um }}u
{% endfor %}
{% endfor %}
.ends integrator
