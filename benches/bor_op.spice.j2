* bor_op: static supply current of the monitor at the row's supply
* Written by {{ generator }} from {{ source }} and benches/bor_op.spice.j2.

* The supply rises from 0 V with every node at 0 V and then holds, so that the
* monitor settles in the state that a power-up reaches. A plain .op can land
* in the zero-current state of the core or the bias, and does not always
* converge.
Vdd vdd 0 pwl(0 0 200u {vdd})
Vss vss 0 0
Xdut vdd vss por_n brownout

.options method=gear reltol=1e-4 trtol=1
.tran 1u 400u 0 0.5u uic

.control
set num_threads=1
run
meas tran idd_a avg i(vdd) from=350u to=400u
let idd_ua = -1e6*idd_a
print idd_ua
.endc

.end
