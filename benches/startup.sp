pentatrim startup: settling after a supply ramp from 0 V
* =============================================================================
* startup.sp   Vref settling after a supply ramp from 0 V
* =============================================================================
.include ../cells/pentatrim.spice
.include common/pins.sp

* -----------------------------------------------------------------------------
* Supply ramp through 2 ohm
* -----------------------------------------------------------------------------
* Every node starts discharged (uic). The maximum step of 200 ns resolves the
* 1 ms ramp in 5,000 steps and the 10 us ramp in 50. The stress figures are
* read from all nodes at every time step the solver took, without resampling,
* so that a spike one step wide cannot fall between samples. The time is counted
* from the rail reaching 2.7 V at the source, ahead of its 2 ohm, because at
* a 2.7 V corner the pin itself stays a few microvolts short of it.
.param tramp = 10u
Vsupply supply 0 pwl(0 0 {tramp} {vdd})
Rsupply supply vdd 2

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim

.tran 1u {tramp + 250u} 0 0.2u uic

.control
set filetype=ascii
* The fast-settle timer runs at half its length, shorter than at any corner,
* because a timer that ends early leaves the rest of the settling to the slow
* output pole.
alter @c.xdut.xstart.xct.c1[scale] = 0.5
run
write startup.raw v(vref) v(supply)
write stress.raw all
.endc
.end
