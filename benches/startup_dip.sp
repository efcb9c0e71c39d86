pentatrim startup_dip: peak and settling after a supply dip
* =============================================================================
* startup_dip.sp   peak and settling after a supply dip
* =============================================================================
.include ../cells/pentatrim.spice
.include common/pins.sp
.include common/state.sp

* -----------------------------------------------------------------------------
* Supply dip through 2 ohm
* -----------------------------------------------------------------------------
* The part is powered up once and the last point of that run becomes the
* nodesets, so the dip transient starts from the working state at {vdd}. At
* 20 us the supply falls to {dip} in 1 us, stays there 0.5 us and returns in
* 1 us. Below about 1.8 V the output leg has no headroom and Vref decays
* through the output filter (5 us), so from 1.5 V it returns still charged
* near 1.2 V while the core and the start-up are far from their states.
.param dip     = 1.5
.param settled = 0
.param tdip    = 1
Vsupply supply 0 pwl(0 {settled*vdd} 10u {vdd} {tdip} {vdd} {tdip+1u} {dip}
+ {tdip+1.5u} {dip} {tdip+2.5u} {vdd})
Rsupply supply vdd 2

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim

.control
set filetype=ascii
.include common/settle.sp
alterparam settled = 1
alterparam tdip = 20e-6
reset
tran 0.1u 150u 0 0.1u
if abs(v(vref)[0] - 1.2) gt 0.036
  echo "Error: the dip does not start from the working state"
end
write startup_dip.raw v(vref) v(supply)
.endc
.end
