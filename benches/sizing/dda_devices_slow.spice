* dda_devices_slow: single-device operating points of the DDA, slow corner (ss with wcs passives, 125 C, 1.067 V, input common mode 0.2 V)

.lib cornerMOSlv.lib mos_ss
.temp 125

* operating plan
.param vdd=1.067 vout=0.534 vfa=0.24 vpa=0.81 vbpc=0.33
+ vtaili=0.61 vtailf=0.63
Vdd vdd 0 {vdd}
Vout vout 0 {vout}
Vfa vfa 0 {vfa}
Vpa vpa 0 {vpa}
Vbpc vbpc 0 {vbpc}
Vtaili vtaili 0 {vtaili}
Vtailf vtailf 0 {vtailf}

* diodes at 1 uA
XMB0 d_mb0 d_mb0 vdd vdd sg13_lv_pmos w=4.0u l=2.0u ng=1 m=1
I_mb0 d_mb0 0 1u
XMB2 d_mb2 d_mb2 0 0 sg13_lv_nmos w=5.0u l=10.0u ng=1 m=1
I_mb2 vdd d_mb2 1u
XMB4 d_mb4 d_mb4 0 0 sg13_lv_nmos w=1.0u l=10.0u ng=1 m=1
I_mb4 vdd d_mb4 1u
XMB6 d_mb6 d_mb6 vdd vdd sg13_lv_pmos w=2.0u l=10.0u ng=1 m=1
I_mb6 d_mb6 0 1u

* other devices: drain held at the plan through an ammeter, gate swept
XMTI d_mti g_mti vdd vdd sg13_lv_pmos w=4.0u l=2.0u ng=1 m=12
Vd_mti d_mti vtaili 0
Vg_mti vdd g_mti 0.4
XMTF d_mtf g_mtf vdd vdd sg13_lv_pmos w=4.0u l=2.0u ng=1 m=2
Vd_mtf d_mtf vtailf 0
Vg_mtf vdd g_mtf 0.4
XMI1 d_mi1 g_mi1 vtaili vdd sg13_lv_pmos w=20.0u l=2.0u ng=4 m=6
Vd_mi1 d_mi1 vfa 0
Vg_mi1 vtaili g_mi1 0.4
XMF1 d_mf1 g_mf1 vtailf vdd sg13_lv_pmos w=3.5u l=1.0u ng=1 m=2
Vd_mf1 d_mf1 vfa 0
Vg_mf1 vtailf g_mf1 0.4
XMF1H d_mf1h g_mf1h vtailf vdd sg13_lv_pmos w=3.5u l=1.0u ng=1 m=2
Vd_mf1h d_mf1h vfa 0
Vg_mf1h vtailf g_mf1h 0.4
XMN1 d_mn1 g_mn1 0 0 sg13_lv_nmos w=5.0u l=10.0u ng=1 m=8
Vd_mn1 d_mn1 vfa 0
Vg_mn1 g_mn1 0 0.4
XMC1 d_mc1 g_mc1 vfa 0 sg13_lv_nmos w=10.0u l=10.0u ng=2 m=1
Vd_mc1 d_mc1 vout 0
Vg_mc1 g_mc1 vfa 0.4
XMP1 d_mp1 g_mp1 vdd vdd sg13_lv_pmos w=8.0u l=8.0u ng=2 m=1
Vd_mp1 d_mp1 vpa 0
Vg_mp1 vdd g_mp1 0.4
XMP3 d_mp3 g_mp3 vpa vdd sg13_lv_pmos w=8.0u l=4.0u ng=2 m=1
Vd_mp3 d_mp3 vout 0
Vg_mp3 vpa g_mp3 0.4
XMB5 d_mb5 g_mb5 0 0 sg13_lv_nmos w=5.0u l=10.0u ng=1 m=1
Vd_mb5 d_mb5 vbpc 0
Vg_mb5 g_mb5 0 0.4

.control
set num_threads=1

* find each gate voltage at the planned current
dc vg_mti 0 1 1m
meas dc vg_mti_set when i(vd_mti)=1.2e-05
alter vg_mti dc = vg_mti_set
dc vg_mtf 0 1 1m
meas dc vg_mtf_set when i(vd_mtf)=2e-06
alter vg_mtf dc = vg_mtf_set
dc vg_mi1 0 1 1m
meas dc vg_mi1_set when i(vd_mi1)=6e-06
alter vg_mi1 dc = vg_mi1_set
dc vg_mf1 0 1 1m
meas dc vg_mf1_set when i(vd_mf1)=1e-06
alter vg_mf1 dc = vg_mf1_set
dc vg_mf1h 0 1 1m
meas dc vg_mf1h_set when i(vd_mf1h)=5e-07
alter vg_mf1h dc = vg_mf1h_set
dc vg_mn1 0 1 1m
meas dc vg_mn1_set when i(vd_mn1)=-8e-06
alter vg_mn1 dc = vg_mn1_set
dc vg_mc1 0 1 1m
meas dc vg_mc1_set when i(vd_mc1)=-1e-06
alter vg_mc1 dc = vg_mc1_set
dc vg_mp1 0 1 1m
meas dc vg_mp1_set when i(vd_mp1)=1e-06
alter vg_mp1 dc = vg_mp1_set
dc vg_mp3 0 1 1m
meas dc vg_mp3_set when i(vd_mp3)=1e-06
alter vg_mp3 dc = vg_mp3_set
dc vg_mb5 0 1 1m
meas dc vg_mb5_set when i(vd_mb5)=-1e-06
alter vg_mb5 dc = vg_mb5_set
op

* per device: current, gm/ID, gm/gds, VDSAT, VGS
let mb0_id_ua = 1e6*@n.xmb0.nsg13_lv_pmos[ids]
let mb0_gm_id = @n.xmb0.nsg13_lv_pmos[gm]/@n.xmb0.nsg13_lv_pmos[ids]
let mb0_gm_gds = @n.xmb0.nsg13_lv_pmos[gm]/@n.xmb0.nsg13_lv_pmos[gds]
let mb0_vdsat = @n.xmb0.nsg13_lv_pmos[vdss]
let mb0_vgs = @n.xmb0.nsg13_lv_pmos[vgs]
print mb0_id_ua mb0_gm_id mb0_gm_gds mb0_vdsat mb0_vgs
let mb2_id_ua = 1e6*@n.xmb2.nsg13_lv_nmos[ids]
let mb2_gm_id = @n.xmb2.nsg13_lv_nmos[gm]/@n.xmb2.nsg13_lv_nmos[ids]
let mb2_gm_gds = @n.xmb2.nsg13_lv_nmos[gm]/@n.xmb2.nsg13_lv_nmos[gds]
let mb2_vdsat = @n.xmb2.nsg13_lv_nmos[vdss]
let mb2_vgs = @n.xmb2.nsg13_lv_nmos[vgs]
print mb2_id_ua mb2_gm_id mb2_gm_gds mb2_vdsat mb2_vgs
let mb4_id_ua = 1e6*@n.xmb4.nsg13_lv_nmos[ids]
let mb4_gm_id = @n.xmb4.nsg13_lv_nmos[gm]/@n.xmb4.nsg13_lv_nmos[ids]
let mb4_gm_gds = @n.xmb4.nsg13_lv_nmos[gm]/@n.xmb4.nsg13_lv_nmos[gds]
let mb4_vdsat = @n.xmb4.nsg13_lv_nmos[vdss]
let mb4_vgs = @n.xmb4.nsg13_lv_nmos[vgs]
print mb4_id_ua mb4_gm_id mb4_gm_gds mb4_vdsat mb4_vgs
let mb6_id_ua = 1e6*@n.xmb6.nsg13_lv_pmos[ids]
let mb6_gm_id = @n.xmb6.nsg13_lv_pmos[gm]/@n.xmb6.nsg13_lv_pmos[ids]
let mb6_gm_gds = @n.xmb6.nsg13_lv_pmos[gm]/@n.xmb6.nsg13_lv_pmos[gds]
let mb6_vdsat = @n.xmb6.nsg13_lv_pmos[vdss]
let mb6_vgs = @n.xmb6.nsg13_lv_pmos[vgs]
print mb6_id_ua mb6_gm_id mb6_gm_gds mb6_vdsat mb6_vgs
let mti_id_ua = 1e6*@n.xmti.nsg13_lv_pmos[ids]
let mti_gm_id = @n.xmti.nsg13_lv_pmos[gm]/@n.xmti.nsg13_lv_pmos[ids]
let mti_gm_gds = @n.xmti.nsg13_lv_pmos[gm]/@n.xmti.nsg13_lv_pmos[gds]
let mti_vdsat = @n.xmti.nsg13_lv_pmos[vdss]
let mti_vgs = @n.xmti.nsg13_lv_pmos[vgs]
print mti_id_ua mti_gm_id mti_gm_gds mti_vdsat mti_vgs
let mtf_id_ua = 1e6*@n.xmtf.nsg13_lv_pmos[ids]
let mtf_gm_id = @n.xmtf.nsg13_lv_pmos[gm]/@n.xmtf.nsg13_lv_pmos[ids]
let mtf_gm_gds = @n.xmtf.nsg13_lv_pmos[gm]/@n.xmtf.nsg13_lv_pmos[gds]
let mtf_vdsat = @n.xmtf.nsg13_lv_pmos[vdss]
let mtf_vgs = @n.xmtf.nsg13_lv_pmos[vgs]
print mtf_id_ua mtf_gm_id mtf_gm_gds mtf_vdsat mtf_vgs
let mi1_id_ua = 1e6*@n.xmi1.nsg13_lv_pmos[ids]
let mi1_gm_id = @n.xmi1.nsg13_lv_pmos[gm]/@n.xmi1.nsg13_lv_pmos[ids]
let mi1_gm_gds = @n.xmi1.nsg13_lv_pmos[gm]/@n.xmi1.nsg13_lv_pmos[gds]
let mi1_vdsat = @n.xmi1.nsg13_lv_pmos[vdss]
let mi1_vgs = @n.xmi1.nsg13_lv_pmos[vgs]
print mi1_id_ua mi1_gm_id mi1_gm_gds mi1_vdsat mi1_vgs
let mf1_id_ua = 1e6*@n.xmf1.nsg13_lv_pmos[ids]
let mf1_gm_id = @n.xmf1.nsg13_lv_pmos[gm]/@n.xmf1.nsg13_lv_pmos[ids]
let mf1_gm_gds = @n.xmf1.nsg13_lv_pmos[gm]/@n.xmf1.nsg13_lv_pmos[gds]
let mf1_vdsat = @n.xmf1.nsg13_lv_pmos[vdss]
let mf1_vgs = @n.xmf1.nsg13_lv_pmos[vgs]
print mf1_id_ua mf1_gm_id mf1_gm_gds mf1_vdsat mf1_vgs
let mf1h_id_ua = 1e6*@n.xmf1h.nsg13_lv_pmos[ids]
let mf1h_gm_id = @n.xmf1h.nsg13_lv_pmos[gm]/@n.xmf1h.nsg13_lv_pmos[ids]
let mf1h_gm_gds = @n.xmf1h.nsg13_lv_pmos[gm]/@n.xmf1h.nsg13_lv_pmos[gds]
let mf1h_vdsat = @n.xmf1h.nsg13_lv_pmos[vdss]
let mf1h_vgs = @n.xmf1h.nsg13_lv_pmos[vgs]
print mf1h_id_ua mf1h_gm_id mf1h_gm_gds mf1h_vdsat mf1h_vgs
let mn1_id_ua = 1e6*@n.xmn1.nsg13_lv_nmos[ids]
let mn1_gm_id = @n.xmn1.nsg13_lv_nmos[gm]/@n.xmn1.nsg13_lv_nmos[ids]
let mn1_gm_gds = @n.xmn1.nsg13_lv_nmos[gm]/@n.xmn1.nsg13_lv_nmos[gds]
let mn1_vdsat = @n.xmn1.nsg13_lv_nmos[vdss]
let mn1_vgs = @n.xmn1.nsg13_lv_nmos[vgs]
print mn1_id_ua mn1_gm_id mn1_gm_gds mn1_vdsat mn1_vgs
let mc1_id_ua = 1e6*@n.xmc1.nsg13_lv_nmos[ids]
let mc1_gm_id = @n.xmc1.nsg13_lv_nmos[gm]/@n.xmc1.nsg13_lv_nmos[ids]
let mc1_gm_gds = @n.xmc1.nsg13_lv_nmos[gm]/@n.xmc1.nsg13_lv_nmos[gds]
let mc1_vdsat = @n.xmc1.nsg13_lv_nmos[vdss]
let mc1_vgs = @n.xmc1.nsg13_lv_nmos[vgs]
print mc1_id_ua mc1_gm_id mc1_gm_gds mc1_vdsat mc1_vgs
let mp1_id_ua = 1e6*@n.xmp1.nsg13_lv_pmos[ids]
let mp1_gm_id = @n.xmp1.nsg13_lv_pmos[gm]/@n.xmp1.nsg13_lv_pmos[ids]
let mp1_gm_gds = @n.xmp1.nsg13_lv_pmos[gm]/@n.xmp1.nsg13_lv_pmos[gds]
let mp1_vdsat = @n.xmp1.nsg13_lv_pmos[vdss]
let mp1_vgs = @n.xmp1.nsg13_lv_pmos[vgs]
print mp1_id_ua mp1_gm_id mp1_gm_gds mp1_vdsat mp1_vgs
let mp3_id_ua = 1e6*@n.xmp3.nsg13_lv_pmos[ids]
let mp3_gm_id = @n.xmp3.nsg13_lv_pmos[gm]/@n.xmp3.nsg13_lv_pmos[ids]
let mp3_gm_gds = @n.xmp3.nsg13_lv_pmos[gm]/@n.xmp3.nsg13_lv_pmos[gds]
let mp3_vdsat = @n.xmp3.nsg13_lv_pmos[vdss]
let mp3_vgs = @n.xmp3.nsg13_lv_pmos[vgs]
print mp3_id_ua mp3_gm_id mp3_gm_gds mp3_vdsat mp3_vgs
let mb5_id_ua = 1e6*@n.xmb5.nsg13_lv_nmos[ids]
let mb5_gm_id = @n.xmb5.nsg13_lv_nmos[gm]/@n.xmb5.nsg13_lv_nmos[ids]
let mb5_gm_gds = @n.xmb5.nsg13_lv_nmos[gm]/@n.xmb5.nsg13_lv_nmos[gds]
let mb5_vdsat = @n.xmb5.nsg13_lv_nmos[vdss]
let mb5_vgs = @n.xmb5.nsg13_lv_nmos[vgs]
print mb5_id_ua mb5_gm_id mb5_gm_gds mb5_vdsat mb5_vgs

* integrator load and passives at this corner
let fs = 1e6
let cs_drawn = 8e-15
let r = 110000
let cload = 1.2188e-12
let cggf = 3.4e-14

* transconductances and output resistance
let gmi = @n.xmi1.nsg13_lv_pmos[gm]
let gmf = @n.xmf1.nsg13_lv_pmos[gm]
let gmf_halved = @n.xmf1h.nsg13_lv_pmos[gm]
let gds_fold = @n.xmn1.nsg13_lv_nmos[gds] + @n.xmi1.nsg13_lv_pmos[gds] + @n.xmf1.nsg13_lv_pmos[gds]
let gm_cn = @n.xmc1.nsg13_lv_nmos[gm] + @n.xmc1.nsg13_lv_nmos[gmb]
let gds_cn = @n.xmc1.nsg13_lv_nmos[gds]
let gm_cp = @n.xmp3.nsg13_lv_pmos[gm] + @n.xmp3.nsg13_lv_pmos[gmb]
let rn = (1 + gm_cn/gds_cn)/gds_fold
let rp = (1 + gm_cp/@n.xmp3.nsg13_lv_pmos[gds])/@n.xmp1.nsg13_lv_pmos[gds]
let rout_dda = 1/(1/rn + 1/rp)
let rout = 1/(1/rout_dda + fs*cs_drawn)
let gmi_us = 1e6*gmi
let gmf_us = 1e6*gmf
let gmf_halved_us = 1e6*gmf_halved
let n_ratio = gmi/gmf
let rn_mohm = 1e-6*rn
let rp_mohm = 1e-6*rp
let rout_dda_mohm = 1e-6*rout_dda
let rout_mohm = 1e-6*rout
let ai_db = db(gmi*rout)
let af_db = db(gmf*rout)
print gmi_us gmf_us gmf_halved_us n_ratio rn_mohm rp_mohm rout_dda_mohm rout_mohm ai_db af_db

* Loop crossing: the feedback current, less the share lost in the folding
* node, flows into R in parallel with the output and replica capacitance.
let rin_cn = (1 + r*gds_cn)/gm_cn
let split = 1/(1 + rin_cn*gds_fold)
let ctotal = cload + cggf + @n.xmc1.nsg13_lv_nmos[cdd] + @n.xmp3.nsg13_lv_pmos[cdd]
let loop_mid = split*gmf*r
let loop_mid_halved = split*gmf_halved*r
let ugf_mhz = 1e-6*sqrt(max(loop_mid^2 - 1, 0))/(2*pi*r*ctotal)
let ugf_halved_mhz = 1e-6*sqrt(max(loop_mid_halved^2 - 1, 0))/(2*pi*r*ctotal)
print split loop_mid loop_mid_halved ugf_mhz ugf_halved_mhz
.endc

.end
