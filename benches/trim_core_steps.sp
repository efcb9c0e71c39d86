trim_network in the bandgap core, Vref of all 32 codes
* =============================================================================
* trim_core_steps.sp   Vref steps of the trim network in the core
* =============================================================================

.include ../cells/pentatrim.spice
.include ../cells/bandgap_core.spice
.include ../cells/bandgap_core_units.spice
.include ../cells/trim_network.spice

* -----------------------------------------------------------------------------
* Core, trim network and ideal amplifier
* -----------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vib   ibias 0 0.9
Xcore vdd 0 gate x y z vbg ibias bandgap_core
Xtrim vdd 0 x z tap trim4 trim3 trim2 trim1 trim0 0 trim_network
* The gate line draws no DC current, so Ramp leaves the gain at 1e4. It lets
* the node set hold the gate while the amplifier output is still far off.
Eamp  amp   0 y tap 1e4
Ramp  amp   gate 1meg

* -----------------------------------------------------------------------------
* Pins
* -----------------------------------------------------------------------------
* Every code is its own operating point, with the pins at the rails.
.param code = 16
.param bit0 = {floor(code + 0.5) - 2 * floor((code + 0.5) / 2)}
.param bit1 = {floor((code + 0.5) / 2) - 2 * floor((code + 0.5) / 4)}
.param bit2 = {floor((code + 0.5) / 4) - 2 * floor((code + 0.5) / 8)}
.param bit3 = {floor((code + 0.5) / 8) - 2 * floor((code + 0.5) / 16)}
.param bit4 = {floor((code + 0.5) / 16) - 2 * floor((code + 0.5) / 32)}
V0 trim0 0 {vdd * bit0}
V1 trim1 0 {vdd * bit1}
V2 trim2 0 {vdd * bit2}
V3 trim3 0 {vdd * bit3}
V4 trim4 0 {vdd * bit4}

* The switch drivers start at the code's levels. With every switch gate at
* 0 V in the first guess the tap floats and the operating point can fail.
.nodeset v(gate)={vdd-1.15} v(x)=0.6 v(y)=0.575 v(z)=0.545
.nodeset v(xtrim.sel0)={vdd*bit0} v(xtrim.sel0_b)={vdd*(1-bit0)}
.nodeset v(xtrim.sel1)={vdd*bit1} v(xtrim.sel1_b)={vdd*(1-bit1)}
.nodeset v(xtrim.sel2)={vdd*bit2} v(xtrim.sel2_b)={vdd*(1-bit2)}
.nodeset v(xtrim.sel3)={vdd*bit3} v(xtrim.sel3_b)={vdd*(1-bit3)}
.nodeset v(xtrim.sel4)={vdd*bit4} v(xtrim.sel4_b)={vdd*(1-bit4)}

* A step must be read to a few uV. With reltol=1e-4 the operating points of
* neighbouring codes can land 60 uV apart, so this bench tightens it.
.option reltol=1e-6

.control
setplot const
let vref = vector(32)
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let const.vref[k] = v(vbg)
  let k = k + 1
end
setplot const

let middle = vref[16]
let steps = (vref[1,31] - vref[0,30]) / middle * 100
let span_pct = (vref[31] - vref[0]) / middle * 100
let step_max_pct = maximum(steps)
let step_min_pct = minimum(steps)

let k = 0
while k < 32
  let value = vref[k]
  echo "vref_$&k = $&value"
  let k = k + 1
end
let k = 0
while k < 31
  let value = steps[k]
  echo "step_pct_$&k = $&value"
  let k = k + 1
end
echo "span_pct = $&span_pct"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
.endc

.end
