pentatrim idd: supply current after settling
* =============================================================================
* idd.sp   supply current at code 16 after settling
* =============================================================================
.include ../cells/pentatrim.spice
.include common/pins.sp

Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 2

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim

* 400 us leaves 250 us after the 1% settling point before the current is read
.tran 1u 400u 0 0.5u uic

.control
set filetype=ascii
run
write idd.raw v(vref) i(vsupply)
.endc
.end
