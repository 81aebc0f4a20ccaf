* ramp: the supply rises from 0 V to vdd in trise, holds for trise/20, and
* falls back towards 0 V in trise
* Written by {{ generator }} from {{ source }} and benches/ramp.spice.j2.

.param trise=2e-3

* Every node starts at 0 V with no current, so each run starts the monitor
Vdd vdd 0 pwl(0 0 {trise} {vdd} {1.05*trise} {vdd} {2.05*trise} 0)
Vss vss 0 0
Xdut vdd vss por_n brownout

* Gear integration, a relative tolerance of 1e-4, a truncation error factor
* of 1 and a step of at most 0.5 us (trise/1000 on the fast ramp). With the
* default tolerances, with KLU or with longer steps, a Newton step at the
* trips returns NaN from the device models and some runs stop with a time
* step too small.
.options method=gear reltol=1e-4 trtol=1

* The run ends with the supply at vdd/20, below the 0.1 V from which the
* output is judged
.tran {trise/500} {2*trise} 0 {min(trise/1000, 0.5e-6)} uic

.control
set num_threads=1
save v(vdd) v(por_n) v(xdut.e2) v(xdut.x) v(xdut.tap)
run
set wr_singlescale
set wr_vecnames
wrdata ramp_wave.txt v(vdd) v(por_n) v(xdut.e2) v(xdut.x) v(xdut.tap)
.endc

.end
