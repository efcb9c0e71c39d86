pentatrim psr: supply rejection from DC to 1 GHz
* =============================================================================
* psr.sp   supply rejection at code 16
* =============================================================================
.include ../cells/pentatrim.spice
.include common/pins.sp
.include common/state.sp

* -----------------------------------------------------------------------------
* Supply with its AC source, through 2 ohm
* -----------------------------------------------------------------------------
Vsupply supply 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
Rsupply supply vdd 2

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim

* The AC analysis solves its own operating point, which at slow_cold takes
* gmin stepping, so a separate op would solve it twice. keepopinfo leaves the
* AC analysis's operating point as the plot before the AC plot.
.option keepopinfo

.control
set filetype=ascii
.include common/settle.sp
ac dec 20 0.1 1g
setplot previous
if abs(v(vref) - 1.2) gt 0.036
  echo "Error: the operating point is not the working state"
end
write psr_op.raw all
setplot next
write psr.raw v(vref) v(vdd)
.endc
.end
