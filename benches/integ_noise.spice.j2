* integ_noise: integrator .op and .noise with the clocks held
* Written by {{ generator }} from {{ source }} and benches/integ_noise.spice.j2.

* Default input common mode for runs that do not set it
.param vicm=0.3

* supplies and reference current; the reference is drawn through the block
* from vdd, so the supply current counts it
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref ibias vss {{ "%g" % design.dda.ibias_a }}

* input common mode, DAC level and output common mode
Vcm cm_in 0 {vicm}
Vdac dac 0 {vicm}
Bvcm vcm 0 V = 0.5*v(vdd)

* differential sensor source with the offset servo
Vsig sig 0 dc 0 ac 1
Eip ip_ac cm_in sig 0 0.5
Ein in_ac cm_in sig 0 -0.5
Bip ip ip_ac V = 0.5*v(offset)
Bin in in_ac V = -0.5*v(offset)

* Choppers in their straight phase, Cs held between vcm and vbn
Vchop chop 0 {vdd}
Vchop_b chop_b 0 0
Vph1 ph1 0 {vdd}
Vph2 ph2 0 0

Xdut vdd vss ip in dac dac op on vcm vbn ibias ph1 ph2 chop chop_b cmfb integrator

* The offset servo and the common-mode loop integrate with a corner far
* below the lowest noise frequency, so both hold the operating point and
* are open in the noise sweep.
Boffset_int 0 offset_int I = -1e-6*(v(op) - v(on))
Coffset offset_int 0 1k
Roffset offset_int 0 1T
Boffset offset 0 V = 0.05*tanh(v(offset_int)/0.05)
Bcmfb_int 0 cmfb_int I = 1e-6*(0.5*(v(op) + v(on)) - v(vcm))
Ccmfb cmfb_int 0 1k
Rcmfb cmfb_int 0 1T
Bcmfb cmfb 0 V = 0.5*v(vdd)*(1 + tanh(2*v(cmfb_int)/v(vdd) - 1))

.control
set num_threads=1
op
let idd_ua = -1e6*i(vdd)
print idd_ua
let offset_mv = 1000*v(offset)
print offset_mv

* Points every 1 kHz from 1 kHz to 20 kHz: index 0 is 1 kHz, 9 is 10 kHz, 19 is 20 kHz
noise v(op,on) vsig lin 20 1e3 20e3
setplot noise1
let density = inoise_spectrum
let white_nv = 1e9*density[19]
print white_nv

* White floor and 1/f coefficient from the power densities at 1 kHz and
* 10 kHz, taking the density as white + flicker/f between the two
let p_low = density[0]^2
let p_high = density[9]^2
let floor = (p_high*10e3 - p_low*1e3)/(10e3 - 1e3)
let flicker_corner_hz = (p_low - floor)*1e3/floor
print flicker_corner_hz
.endc

.end
