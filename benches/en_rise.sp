pentatrim en_rise: start-up when en rises at a steady supply
* =============================================================================
* en_rise.sp   settling and peak of Vref after en rises
* =============================================================================
* The operating point is solved with en low, the state of a disabled part at
* full supply, and en rises at 5 us. The part must then start as from the
* zero-current state. The stress figures are read from all nodes resampled
* at the 1 us print step, unlike startup.sp, so they can step over an
* excursion shorter than that at an edge of en; no row holds them.
.include ../cells/pentatrim.spice
.include common/pins.sp

Vsupply supply 0 dc {vdd}
Rsupply supply vdd 2

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim

.control
set filetype=ascii
alterparam enable = 0
alterparam en_low = 1e-6
alterparam en_high = 5e-6
reset
tran 1u 155u 0 0.1u
write en_rise.raw v(vref) v(supply)
linearize
write stress.raw all
.endc
.end
