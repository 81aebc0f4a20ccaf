* {{ device }} table at hbt_{{ corner }}
* Written by {{ generator }} from benches/tables/hbt_sweep.spice.j2.

.lib cornerHBT.lib hbt_{{ corner }}

* gmin is lowered from 1 pS because ngspice puts it across the junctions, where
* it adds about 1 pA to the base current below 0.6 V. At -20 C that is more than
* the base current itself.
.option gmin=1e-15

Vs s 0 {{ vbe[0] }}

* one unit for each collector-base voltage
* The collector follows the base through a unity VCVS, so that VCB stays fixed
* while the base sweeps and Vb carries the base current alone.
* Self-heating is turned off (selft=0), so that each curve holds the junction at
* the stated temperature. With it on, the first point of some temperatures
* passes a singular matrix in gmin stepping, which biaswright.spice refuses.
* Self-heating would lower VBE by about 30 uV at 1 uA and by 8 mV at 1 mA.
{% for vcb in vcbs %}
Vb{{ loop.index0 }} s b{{ loop.index0 }} 0
Ef{{ loop.index0 }} f{{ loop.index0 }} 0 b{{ loop.index0 }} 0 1
Vc{{ loop.index0 }} c{{ loop.index0 }} f{{ loop.index0 }} {{ vcb }}
XQ{{ loop.index0 }} c{{ loop.index0 }} b{{ loop.index0 }} 0 0 {{ device }} Nx={{ nx }} selft=0
{% endfor %}

.control
set num_threads=1
save {% for vcb in vcbs %}i(Vb{{ loop.index0 }}) i(Vc{{ loop.index0 }}) {% endfor %}

{% for temp in temps %}
option temp={{ temp }}
dc Vs {{ vbe[0] }} {{ vbe[1] }} {{ vbe[2] }}
write hbt_{{ temp }}C.raw
{% endfor %}
.endc

.end
