pentatrim ripple: mean Vref under square supply ripple
* =============================================================================
* ripple.sp   shift of mean Vref under 300 mVpp of square supply ripple
* =============================================================================
* The part powers up at the ripple's mean supply, which keeps the ripple
* inside 2.7 to 3.6 V, and the square ripple starts at t_on. The mean is read
* at vbg: in the periodic steady state no DC current flows through R_f, so
* the means of vbg and vref are equal, and vbg settles with the loop alone
* rather than with the output filter as well.
.include ../cells/pentatrim.spice
.include common/pins.sp

.param ripple_hz = 1e6
.param ripple_pp = 0.3
.param edge      = 2n
.param t_on      = 150u
.param t_ripple  = {max(25u, 10 / ripple_hz)}
.param supply_mid = {min(max(vdd, 2.7 + ripple_pp / 2), 3.6 - ripple_pp / 2)}

* -----------------------------------------------------------------------------
* Supply: ramp, then a square wave of zero mean from t_on
* -----------------------------------------------------------------------------
Vsupply base 0 pwl(0 0 10u {supply_mid})
Vsquare step base pulse(0 {ripple_pp} {t_on} {edge} {edge} {0.5 / ripple_hz - edge} {1 / ripple_hz})
Voffset supply step pwl(0 0 {t_on} 0 {t_on + edge} {-ripple_pp / 2})
Rsupply supply vdd 2

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim

.tran 0.5u {t_on + t_ripple} 0 0.5u uic

.control
set filetype=ascii
save v(xdut.vbg) v(vref) v(supply)
run
write ripple.raw v(xdut.vbg) v(vref) v(supply)
.endc
.end
