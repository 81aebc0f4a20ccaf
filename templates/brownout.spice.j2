* brownout: brown-out and power-on-reset monitor, por_n low while reset is asserted
* Written by {{ generator }} from {{ source }}. Edit the sizing file, not this netlist.
{% from "templates/cells.spice.j2" import mos with context %}

.subckt brownout {{ cells.BROWNOUT_PORTS | join(" ") }}
{% for instance, (key, drain, gate, source) in cells.BROWNOUT.items() %}
{{ mos(instance, key, drain, gate, source, devices) -}}
{% endfor %}

* npn13G2 units, one instance each; self-heating is off because it is
* negligible at these currents and makes the transient fail to converge
{% for name, (key, collector, base, emitter) in cells.BROWNOUT_HBT.items() %}
{% for index in range(monitor[key]) %}
X{{ name }}_{{ index + 1 }} {{ collector }} {{ base }} {{ emitter }} vss npn13G2 Nx=1 selft=0
{% endfor %}
{% endfor %}

* cap_cmim capacitors, square
{% for name, (key, top, bottom) in cells.BROWNOUT_CAPS.items() %}
X{{ name }} {{ top }} {{ bottom }} cap_cmim w={{ design.capacitors[key] }}u l={{ design.capacitors[key] }}u
{% endfor %}

* rppd strings of equal segments
{% for name, (count, unit, start, end) in cells.BROWNOUT_RESISTORS.items() %}
{% for first, second in cells.string_nets(name, start, end, monitor[count]) %}
X{{ name }}_{{ loop.index }} {{ first }} {{ second }} vss rppd w={{ monitor.rppd_width_um }}u l={{ lengths[unit] }}u
{% endfor %}
{% endfor %}
.ends brownout
