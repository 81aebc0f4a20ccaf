* integ_swing: integrator output swing, DC sweep from the signal port with the clocks held
* Written by {{ generator }} from {{ source }} and benches/integ_swing.spice.j2.
{% set span = 3e-3 %}
{% set step = 1e-6 %}

* Default input common mode and DAC level for runs that do not set it
.param vicm=0.3

* supplies and reference current
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref ibias vss {{ "%g" % design.dda.ibias_a }}

* input common mode, DAC level and output common mode
Vcm cm_in 0 {vicm}
Vdac dac 0 {vicm}
Bvcm vcm 0 V = 0.5*v(vdd)

* differential sensor source split over ip and in; no offset servo, so
* the sweep passes through the integrator's own offset
Vsig sig 0 dc 0
Eip ip cm_in sig 0 0.5
Ein in cm_in sig 0 -0.5

* fp and fn at the DAC level; no current flows in R at DC, so the feedback
* gates sit at the same level and the integrator runs at its open-loop gain
Vfp fp dac 0
Vfn fn dac 0

* Choppers in their straight phase, Cs held between vcm and vbn
Vchop chop 0 {vdd}
Vchop_b chop_b 0 0
Vph1 ph1 0 {vdd}
Vph2 ph2 0 0

Xdut vdd vss ip in fp fn op on vcm vbn ibias ph1 ph2 chop chop_b cmfb integrator

* The ideal common-mode loop of integ_noise; at DC it holds the output
* common mode at vcm at every point of the sweep
Bcmfb_int 0 cmfb_int I = 1e-6*(0.5*(v(op) + v(on)) - v(vcm))
Ccmfb cmfb_int 0 1k
Rcmfb cmfb_int 0 1T
Bcmfb cmfb 0 V = 0.5*v(vdd)*(1 + tanh(2*v(cmfb_int)/v(vdd) - 1))

.control
set num_threads=1

* {{ "%g" % (span * 1e3) }} mV either side of zero in steps of {{ "%g" % (step * 1e6) }} uV: the open-loop gain of about
* 2000 puts the rails within about 1 mV, and each step moves the output by
* a few millivolts near the centre
dc vsig {{ "%g %g %g" % (-span, span, step) }}
let vout = v(op) - v(on)
set wr_singlescale
set wr_vecnames
wrdata integ_swing.txt vout
.endc

.end
