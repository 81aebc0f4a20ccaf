* rppd table at res_{{ corner }}
* Written by {{ generator }} from benches/tables/rppd_sweep.spice.j2.

.lib cornerRES.lib res_{{ corner }}

* one straight resistor for each width and length, each fed by its own current
{% for width in widths %}
{% set w = loop.index0 %}
{% for length in lengths %}
I{{ w }}_{{ loop.index0 }} 0 a{{ w }}_{{ loop.index0 }} {{ current }}
XR{{ w }}_{{ loop.index0 }} a{{ w }}_{{ loop.index0 }} 0 0 rppd w={{ width }}u l={{ length }}u
{% endfor %}
{% endfor %}

.control
set num_threads=1
{% for temp in temps %}
option temp={{ temp }}
op
write rppd_{{ temp }}C.raw
{% endfor %}
.endc

.end
