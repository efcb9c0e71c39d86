pentatrim end_cap: capacitance of the divider end decoupling
* =============================================================================
* end_cap.sp   capacitance of XMCX and XMCZ
* =============================================================================
* One capacitor of trim_network's end decoupling, on a DC level with an AC
* drive. The levels span x and z over the temperature range, and the corner
* sets the temperature and the capacitor corner.
.include ../cells/pentatrim.spice

Vgate gate 0 dc 0.7 ac 1
XMC gate 0 cap_cmim w=45u l=45u

.control
foreach level 400 550 700 800
  let volts = $level / 1000
  alter vgate dc = $&volts
  ac lin 1 100k 100k
  let cap_pf = -imag(i(vgate)) / (2 * pi * 100e3) * 1e12
  echo "cap_pf_at_mv_$level = $&cap_pf"
end
.endc
.end
