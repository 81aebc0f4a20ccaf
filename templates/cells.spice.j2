{% macro mos(name, key, drain, gate, source, devices) %}
{% set unit = devices[key] %}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ bulk[unit.type] }} {{ models[unit.type] }} w={{ unit.w_um }}u l={{ unit.l_um }}u ng={{ unit.ng }} m={{ unit.units }}
{% endmacro %}
{% macro subcircuit(name, ports, instances, devices) %}
.subckt {{ name }} {{ ports | join(" ") }}
{% for instance, (key, drain, gate, source) in instances.items() %}
{{ mos(instance, key, drain, gate, source, devices) -}}
{% endfor %}
{% endmacro %}
