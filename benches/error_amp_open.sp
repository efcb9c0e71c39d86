error_amp_open.sp  error amplifier alone, open loop at the corner's working point
* =============================================================================
* error_amp_open.sp   open-loop gain, supply gain, offset and noise
* =============================================================================

.include ../cells/pentatrim.spice
.include ../cells/error_amp.spice

* -----------------------------------------------------------------------------
* Working point of the corner
* -----------------------------------------------------------------------------
* Input common mode and ibias follow the core at tt with the loop closed
* (error_amp_loop at -40, 27 and 125 C), fitted to temperature because the
* deck receives only .temp and vdd. The gate-line target is the VSG of a
* diode-connected copy of a mirror leg at the leg current, so it also follows
* the process corner (within 0.02 V of the core's gate line).
Vdd    vdd    0      dc {vdd} ac 0
Bcm    cm     0      V = 0.586 - 1.61m*(temper - 27)
Bbias  0      ibias  I = 3.90u - 0.63n*(temper - 27)
Vrep   rep    0      dc {vdd}
Brep   target 0      I = 3.90u - 0.63n*(temper - 27)
XMrep  target target rep rep sg13_hv_pmos w=28u l=20u ng=2

* -----------------------------------------------------------------------------
* Amplifier and gate-line load
* -----------------------------------------------------------------------------
Vinp   inp    cm     dc 0 ac 1
Xamp   vdd    0      inp  inn  out  ibias  vdd  0  error_amp
Cgate  out    vdd    5p

* -----------------------------------------------------------------------------
* Disabled copy
* -----------------------------------------------------------------------------
* A second amplifier as it sits while the part is disabled: on at vss, off at
* vdd, no ibias, the inputs at vss with the core off and the gate line at vdd.
* Its own supply source reads every leakage path, the gate line's included,
* and its Cc shows the depletion value that the start-up meets.
Voff   offdd  0      dc {vdd}
Xoff   offdd  0      0    0    offdd  ibiasoff  0  offdd  error_amp

* -----------------------------------------------------------------------------
* Output hold
* -----------------------------------------------------------------------------
* inn is driven from the low-passed output error with a gain of 10, so out
* settles 1/10 of the offset from its target. The 1e12 ohm, 1 F corner at
* 0.16 pHz leaves the amplifier open from 1 mHz up.
Eerror error  0      out  target  1
Rhold  error  held   1e12 noisy=0
Chold  held   0      1
Bhold  inn    0      V = v(cm) + 10*v(held)

.control
* --- working point
op
let offset_mv = (v(inn) - v(inp))*1e3
let idd_ua = -i(vdd)*1e6
let ibias_v = v(ibias)
let ibias_below_vdd_v = v(vdd) - v(ibias)
let out_v = v(out)
let gate_below_vdd_v = v(vdd) - v(out)
let off_idd_na = -i(voff)*1e9
let cc_off_pf = @n.xoff.xcc.nsg13_hv_pmos[cgg]*1e12
let tail_ua = @n.xamp.xmt.nsg13_hv_pmos[ids]*1e6
let branch_ua = @n.xamp.xmn4.nsg13_hv_nmos[ids]*1e6
let cc_pf = @n.xamp.xcc.nsg13_hv_pmos[cgg]*1e12
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
echo "ibias_v = $&ibias_v"
echo "ibias_below_vdd_v = $&ibias_below_vdd_v"
echo "out_v = $&out_v"
echo "gate_below_vdd_v = $&gate_below_vdd_v"
echo "tail_ua = $&tail_ua"
echo "branch_ua = $&branch_ua"
echo "cc_pf = $&cc_pf"
echo "cc_off_pf = $&cc_off_pf"
echo "off_idd_na = $&off_idd_na"
.include common/amp_margins.sp

* --- largest |VGS|, one entry per distinct gate-source pair
let vgs = vector(12)
let vgs[0] = abs(v(inp) - v(xamp.tail))
let vgs[1] = abs(v(inn) - v(xamp.tail))
let vgs[2] = abs(v(xamp.vbp) - v(vdd))
let vgs[3] = abs(v(xamp.vcp) - v(vdd))
let vgs[4] = abs(v(xamp.mirror) - v(vdd))
let vgs[5] = abs(v(xamp.vcp) - v(xamp.load1))
let vgs[6] = abs(v(xamp.vcp) - v(xamp.load2))
let vgs[7] = abs(v(ibias))
let vgs[8] = abs(v(xamp.vcn) - v(xamp.fold1))
let vgs[9] = abs(v(xamp.vcn) - v(xamp.fold2))
let vgs[10] = abs(v(xamp.vcn) - v(xamp.stack))
let vgs[11] = abs(v(xamp.stack))
let vgs_max_v = vecmax(vgs)
echo "vgs_max_v = $&vgs_max_v"

* --- differential gain
ac dec 20 1m 100meg
let gain_db = db(v(out))
meas ac dc_gain_db find gain_db at=1m
meas ac unity_hz when gain_db=0
let unity_mhz = unity_hz/1e6
echo "dc_gain_db = $&dc_gain_db"
set gain_db_value = "$&dc_gain_db"
echo "unity_mhz = $&unity_mhz"

* --- output-to-supply gain with the inputs held
alter vinp acmag=0
alter vdd acmag=1
ac dec 20 1m 100meg
let supply_gain = real(v(out))
meas ac gs find supply_gain at=1m
let a_lin = 10^($gain_db_value/20)
let rejection = a_lin/abs(1 - gs)
let psr_est_db = db(12.6/rejection)
echo "gs = $&gs"
echo "a_over_1_minus_gs = $&rejection"
echo "psr_dc_estimate_db = $&psr_est_db"

* --- input-referred noise, 1 Hz to 30 kHz
noise v(out) vinp dec 20 1 30k 1
let noise_uvrms = inoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
.endc

.end
