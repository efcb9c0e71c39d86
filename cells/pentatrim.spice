* =============================================================================
* pentatrim.spice   1.200 V bandgap reference with 5-bit trim
* =============================================================================

.subckt pentatrim vdd vss vref en trim4 trim3 trim2 trim1 trim0

* The amplifier reads y on inp and the trim tap on inn, so a rising leg current
* lifts the gate line and the loop is negative. The start-up reads en and
* drives on and off (high while enabled, and while disabled) to every block,
* and fast while the output filter's resistor is bypassed.
Xcore    vdd vss gate x y z vbg ibias                            bandgap_core
Xamp     vdd vss y tap gate ibias on off                         error_amp
Xtrim    vdd vss x z tap trim4 trim3 trim2 trim1 trim0 off       trim_network
Xstart   vdd vss en x gate on off fast                           startup
Xfilter  vdd vss vbg vref off fast                               output_filter

.ends pentatrim
