* dda_ac: DDA open loop with the integrator load, loop broken at the feedback gates
* Written by {{ generator }} from {{ source }} and benches/dda_ac.spice.j2.

* Default input common mode for runs that do not set it
.param vicm=0.3

* supplies and reference current
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref ibias vss {{ "%g" % ibias_a }}

* input common mode, DAC level and output common mode
Vcm cm_in 0 {vicm}
Vdac dac 0 {vicm}
Bvcm vcm_out 0 V = 0.5*v(vdd)

* signal port with the offset servo
Bip ip_dc 0 V = v(cm_in) + 0.5*v(offset)
Bin in_dc 0 V = v(cm_in) - 0.5*v(offset)
Vip ip ip_dc dc 0 ac 0.5
Vin in in_dc dc 0 ac 0.5 180

* feedback port
Vfp fp cm_in dc 0 ac 0
Vfn fn cm_in dc 0 ac 0 180

* output chopper held in its straight phase; the replica level is not used here
Xdut vdd vss ip in fp fn op on cmfb ibias vtop vdd vss dda

* integrator C into the replica feedback nodes
XCp xp op cap_cmim w={{ c_side_um }}u l={{ c_side_um }}u
XCn xn on cap_cmim w={{ c_side_um }}u l={{ c_side_um }}u
XRp xp dac vss rppd w={{ r_width_um }}u l={{ r_length_um }}u
XRn xn dac vss rppd w={{ r_width_um }}u l={{ r_length_um }}u
Cgfp xp 0 {{ "%g" % integrator.cggf_f }}
Cgfn xn 0 {{ "%g" % integrator.cggf_f }}

* next stage and CMFB load on each output
XLp op vss cap_cmim w={{ cload_side_um }}u l={{ cload_side_um }}u
XLn on vss cap_cmim w={{ cload_side_um }}u l={{ cload_side_um }}u
XCcp op vcm_out cap_cmim w={{ cc_side_um }}u l={{ cc_side_um }}u
XCcn on vcm_out cap_cmim w={{ cc_side_um }}u l={{ cc_side_um }}u
XCsp op vcm_out cap_cmim w={{ cs_side_um }}u l={{ cs_side_um }}u
XCsn on vcm_out cap_cmim w={{ cs_side_um }}u l={{ cs_side_um }}u
Rsp op vcm_out {{ "%.4g" % r_cmfb_ohm }}
Rsn on vcm_out {{ "%.4g" % r_cmfb_ohm }}

* Both loops integrate with a corner far below the first AC point, so
* they hold the operating point and are open in every AC sweep. Their
* outputs are limited to keep the operating point search out of
* solutions with gates far beyond the rails.
Boffset_int 0 offset_int I = -1e-6*(v(op) - v(on))
Coffset offset_int 0 1k
Roffset offset_int 0 1T
Boffset offset 0 V = 0.05*tanh(v(offset_int)/0.05)
Bcmfb_int 0 cmfb_int I = 1e-6*(0.5*(v(op) + v(on)) - v(vcm_out))
Ccmfb cmfb_int 0 1k
Rcmfb cmfb_int 0 1T
Bcmfb cmfb 0 V = 0.5*v(vdd)*(1 + tanh(2*v(cmfb_int)/v(vdd) - 1))

.control
set num_threads=1
op
let offset_mv = 1000*v(offset)
print offset_mv

* signal pair
ac dec 20 1 1G
let gain = mag(v(op) - v(on))
let gain_db = db(gain[0])
print gain_db

* feedback pair: gain of the inverting port into the integrator load
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vfp[acmag] = 0.5
alter @vfn[acmag] = 0.5
ac dec 50 1 1G
let gain_fb = -(v(op) - v(on))
let gain_fb_mag = mag(gain_fb)
let gain_fb_phase = 180/pi*cph(gain_fb)
let gain_fb_db = db(gain_fb_mag[0])
print gain_fb_db

* Take the last fall through unity, above the plateau that R sets behind C
meas ac ugf_hz when gain_fb_mag=1 fall=last
meas ac phase_at_ugf find gain_fb_phase at=ugf_hz
let phase_margin_deg = 180 + phase_at_ugf
print phase_margin_deg
.endc

.end
