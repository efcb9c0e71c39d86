error_amp_loop.sp  error amplifier in the bandgap core, loop broken at the gate line
* =============================================================================
* error_amp_loop.sp   return ratio of the reference loop, Tian's method
* =============================================================================

.include ../cells/pentatrim.spice
.include ../cells/bandgap_core.spice
.include ../cells/bandgap_core_units.spice
.include ../cells/error_amp.spice

* -----------------------------------------------------------------------------
* Core, divider and amplifier
* -----------------------------------------------------------------------------
.param alpha = 0.854
Vdd    vdd   0     dc {vdd} ac 0
Xcore  vdd   0     gate  x  y  z  vbg  ibias  bandgap_core
Rdiv1  x     tap   {400e3*(1 - alpha)}
Rdiv2  tap   z     {400e3*alpha}
Xamp   vdd   0     y  tap  out  ibias  vdd  0  error_amp

* -----------------------------------------------------------------------------
* Stability probe
* -----------------------------------------------------------------------------
* Vprobe runs from the gate line to the amplifier output and Iprobe pushes
* current into the gate line.
Vprobe gate  out   dc 0 ac 1
Iprobe 0     gate  dc 0 ac 0

* -----------------------------------------------------------------------------
* Working point
* -----------------------------------------------------------------------------
* There is no start-up circuit, so the operating point rests on a nodeset.
* Newton from fixed typical values lands in the zero-current state at some
* corners, so the control block first solves with the helper amplifier Bhelp
* holding the gate line (that circuit has no zero-current state), copies the
* solution into the ns_ values and solves again with Bhelp switched off
* (output 0 behind 1e15 ohm). Every figure comes from the second solution.
.param help      = 1
.param ns_gate   = {vdd - 1.14}
.param ns_out    = {vdd - 1.14}
.param ns_x      = 0.6
.param ns_y      = 0.575
.param ns_tap    = 0.575
.param ns_z      = 0.545
.param ns_vbg    = 1.2
.param ns_ibias  = 0.97
.param ns_vcas   = {vdd - 1.5}
.param ns_d1     = {vdd - 0.45}
.param ns_d2     = {vdd - 0.45}
.param ns_d3     = {vdd - 0.45}
.param ns_d4     = {vdd - 0.45}
.param ns_d5     = 0.9
.param ns_tail   = 1.2
.param ns_fold1  = 0.68
.param ns_fold2  = 0.68
.param ns_stack  = 0.66
.param ns_vcn    = 1.49
.param ns_vcp    = {vdd - 1.6}
.param ns_vbp    = {vdd - 0.87}
.param ns_mirror = {vdd - 1.17}
.param ns_load1  = {vdd - 0.57}
.param ns_load2  = {vdd - 0.57}

.nodeset v(gate)={ns_gate} v(out)={ns_out} v(x)={ns_x} v(y)={ns_y}
.nodeset v(tap)={ns_tap} v(z)={ns_z} v(vbg)={ns_vbg} v(ibias)={ns_ibias}
.nodeset v(xcore.vcas)={ns_vcas} v(xcore.d1)={ns_d1} v(xcore.d2)={ns_d2}
.nodeset v(xcore.d3)={ns_d3} v(xcore.d4)={ns_d4} v(xcore.d5)={ns_d5}
.nodeset v(xamp.tail)={ns_tail} v(xamp.fold1)={ns_fold1}
.nodeset v(xamp.fold2)={ns_fold2} v(xamp.stack)={ns_stack}
.nodeset v(xamp.vcn)={ns_vcn} v(xamp.vcp)={ns_vcp} v(xamp.vbp)={ns_vbp}
.nodeset v(xamp.mirror)={ns_mirror} v(xamp.load1)={ns_load1}
.nodeset v(xamp.load2)={ns_load2}

* The helper's gain of 1e4 is bounded to the rails by the tanh. Unbounded,
* its first solution at ff, -40 C, 2.7 V put the gate line at 12.6 kV.
Bhelp  assist 0     V = {help*vdd/2}*(1 + tanh({2e4/vdd}*(v(y) - v(tap))))
Rhelp  assist gate  {help ? 1 : 1e15}

.control
* --- first solution, gate line held by Bhelp
op
foreach node gate out x y tap z vbg ibias
  let value = v($node)
  alterparam ns_$node = $&value
end
foreach node vcas d1 d2 d3 d4 d5
  let value = v(xcore.$node)
  alterparam ns_$node = $&value
end
foreach node tail fold1 fold2 stack vcn vcp vbp mirror load1 load2
  let value = v(xamp.$node)
  alterparam ns_$node = $&value
end
alterparam help = 0
reset

* --- working point
op
let vbg = v(vbg)
let idd_ua = -i(vdd)*1e6
let gate_below_vdd_v = v(vdd) - v(gate)
let y_minus_tap_uv = (v(y) - v(tap))*1e6
echo "vbg = $&vbg"
echo "idd_ua = $&idd_ua"
echo "gate_below_vdd_v = $&gate_below_vdd_v"
echo "y_minus_tap_uv = $&y_minus_tap_uv"
.include common/amp_margins.sp

* --- probe runs, voltage then current
ac dec 20 1m 1g
set voltage_run = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1m 1g
set current_run = $curplot

* --- return ratio
* A and B are v(gate) and i(vprobe) of the voltage run, C and D the same of
* the current run. The names carry a prefix because c is the speed of light.
let tian_a = {$voltage_run}.v(gate)
let tian_b = {$voltage_run}.i(vprobe)
let tian_c = {$current_run}.v(gate)
let tian_d = {$current_run}.i(vprobe)
let k = 2*(tian_b*tian_c - tian_a*tian_d) + tian_a + tian_d
let loop_gain = k/(1 - k)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_phase find loop_phase at=unity_hz
let pm_deg = 180 + unity_phase
let unity_mhz = unity_hz/1e6
let loop_dc_db = loop_db[0]
echo "pm_deg = $&pm_deg"
echo "unity_mhz = $&unity_mhz"
echo "loop_dc_db = $&loop_dc_db"

* --- supply rejection at vbg, no output filter
alter iprobe acmag=0
alter vdd acmag=1
ac dec 20 1m 1g
let psr = db(v(vbg))
meas ac psr_dc_db find psr at=1m
meas ac psr_band_db max psr from=1k to=100meg
meas ac psr_to_10meg_db max psr from=1k to=10meg
echo "psr_dc_db = $&psr_dc_db"
echo "psr_band_db = $&psr_band_db"
echo "psr_to_10meg_db = $&psr_to_10meg_db"
.endc

.end
