pentatrim noise: output noise from 1 Hz to 5 MHz
* =============================================================================
* noise.sp   output noise density at vref, and an rppd noise check
* =============================================================================
.include ../cells/pentatrim.spice
.include common/pins.sp
.include common/state.sp

Vsupply supply 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
Rsupply supply vdd 2

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim

* -----------------------------------------------------------------------------
* rppd check resistor
* -----------------------------------------------------------------------------
* One unit of the core's resistor, fed by an AC current source with no DC, so
* its noise density must equal sqrt(4kTR) if the model makes thermal noise.
Icheck 0 check dc 0 ac 1
XRcheck check 0 0 rppd w=1u l=19.4u

.control
set filetype=ascii
.include common/settle.sp
op
if abs(v(vref) - 1.2) gt 0.036
  echo "Error: the operating point is not the working state"
end
write noise_op.raw v(vref)
noise v(vref) vsupply dec 20 1 10meg
setplot noise1
write noise.raw onoise_spectrum
ac lin 1 1k 1k
write check_ac.raw v(check)
noise v(check) icheck lin 1 1k 1k
setplot noise3
write check_noise.raw onoise_spectrum
.endc
.end
