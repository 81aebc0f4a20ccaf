* bor_op: static supply current of the monitor at the row's supply
* Written by {{ generator }} from {{ source }} and benches/bor_op.spice.j2.

Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut vdd vss por_n brownout

.control
set num_threads=1
op
let idd_ua = -1e6*i(vdd)
print idd_ua
.endc

.end
