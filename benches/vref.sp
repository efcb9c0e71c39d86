pentatrim vref: untrimmed output and supply current at mid code
* =============================================================================
* vref.sp   untrimmed Vref and supply current at code 16
* =============================================================================
.include ../cells/pentatrim.spice
.include common/pins.sp

* -----------------------------------------------------------------------------
* Supply, a 10 us ramp through 2 ohm
* -----------------------------------------------------------------------------
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 2

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim

.tran 1u 200u 0 0.5u uic

.control
set filetype=ascii
run
write vref.raw v(vref) i(vsupply)
.endc
.end
