* =============================================================================
* ripple_supply.sp   power-up, then square supply ripple from t_on
* =============================================================================
* The part powers up at the ripple's mean supply, which keeps the ripple
* inside 2.7 to 3.6 V, and a square wave of zero mean starts at t_on. The
* deck sets ripple_hz first.
.param ripple_pp  = 0.3
.param edge       = 2n
.param t_on       = 150u
.param t_ripple   = {max(25u, 10 / ripple_hz)}
.param t_end      = {t_on + t_ripple}
.param supply_mid = {min(max(vdd, 2.7 + ripple_pp / 2), 3.6 - ripple_pp / 2)}

Vsupply base 0 pwl(0 0 10u {supply_mid})
Vsquare step base pulse(0 {ripple_pp} {t_on} {edge} {edge} {0.5 / ripple_hz - edge} {1 / ripple_hz})
Voffset supply step pwl(0 0 {t_on} 0 {t_on + edge} {-ripple_pp / 2})
Rsupply supply vdd 2
