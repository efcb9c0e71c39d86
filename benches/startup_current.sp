pentatrim startup_current: supply current of the start-up once released
* =============================================================================
* startup_current.sp   start-up supply current after release
* =============================================================================
* The blocks are wired as in cells/pentatrim.spice, with the start-up fed
* through its own 0 V source from the same supply node, so its current can be
* read alone after the part has settled.
.include ../cells/pentatrim.spice
.include common/pins.sp

.subckt pentatrim_split vdd vss vref en trim4 trim3 trim2 trim1 trim0
Xcore    vdd vss gate x y z vbg ibias                            bandgap_core
Xamp     vdd vss y tap gate ibias on off                         error_amp
Xtrim    vdd vss x z tap trim4 trim3 trim2 trim1 trim0 off       trim_network
Xstart   start vss en x gate on off fast                         startup
Xfilter  vdd vss vbg vref off fast                               output_filter
Vstart   vdd start dc 0
.ends pentatrim_split

Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 2

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim_split

.tran 1u 200u 0 0.5u uic

.control
set filetype=ascii
run
write startup_current.raw v(vref) i(v.xdut.vstart)
.endc
.end
