trim_network taps, all 32 codes in one transient
* =============================================================================
* trim_network_taps.sp   tap voltages of the trim network alone
* =============================================================================

.include ../cells/pentatrim.spice
.include ../cells/trim_network.spice

* -----------------------------------------------------------------------------
* Working point and pins
* -----------------------------------------------------------------------------
* top and bottom sit at the typical x and z of the core. Each pin is a pulse
* source behind 10 kohm, so code k is held from k*period to (k+1)*period.
* Each code is held for 50 us, so the recovery of the filtered driver rail
* after a code change is part of the reading.
.param period = 50u
.param edge   = 100n
.param vtop   = 0.60
.param vbot   = 0.55

Vdd     vdd    0  {vdd}
Vtop    top    0  {vtop}
Vbottom bottom 0  {vbot}

V0 drive0 0 pulse(0 {vdd} {1*period}  {edge} {edge} {1*period-edge}  {2*period})
V1 drive1 0 pulse(0 {vdd} {2*period}  {edge} {edge} {2*period-edge}  {4*period})
V2 drive2 0 pulse(0 {vdd} {4*period}  {edge} {edge} {4*period-edge}  {8*period})
V3 drive3 0 pulse(0 {vdd} {8*period}  {edge} {edge} {8*period-edge}  {16*period})
V4 drive4 0 pulse(0 {vdd} {16*period} {edge} {edge} {16*period-edge} {32*period})
R0 drive0 trim0 10k
R1 drive1 trim1 10k
R2 drive2 trim2 10k
R3 drive3 trim3 10k
R4 drive4 trim4 10k

Xtrim vdd 0 top bottom tap trim4 trim3 trim2 trim1 trim0 0 trim_network

* -----------------------------------------------------------------------------
* Codes 0 to 31
* -----------------------------------------------------------------------------
* Each code is read at 90% of its window. linearize puts a sample every
* period/100, so code k is sample 100*k + 90.
.tran 0.5u 1.6m

.control
run
linearize v(tap) v(top) v(bottom) vdd#branch
let alpha = (v(tap) - v(bottom)) / (v(top) - v(bottom))
let code_alpha = vector(32)
let k = 0
while k < 32
  let code_alpha[k] = alpha[100 * k + 90]
  let k = k + 1
end
let steps = code_alpha[1,31] - code_alpha[0,30]
let mean_step = (code_alpha[31] - code_alpha[0]) / 31
let step_max_rel = maximum(steps) / mean_step
let step_min_rel = minimum(steps) / mean_step

let tap_v_00 = v(tap)[90]
let tap_v_15 = v(tap)[1590]
let tap_v_16 = v(tap)[1690]
let tap_v_31 = v(tap)[3190]
let alpha_00 = code_alpha[0]
let alpha_15 = code_alpha[15]
let alpha_16 = code_alpha[16]
let alpha_31 = code_alpha[31]
let idd_ua = -vdd#branch[1690] * 1e6

echo "tap_v_00 = $&tap_v_00"
echo "tap_v_15 = $&tap_v_15"
echo "tap_v_16 = $&tap_v_16"
echo "tap_v_31 = $&tap_v_31"
echo "alpha_00 = $&alpha_00"
echo "alpha_15 = $&alpha_15"
echo "alpha_16 = $&alpha_16"
echo "alpha_31 = $&alpha_31"
echo "step_max_rel = $&step_max_rel"
echo "step_min_rel = $&step_min_rel"
echo "idd_ua = $&idd_ua"
.endc

.end
