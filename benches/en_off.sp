pentatrim en_off: supply current and Vref while disabled
* =============================================================================
* en_off.sp   supply current and Vref with en low at a steady supply
* =============================================================================
* The operating point is solved with en low, and the transient shows that
* the part stays there. The supply current includes the en pull-up, which
* flows into the en driver.
.include ../cells/pentatrim.spice
.include common/pins.sp

Vsupply supply 0 dc {vdd}
Rsupply supply vdd 2

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim

.control
set filetype=ascii
alterparam enable = 0
reset
tran 1u 100u 0 1u
write en_off.raw v(vref) i(vsupply)
.endc
.end
