pentatrim ripple_nodes: mean shifts of the core nodes under square supply ripple
* =============================================================================
* ripple_nodes.sp   core node means under square supply ripple
* =============================================================================
* The supply of common/ripple_supply.sp. Each node's mean over the last 2 us of
* ripple is compared with its mean over the 20 us before the ripple. x - z is
* dVbe plus the divider drop, and reaches vbg with a gain near R3/R2.
.include ../cells/pentatrim.spice
.include common/pins.sp

.param ripple_hz = 1e7
.include common/ripple_supply.sp

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim

.save v(xdut.vbg) v(xdut.x) v(xdut.y) v(xdut.z) v(xdut.tap)
.tran 0.5u {t_end} 0 0.5u uic

.control
run

* means over the 20 us before the ripple and the last 2 us under it
let t_on  = 150e-6
let t_end = time[length(time) - 1]
let t_from = t_on - 20e-6
let t_last = t_end - 2e-6
meas tran before avg v(xdut.vbg) from=$&t_from to=$&t_on
meas tran after  avg v(xdut.vbg) from=$&t_last to=$&t_end
let vbg_shift_mv = 1e3 * (after - before)
echo "vbg_shift_mv = $&vbg_shift_mv"
meas tran before avg v(xdut.x) from=$&t_from to=$&t_on
meas tran after  avg v(xdut.x) from=$&t_last to=$&t_end
let x_shift_mv = 1e3 * (after - before)
echo "x_shift_mv = $&x_shift_mv"
meas tran before avg v(xdut.y) from=$&t_from to=$&t_on
meas tran after  avg v(xdut.y) from=$&t_last to=$&t_end
let y_shift_mv = 1e3 * (after - before)
echo "y_shift_mv = $&y_shift_mv"
meas tran before avg v(xdut.z) from=$&t_from to=$&t_on
meas tran after  avg v(xdut.z) from=$&t_last to=$&t_end
let z_shift_mv = 1e3 * (after - before)
echo "z_shift_mv = $&z_shift_mv"
meas tran before avg v(xdut.tap) from=$&t_from to=$&t_on
meas tran after  avg v(xdut.tap) from=$&t_last to=$&t_end
let tap_shift_mv = 1e3 * (after - before)
echo "tap_shift_mv = $&tap_shift_mv"
let xz_shift_mv = x_shift_mv - z_shift_mv
echo "x_minus_z_shift_mv = $&xz_shift_mv"
.endc
.end
