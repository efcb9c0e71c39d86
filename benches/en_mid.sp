pentatrim en_mid: en held at mid-supply through 1 Mohm
* =============================================================================
* en_mid.sp   state and supply current with en at mid-supply through 1 Mohm
* =============================================================================
* An undriven en line at half the supply, through 1 Mohm, during and after
* the power-up. The keeper of the en input lifts it, so the part must come
* up enabled.
.include ../cells/pentatrim.spice
.include common/pins.sp

Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 2

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim

.control
set filetype=ascii
alterparam enable = 0.5
alterparam en_drive = 1e6
reset
tran 1u 250u 0 0.5u uic
write en_mid.raw v(vref) i(vsupply) v(en)
.endc
.end
