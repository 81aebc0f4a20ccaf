* integ_ac: integrator transfer from the feedback port and from the signal port, clocks held
* Written by {{ generator }} from {{ source }} and benches/integ_ac.spice.j2.

* Default input common mode and DAC level for runs that do not set it
.param vicm=0.3

* supplies and reference current; the reference is drawn through the block
* from vdd, as in integ_noise
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref ibias vss {{ "%g" % design.dda.ibias_a }}

* input common mode, DAC level and output common mode
Vcm cm_in 0 {vicm}
Vdac dac 0 {vicm}
Bvcm vcm 0 V = 0.5*v(vdd)

* differential sensor source with the offset servo, as in integ_noise
Vsig sig 0 dc 0 ac 0
Eip ip_ac cm_in sig 0 0.5
Ein in_ac cm_in sig 0 -0.5
Bip ip ip_ac V = 0.5*v(offset)
Bin in in_ac V = -0.5*v(offset)

* differential DAC source on fp and fn around the DAC level
Vfb fb 0 dc 0 ac 1
Efp fp dac fb 0 0.5
Efn fn dac fb 0 -0.5

* Choppers in their straight phase, Cs held between vcm and vbn
Vchop chop 0 {vdd}
Vchop_b chop_b 0 0
Vph1 ph1 0 {vdd}
Vph2 ph2 0 0

Xdut vdd vss ip in fp fn op on vcm vbn ibias ph1 ph2 chop chop_b cmfb integrator

* The next stage on each output, {{ "%g" % (design.integrator.cload_f * 1e12) }} pF as in dda_ac; it sets the second pole
XLp op vss cap_cmim w={{ cload_side_um }}u l={{ cload_side_um }}u
XLn on vss cap_cmim w={{ cload_side_um }}u l={{ cload_side_um }}u

* The offset servo and the common-mode loop integrate with a corner far
* below 1 Hz, so both hold the operating point and are open in both sweeps.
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
let offset_mv = 1000*v(offset)
print offset_mv

set wr_singlescale
set wr_vecnames

* feedback port alone: H_f = v(op,on)/v(fb), negative at DC
ac dec 50 1 100e6
let h_f = (v(op) - v(on))/v(fb)
wrdata integ_ac_fb.txt h_f

* signal port alone: H_i = v(op,on)/v(sig)
alter vfb acmag=0
alter vsig acmag=1
ac dec 50 1 100e6
let h_i = (v(op) - v(on))/v(sig)
wrdata integ_ac_sig.txt h_i
.endc

.end
