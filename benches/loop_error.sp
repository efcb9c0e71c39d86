pentatrim loop error: V(y) - V(tap) against leg current, no start-up
* =============================================================================
* loop_error.sp   loop error map of the open core at code 16
* =============================================================================
* The gate line is swept from vdd down with the amplifier and the start-up
* absent, so every state that the loop could hold shows as a zero of
* V(y) - V(tap). The leg current is read as V(vbg)/R3, with R3 of 55 units.
.include ../cells/pentatrim.spice
.include common/pins.sp

Vsupply supply 0 dc {vdd}
Rsupply supply vdd 2
Vgate gate 0 dc {vdd}

Xcore    vdd 0 gate x y z vbg ibias                          bandgap_core
Xtrim    vdd 0 x z tap trim4 trim3 trim2 trim1 trim0 0       trim_network
Xfilter  vdd 0 vbg vref 0 0                                  output_filter
* amplifier input: the NMOS diode that sinks ibias
XMbias   ibias ibias 0 0 sg13_hv_nmos w=2u l=8u

.dc vgate {vdd} {vdd - 2} -2m

.control
set filetype=ascii
run
write loop_error.raw v(y) v(tap) v(vbg) v(x) v(z)
.endc
.end
