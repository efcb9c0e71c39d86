pentatrim startup_dip: peak and settling after a supply dip
* =============================================================================
* startup_dip.sp   peak and settling after a supply dip
* =============================================================================
.include ../cells/pentatrim.spice
.include common/pins.sp

* -----------------------------------------------------------------------------
* Supply dip through 2 ohm
* -----------------------------------------------------------------------------
* One transient from rest. The supply ramps to {vdd} in 10 us and holds until
* the part has settled, and at 170 us it falls to {dip} in 1 us, stays there
* 0.5 us and returns in 1 us. Below about 1.8 V the output leg has no headroom
* and Vref decays through the output filter (5 us), so from 1.5 V it returns
* still charged near 1.2 V while the core and the start-up are far from their
* states.
* The power-up is run as part of the dip rather than as a separate settling
* run followed by an operating point, because at slow_cold that operating
* point needs 89 s of gmin stepping. Only the last 20 us before the dip and
* what follows it are saved, the same window as a dip started from the
* operating point. Vref is settled by then, but nodes moved only by leakage,
* such as the start-up's leg replica, are still far from their DC values.
.param dip  = 1.5
.param tdip = 170u
Vsupply supply 0 pwl(0 0 10u {vdd} {tdip} {vdd} {tdip+1u} {dip}
+ {tdip+1.5u} {dip} {tdip+2.5u} {vdd})
Rsupply supply vdd 2

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim

.tran 0.1u 300u 150u 0.1u uic

* -----------------------------------------------------------------------------
* Run and state before the dip
* -----------------------------------------------------------------------------
* Vref must sit at the working state and stay within 10 uV over the 20 us
* before the dip, or the dip would not start from a settled part.
.control
set filetype=ascii
* The fast-settle timer runs at half its length, shorter than at any corner,
* because a timer that ends early leaves the rest of the settling to the slow
* output pole.
alter @c.xdut.xstart.xct.c1[scale] = 0.5
run
meas tran hold_low min v(vref) from=150u to=170u
meas tran hold_high max v(vref) from=150u to=170u
if abs(hold_high - 1.2) gt 0.036
  echo "Error: the dip does not start from the working state"
end
if hold_high - hold_low gt 10u
  echo "Error: Vref still moves before the dip"
end
write startup_dip.raw v(vref) v(supply)
.endc
.end
