* chopped: integrator transient noise with every clock running, trnoise sources sized from .noise
* Written by {{ generator }} from {{ source }} and benches/chopped.spice.j2.
{% set chop_period = 1 / design.integrator.fs_hz %}
{% set cmfb_period = 1 / design.integrator.cmfb_clock_hz %}
{% set edge = 2e-9 %}
{% set sample = 100e-9 %}
{% set settle = 200e-6 %}
{% set record = 5e-3 %}
{% set tone_hz = 2e3 %}
{% set tone_v = 200e-6 %}
{% set feedback = 1 %}
{% macro clock(period, centre, width) -%}
tanh({{ "%.6g" % (2.197 * period / (2 * 3.141592653589793 * edge)) }}/sin(pi*{{ width }})*(cos(2*pi*(time - {{ "%g" % ((centre - 0.1125) * period) }})/{{ "%g" % period }}) - cos(pi*{{ width }})))
{%- endmacro %}

* Default input common mode; chopping=0 holds the choppers and keeps the CMFB clocked
.param vicm=0.3
.param chopping=1

* supplies and reference current
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref ibias vss {{ "%g" % design.dda.ibias_a }}

* input common mode and output common mode
Vcm cm_in 0 {vicm}
Bvcm vcm 0 V = 0.5*v(vdd)

* Clocks are smooth functions of time with edges of about {{ "%g" % (edge * 1e9) }} ns, because
* every pulse or pwl corner is a breakpoint, and a corner within femtoseconds
* of a trnoise sample stops the transient. The CMFB phases do not overlap and
* phase 1 is high at the start, the chopper edges lie in the middle of each
* phase, and at the operating point every clock stands where integ_noise holds it.
Bph1 ph1 0 V = 0.5*v(vdd)*(1 + {{ clock(cmfb_period, 0.225, 0.45) }})
Bph2 ph2 0 V = 0.5*v(vdd)*(1 + {{ clock(cmfb_period, 0.725, 0.45) }})
Bchop chop 0 V = v(vdd)*(1 - chopping*0.5*(1 - {{ clock(chop_period, 0.975, 0.5) }}))
Bchop_b chop_b 0 V = v(vdd) - v(chop)
Bchopping chopping_state 0 V = chopping

* Differential input: the calibration tone, which is also the .noise input,
* and the DDA's own noise. The bench multiplies that noise by the chopper's
* sign, so after the input chopper it sits unchopped at the DDA's input.
Vsig sig 0 dc 0 ac 1 sin(0 {{ "%g %g" % (tone_v, tone_hz) }})
Vdda dda_noise 0 dc 0 trnoise(0 {{ "%g" % sample }} 0 0)
Bip ip 0 V = v(cm_in) + 0.5*(v(sig) + v(dda_noise)*(v(chop) - v(chop_b))/v(vdd))
Bin in 0 V = v(cm_in) - 0.5*(v(sig) + v(dda_noise)*(v(chop) - v(chop_b))/v(vdd))

* Bench feedback from the outputs to fp/fn at the DAC level, which turns the
* integrator into a low-pass, with the resistors' noise in series with R
Vres res_noise 0 dc 0 ac 0 trnoise(0 {{ "%g" % sample }} 0 0)
Bfp fp_drive 0 V = v(cm_in) + 0.5*({{ "%g" % feedback }}*v(op,on) + v(res_noise))
Bfn fn_drive 0 V = v(cm_in) - 0.5*({{ "%g" % feedback }}*v(op,on) + v(res_noise))
Vfp_sense fp_drive fp 0
Vfn_sense fn_drive fn 0

Xdut vdd vss ip in fp fn op on vcm vbn ibias ph1 ph2 chop chop_b cmfb integrator

* The bench holds the control node for the operating point and the .noise
* runs only: the resistor opens as the clocks start, and the CMFB runs on
* its own from there. An ideal switch here makes the operating-point search fail.
Bcmfb_int 0 cmfb_int I = 1e-6*(0.5*(v(op) + v(on)) - v(vcm))
Ccmfb cmfb_int 0 1k
Rcmfb cmfb_int 0 1T
Bhold_level hold 0 V = 0.5*v(vdd)*(1 + tanh(2*v(cmfb_int)/v(vdd) - 1))
Brelease release 0 V = 0.5*(1 + tanh((time - 100n)/20n))
Rhold cmfb hold r='1k*exp(27.6*v(release))'
.nodeset v(op)={vdd/2} v(on)={vdd/2}

* circuit temperature for the resistors' thermal noise
Bcelsius celsius 0 V = temper

.control
set num_threads=1
op

* Input-referred noise with the clocks held, as in integ_noise: index 0 is 1 kHz, 9 is 10 kHz, 19 is 20 kHz
noise v(op,on) vsig lin 20 1e3 20e3
setplot noise1
let total = inoise_spectrum
let white_nv = 1e9*total[19]
print white_nv

* Refer the same noise to the resistor source, which gives the gain from R to the input
alter vsig acmag=0
alter vres acmag=1
noise v(op,on) vres lin 20 1e3 20e3
setplot noise3
let res_ratio = noise1.total/inoise_spectrum

* Measure the two resistors in series at 1 kHz
ac lin 1 1e3 1e3
let res_diff_ohm = real((v(fp) - v(fn) - v(xdut.xp) + v(xdut.xn))/i(vfp_sense))
print res_diff_ohm
let res_density = 4*boltz*(op1.v(celsius) - kelvin)*res_diff_ohm

* Split the input power density into the resistors' share and the DDA's,
* then fit white + flicker/f to the DDA's share at 1 kHz and 10 kHz
let res_power = res_density*noise3.res_ratio^2
let dda_power = noise1.total^2 - res_power
let dda_floor = (dda_power[9]*10e3 - dda_power[0]*1e3)/(10e3 - 1e3)
let dda_flicker = (dda_power[0] - dda_floor)*1e3
let dda_white_nv = 1e9*sqrt(dda_floor)
let res_white_nv = 1e9*sqrt(res_power[19])
let flicker_corner_hz = dda_flicker/dda_floor
print dda_white_nv res_white_nv flicker_corner_hz

* The source interpolates linearly, so its density falls as sinc^4(f NT).
* Chopping folds the DDA's noise at the odd harmonics of fs into the band,
* so with the choppers running the DDA source is raised by this fold.
let harmonic = 2*vector(50) + 1
let phase = pi*harmonic*{{ "%g" % (1 / chop_period) }}*{{ "%g" % sample }}
let folded = 8/(pi^2*harmonic^2)*(sin(phase)/phase)^4
let fold = mean(folded)*length(folded)
let dda_fold_gain = 1 + op1.v(chopping_state)*(1/sqrt(fold) - 1)
print fold dda_fold_gain

* Size the trnoise sources: white rms sqrt(S/2NT), 1/f amplitude sqrt(pi B)
let dda_level = dda_fold_gain*sqrt(dda_floor/(2*{{ "%g" % sample }}))
let dda_flicker_level = dda_fold_gain*sqrt(pi*dda_flicker)
let res_level = sqrt(res_density/(2*{{ "%g" % sample }}))
alter @vdda[trnoise] = [ $&dda_level {{ "%g" % sample }} 1 $&dda_flicker_level ]
alter @vres[trnoise] = [ $&res_level {{ "%g" % sample }} 0 0 ]

* Write the input-referred density for the comparison over the band
alter vres acmag=0
alter vsig acmag=1
noise v(op,on) vsig dec 20 10 10e6
setplot noise5
set wr_singlescale
set wr_vecnames
wrdata chopped_noise.txt inoise_spectrum

* Run the clocked transient and keep the record after the settling start.
* The record must hold whole periods of the tone, because the post script
* takes no window (benches/chopped_fft.py).
save op on sig
tran {{ "%g" % sample }} {{ "%g" % (settle + record) }} {{ "%g" % settle }} {{ "%g" % sample }}
wrdata chopped_wave.txt v(op,on) v(sig)
.endc

.end
