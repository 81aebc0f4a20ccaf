* gain_check: integrator DC gains and output common mode with the choppers and the CMFB clocked
* Written by {{ generator }} from {{ source }} and benches/checks/gain_check.spice.j2.

* run at {{ process }}, {{ "%g" % vdd }} V, {{ "%g" % temp }} C, res {{ res }}, cap {{ cap }}
.lib {{ models }}/cornerMOSlv.lib mos_{{ process }}
.lib {{ models }}/cornerRES.lib res_{{ res }}
.lib {{ models }}/cornerCAP.lib cap_{{ cap }}
.temp {{ "%g" % temp }}
.include {{ netlists }}/dda.spice
.include {{ netlists }}/integrator.spice

* supplies and reference current
Vdd vdd 0 {{ "%g" % vdd }}
Vss vss 0 0
Iref ibias vss {{ "%g" % ibias_a }}

* signal and feedback inputs: common mode plus a differential step held from the operating point on
Vip ip 0 {{ "%g" % (vicm + 0.5 * signal_v) }}
Vin in 0 {{ "%g" % (vicm - 0.5 * signal_v) }}
Vfp fp 0 {{ "%g" % (vicm + 0.5 * feedback_v) }}
Vfn fn 0 {{ "%g" % (vicm - 0.5 * feedback_v) }}
Vcm vcm 0 {{ "%g" % (vdd / 2) }}

* CMFB clocks, non-overlapping with phase 1 high at the start, and the
* chopper clock with its edges in the middle of each phase
Vph1 ph1 0 pulse({{ clocks.ph1 }})
Vph2 ph2 0 pulse({{ clocks.ph2 }})
{% if chopped %}
Vchop chop 0 pulse({{ clocks.chop }})
{% else %}
* choppers held in their straight phase
Vchop chop 0 {{ "%g" % vdd }}
{% endif %}
Bchop_b chop_b 0 V = {{ "%g" % vdd }} - v(chop)

Xdut vdd vss ip in fp fn op on vcm vbn ibias ph1 ph2 chop chop_b cmfb integrator

* The bench holds the control node for the operating point only: the
* resistor opens as the clocks start, and the CMFB runs on its own from
* there. An ideal switch here makes the operating-point search fail.
Bcmfb_int 0 cmfb_int I = 1e-6*(0.5*(v(op) + v(on)) - v(vcm))
Ccmfb cmfb_int 0 1k
Rcmfb cmfb_int 0 1T
Bhold_level hold 0 V = 0.5*v(vdd)*(1 + tanh(2*v(cmfb_int)/v(vdd) - 1))
Vrelease release 0 pwl(0 0 100n 1)
Rhold cmfb hold r='1k*exp(27.6*v(release))'
.nodeset v(op)={{ "%g" % (vdd / 2) }} v(on)={{ "%g" % (vdd / 2) }}

.control
set num_threads=1
tran {{ "%g" % step }} {{ "%g" % stop }} 0 {{ "%g" % step }}
wrdata {{ output }} v(op) v(on) v(cmfb) v(vbn)
.endc

.end
