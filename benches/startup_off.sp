pentatrim startup_off: start from the zero-current state at full supply
* =============================================================================
* startup_off.sp   settling from the zero-current state at a steady supply
* =============================================================================
* The supply is at its full value from the start. The operating point is
* solved with the gate line and the cascode bias held at vdd and the start-up
* chain at its released levels (sense at vss) with the replica off and the
* trickle bias near its level, and the holds are let go at the first step.
* That is the zero-current state a supply dip can leave, with every other node
* where leakage puts it (the amplifier's tail and folding nodes float up to
* near vdd). No ramp couples charge in, so only the start-up can lift the part.
*
* uic is not used. It would start the MIM inner nodes and the amplifier's bias
* lines at 0 V, a state with the tail source fully on that no supply history
* leaves. The waking amplifier drags its inputs below ground for a few
* microseconds, and a maximum step of 0.1 us keeps the solver through it.
.include ../cells/pentatrim.spice
.include common/pins.sp

Vsupply supply 0 dc {vdd}
Rsupply supply vdd 2

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim

.ic v(vdd)={vdd} v(supply)={vdd}
.ic v(xdut.gate)={vdd}
.ic v(xdut.xcore.vcas)={vdd}
.ic v(xdut.xstart.sense)=0 v(xdut.xstart.hold)={vdd} v(xdut.xstart.kick)=0
.ic v(xdut.xstart.done)={vdd} v(xdut.xstart.diode)={vdd}
.ic v(xdut.xstart.trickle1)={vdd - 1}
.tran 1u 200u 0 0.1u

.control
set filetype=ascii
* The fast-settle timer runs at half its length, shorter than at any corner,
* because a timer that ends early leaves the rest of the settling to the slow
* output pole.
alter @c.xdut.xstart.xct.c1[scale] = 0.5
run
write startup_off.raw v(vref) v(supply)
.endc
.end
