* dda_check: DDA current, gain, UGF and noise at one point against the sizing engine
* Written from {{ source }} and benches/sizing/dda_check.spice.j2.

* run at {{ process }}, {{ "%g" % vdd }} V, {{ "%g" % temp }} C, res {{ res }}, cap {{ cap }}
.lib {{ models }}/cornerMOSlv.lib mos_{{ process }}
.lib {{ models }}/cornerMOShv.lib mos_{{ process }}
.lib {{ models }}/cornerRES.lib res_{{ res }}
.lib {{ models }}/cornerCAP.lib cap_{{ cap }}
.lib {{ models }}/cornerHBT.lib hbt_typ
.lib {{ models }}/cornerDIO.lib dio_{{ process }}
.temp {{ "%g" % temp }}
.param vdd={{ "%g" % vdd }}
.param vicm={{ "%g" % vicm }}
.include {{ netlist }}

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
Vip ip ip_sig dc 0 ac 0.5
Vin in in_sig dc 0 ac 0.5 180

* Vsig is the one noise input, split evenly over both gates so that the
* drive stays balanced. It is at zero except in the noise run.
Vsig sig 0 dc 0 ac 0
Eip ip_sig ip_dc sig 0 0.5
Ein in_sig in_dc sig 0 -0.5

* feedback port
Vfp fp_drive cm_in dc 0 ac 0
Vfn fn_drive cm_in dc 0 ac 0 180

* integrator R in series with each feedback gate. The 1 milliohm shorts
* keep the gates on their sources for op and ac, so that these match
* dda_ac, and are opened for the last noise run only.
XRfp fp_drive fp vss rppd w={{ r_width_um }}u l={{ r_length_um }}u
XRfn fn_drive fn vss rppd w={{ r_width_um }}u l={{ r_length_um }}u
Rfp_short fp_drive fp 1m
Rfn_short fn_drive fn 1m

* output chopper held in its straight phase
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

* supply current, ibias included
op
let idd_ua = -1e6*i(vdd)
let offset_mv = 1000*v(offset)
print idd_ua
print offset_mv

* signal pair
ac dec 20 1 1G
let gain = mag(v(op) - v(on))
let gain_db = db(gain[0])
print gain_db

* feedback pair into the integrator load
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vfp[acmag] = 0.5
alter @vfn[acmag] = 0.5
ac dec 50 1 1G
let gain_fb = -(v(op) - v(on))
let gain_fb_mag = mag(gain_fb)
let gain_fb_db = db(gain_fb_mag[0])
print gain_fb_db
meas ac ugf_hz when gain_fb_mag=1 fall=last

* Noise takes its gain from every AC source, so only Vsig keeps one
alter @vfp[acmag] = 0
alter @vfn[acmag] = 0
alter @vsig[acmag] = 1

* noise of the DDA alone. The noise command leaves its integrated plot
* current, and the spectrum is the plot before it.
noise v(op,on) vsig lin 2 1k 20k
setplot previous
let dda_noise_1k_nv = 1e9*inoise_spectrum[0]
let dda_noise_nv = 1e9*inoise_spectrum[1]
print dda_noise_1k_nv
print dda_noise_nv

* noise with the integrator R on both feedback gates
alter rfp_short = 1T
alter rfn_short = 1T
noise v(op,on) vsig lin 2 1k 20k
setplot previous
let noise_1k_nv = 1e9*inoise_spectrum[0]
let noise_nv = 1e9*inoise_spectrum[1]
print noise_1k_nv
print noise_nv
.endc

.end
