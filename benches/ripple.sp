pentatrim ripple: mean Vref under square supply ripple
* =============================================================================
* ripple.sp   shift of mean Vref under 300 mVpp of square supply ripple
* =============================================================================
* The supply of common/ripple_supply.sp powers the part up and ripples it
* from t_on. The mean is read at vbg: in the periodic steady state no DC
* current flows through R_f, so the means of vbg and vref are equal, and vbg
* settles with the loop alone rather than with the output filter as well.
.include ../cells/pentatrim.spice
.include common/pins.sp

.param ripple_hz = 1e6
.include common/ripple_supply.sp

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim

.tran 0.5u {t_end} 0 0.5u uic

.control
set filetype=ascii
save v(xdut.vbg) v(vref) v(supply)
run
write ripple.raw v(xdut.vbg) v(vref) v(supply)
.endc
.end
