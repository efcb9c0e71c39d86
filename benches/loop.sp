pentatrim loop: phase margin with the loop broken at the gate line
* =============================================================================
* loop.sp   return ratio of the reference loop at the gate line
* =============================================================================
.include ../cells/pentatrim.spice
.include common/pins.sp
.include common/state.sp

* -----------------------------------------------------------------------------
* Top with a stability probe
* -----------------------------------------------------------------------------
* The same wiring as pentatrim, with the loop broken between the amplifier
* output and the gate line: Vprobe in series, and Iprobe pushing current into
* the gate line. The output filter and the 2 pF load stay in place.
.param probe_voltage = 1
.param probe_current = 0

.subckt pentatrim_probed vdd vss vref en trim4 trim3 trim2 trim1 trim0
Xcore    vdd vss gate x y z vbg ibias                            bandgap_core
Xamp     vdd vss y tap amp ibias on off                          error_amp
Xtrim    vdd vss x z tap trim4 trim3 trim2 trim1 trim0 off       trim_network
Xstart   vdd vss en x gate on off fast                           startup
Xfilter  vdd vss vbg vref off fast                               output_filter
Vprobe   gate amp dc 0 ac {probe_voltage}
Iprobe   vss  gate dc 0 ac {probe_current}
.ends pentatrim_probed

Vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
Rsupply supply vdd 2

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim_probed

.control
set filetype=ascii
set appendwrite
.include common/settle.sp
op
if abs(v(vref) - 1.2) gt 0.036
  echo "Error: the operating point is not the working state"
end
ac dec 20 1m 1g
write loop.raw v(xdut.gate) i(v.xdut.vprobe)
alterparam probe_voltage = 0
alterparam probe_current = 1
reset
ac dec 20 1m 1g
write loop.raw v(xdut.gate) i(v.xdut.vprobe)
.endc
.end
