* bor_cmp: gain, unity-gain frequency and noise of the comparator's first stage below the rising trip
* Written by {{ generator }} from {{ source }} and benches/bor_cmp.spice.j2.

* The bench servo holds the supply where the preamplifier's output sits at
* 0.5 V, which lies below the rising trip (y is near 0.3 V when z turns). The
* inductor passes only that DC level and the capacitor only the AC test signal.
Bservo servo 0 V = 1.13 + 0.3*tanh(20*(v(xdut.y) - 0.5))
Lservo servo vdd 1e9
Cac vdd ac 1
Vac ac 0 dc 0 ac 1
Vss vss 0 0
Xdut vdd vss por_n brownout
.nodeset v(xdut.y)=0.5

.control
set num_threads=1
op
print v(vdd) v(xdut.y)

* Gain from Q3's base (the tap) to the preamplifier's output
ac dec 20 1 1e9
let gain = abs(v(xdut.y)/v(xdut.tap))
meas ac gain_low find gain at=10
let gain_db = db(gain_low)
print gain_db
meas ac ugf_hz when gain=1 fall=1

* Noise at the input, referred to the supply, from 1 Hz to 10 MHz
noise v(xdut.y) vac dec 20 1 10e6
setplot noise2
let noise_uv = 1e6*inoise_total
print noise_uv
.endc

.end
