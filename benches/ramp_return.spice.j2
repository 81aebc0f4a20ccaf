* ramp_return: the monitor powers up, the supply drops to 0 V in 1 us, stays
* off for toff and comes back to vdd in 20 us
* Written by {{ generator }} from {{ source }} and benches/ramp_return.spice.j2.

.param toff=5e-6
.param tdrop=100u

* Every node starts at 0 V with no current. The fast ramp and a hold of 50 us
* leave the state that a running monitor keeps when its supply fails; a hold
* until 350 us gave the same release within 1 uV.
Vdd vdd 0 pwl(0 0 50u {vdd} {tdrop} {vdd} {tdrop+1u} 0 {tdrop+1u+toff} 0 {tdrop+21u+toff} {vdd})
Vss vss 0 0
Xdut vdd vss por_n brownout

* por_n drives a kit buffer and 10 fF of wiring
.include {{ stdcells }}
Xload load por_n vdd vss sg13g2_buf_1
Cload por_n vss 10f

* The solver settings of the ramp bench. A step of at most 20 ns is 1.3 mV of
* the return, as 50 ns is of the fast ramp.
.options method=gear reltol=1e-4 trtol=1
.tran 20n {tdrop+41u+toff} 0 20n uic

.control
set num_threads=1
save v(vdd) v(por_n)
run
set wr_singlescale
set wr_vecnames
wrdata ramp_return_wave.txt v(vdd) v(por_n)
.endc

.end
