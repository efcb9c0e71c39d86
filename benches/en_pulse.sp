pentatrim en_pulse: recovery from a 2 us en low pulse
* =============================================================================
* en_pulse.sp   settling and peak of Vref after a 2 us en low pulse
* =============================================================================
* The part powers up on a 10 us ramp and has settled by 150 us, when en is
* driven low for 2 us. Settling and the peak are read from the end of the
* pulse. The stress figures are read from all nodes resampled at the 1 us
* print step, unlike startup.sp, so they can step over an excursion shorter
* than that at an edge of en; no row holds them.
.include ../cells/pentatrim.spice
.include common/pins.sp

Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 2

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim

.control
set filetype=ascii
alterparam en_low = 150e-6
alterparam en_high = 152e-6
reset
tran 1u 302u 0 0.1u uic
meas tran vref_before find v(vref) at=150e-6
if abs(vref_before - 1.2) gt 0.036
  echo "Error: Vref has not settled when the pulse starts"
end
write en_pulse.raw v(vref) v(supply)
linearize
write stress.raw all
.endc
.end
