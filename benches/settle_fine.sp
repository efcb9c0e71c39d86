pentatrim settle_fine: fine settling after a 10 us supply ramp
* =============================================================================
* settle_fine.sp   Vref settling to 0.1% after a 10 us supply ramp
* =============================================================================
.include ../cells/pentatrim.spice
.include common/pins.sp

* -----------------------------------------------------------------------------
* Supply ramp through 2 ohm
* -----------------------------------------------------------------------------
* Every node starts discharged (uic). The run goes on 200 us past the 200 us
* of the row, so the last sample, which the measure takes as final, lies well
* after the fast-settle timer and the slow pole of the filter.
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 2

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim

.tran 1u 410u 0 0.5u uic

.control
set filetype=ascii
run
write settle_fine.raw v(vref) v(supply) v(xdut.vbg) v(xdut.fast)
.endc
.end
