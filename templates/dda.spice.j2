* dda: fully differential folded-cascode DDA
* Written by {{ generator }} from {{ source }}. Edit the sizing file, not this netlist.
{% macro mos(name, d, g, s, key) %}
{% set unit = devices[key] %}
{% set bulk = "vdd" if unit.type == "pmos" else "vss" %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ bulk }} sg13_lv_{{ unit.type }} w={{ unit.w_um }}u l={{ unit.l_um }}u ng={{ unit.ng }} m={{ unit.units }}
{% endmacro %}

.subckt dda vdd vss ip in fp fn op on cmfb ibias

* bias mirrors from ibias
{{ mos("MB0", "ibias", "ibias", "vdd", "bias_diode") -}}
{{ mos("MB1", "vbn", "ibias", "vdd", "bias_n") -}}
{{ mos("MB3", "vbnc", "ibias", "vdd", "bias_nc") -}}
{{ mos("MB2", "vbn", "vbn", "vss", "bias_vbn") -}}
{{ mos("MB4", "vbnc", "vbnc", "vss", "bias_vbnc") -}}
{{ mos("MB5", "vbpc", "vbn", "vss", "bias_mpc") -}}
{{ mos("MB6", "vbpc", "vbpc", "vdd", "bias_pc") }}
* tails
{{ mos("MTI", "tail_i", "ibias", "vdd", "tail_i") -}}
{{ mos("MTF", "tail_f", "ibias", "vdd", "tail_f") }}
* signal pair
{{ mos("MI1", "fa", "ip", "tail_i", "pair_i") -}}
{{ mos("MI2", "fb", "in", "tail_i", "pair_i") }}
* feedback pair
{{ mos("MF1", "fb", "fp", "tail_f", "pair_f") -}}
{{ mos("MF2", "fa", "fn", "tail_f", "pair_f") }}
* folding sinks and NMOS cascodes
{{ mos("MN1", "fa", "vbn", "vss", "sink") -}}
{{ mos("MN2", "fb", "vbn", "vss", "sink") -}}
{{ mos("MC1", "on", "vbnc", "fa", "casc_n") -}}
{{ mos("MC2", "op", "vbnc", "fb", "casc_n") }}
* top sources and PMOS cascodes
{{ mos("MP1", "pa", "cmfb", "vdd", "top") -}}
{{ mos("MP2", "pb", "cmfb", "vdd", "top") -}}
{{ mos("MP3", "on", "vbpc", "pa", "casc_p") -}}
{{ mos("MP4", "op", "vbpc", "pb", "casc_p") }}
.ends dda
