* ramp_return: the monitor powers up, the supply drops to 0 V in 1 us, stays
* off for toff and comes back to vdd in 20 us
* Written by {{ generator }} from {{ source }} and benches/ramp_return.spice.j2.

.param toff=5e-6
.param tdrop=70u

* Every node starts at 0 V with no current. The fast ramp and a hold of 20 us
* leave the state that a running monitor keeps when its supply fails; a hold
* until 350 us gave the same release within 0.1 mV.
Vdd vdd 0 pwl(0 0 50u {vdd} {tdrop} {vdd} {tdrop+1u} 0 {tdrop+1u+toff} 0 {tdrop+21u+toff} {vdd})
Vss vss 0 0
Xdut vdd vss por_n brownout

* por_n drives a kit buffer and 10 fF of wiring
.include {{ stdcells }}
Xload load por_n vdd vss sg13g2_buf_1
Cload por_n vss 10f

* The solver settings of the ramp bench. A step of at most 40 ns is 2.6 mV of
* the return; 20 ns moved the release by less than 0.4 mV and took about
* half as long again.
.options method=gear reltol=1e-4 trtol=1
.tran 40n {tdrop+31u+toff} 0 40n uic

.control
set num_threads=1
save v(vdd) v(por_n)
run
set wr_singlescale
set wr_vecnames
wrdata ramp_return_wave.txt v(vdd) v(por_n)
.endc

.end
