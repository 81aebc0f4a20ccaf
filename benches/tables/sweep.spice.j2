* {{ device }} table at {{ corner }} and {{ temp }} C
* Written by {{ generator }} from benches/tables/sweep.spice.j2.

.lib {{ models }} mos_{{ corner }}
.temp {{ temp }}

{% if polarity == "p" %}
* The sources are turned round, so that every sweep runs over magnitudes.
Vg 0 g 0
Vd 0 d 0
{% else %}
Vg g 0 0
Vd d 0 0
{% endif %}
{% for vsb in vsbs %}
Vb{{ loop.index0 }} b{{ loop.index0 }} 0 {{ "-" if polarity == "n" else "" }}{{ vsb }}
{% endfor %}

* one reference device for each length and source-bulk voltage
{% for vsb in vsbs %}
{% set bulk = loop.index0 %}
{% for l in lengths %}
XM{{ bulk }}_{{ loop.index0 }} d g 0 b{{ bulk }} {{ device }} w={{ width }}u l={{ l }}u ng=1
{% endfor %}
{% endfor %}

.control
set num_threads=1
{% for vsb in vsbs %}
{% set bulk = loop.index0 %}
{% for l in lengths %}
{% set length = loop.index0 %}
save {% for name in outputs %}@n.xm{{ bulk }}_{{ length }}.n{{ device }}[{{ name }}] {% endfor %}

{% endfor %}
{% endfor %}
dc Vg {{ vgs[0] }} {{ vgs[1] }} {{ vgs[2] }} Vd {{ vds[0] }} {{ vds[1] }} {{ vds[2] }}
write table.raw
.endc

.end
