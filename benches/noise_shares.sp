pentatrim noise_shares: output noise power of each block and device
* =============================================================================
* noise_shares.sp   .noise at vref with the share of every device
* =============================================================================
* The circuit and working state of the noise bench. The summary (one point
* a decade, 1 Hz to 10 MHz) gives each generator's noise integrated over the
* run, and measure noise_shares sums them by device and by block.
.include ../cells/pentatrim.spice
.include common/pins.sp
.include common/state.sp

Vsupply supply 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
Rsupply supply vdd 2

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim

.control
set filetype=ascii
.include common/settle.sp
op
if abs(v(vref) - 1.2) gt 0.036
  echo "Error: the operating point is not the working state"
end
noise v(vref) vsupply dec 10 1 10meg 1
setplot noise2
print all > noise_shares.txt
.endc
.end
