pentatrim pin_levels: Vref with the pins at 0.3 and 0.7 vdd
* =============================================================================
* pin_levels.sp   Vref at code 15 with legal but marginal pin levels
* =============================================================================
* At code 15 a low trim4 keeps the switch to the upper half off while the
* taps sit near 0.5 V. The pins are driven first to the rails and then to the
* edges of the legal levels (0.3 vdd low, 0.7 vdd high); a switch that turned
* partly on would join taps 16 codes apart and move Vref by up to 3%.
.include ../cells/pentatrim.spice

.param low = 0
.param high = 1
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 2
XMload 0 vref 0 0 sg13_hv_nmos w=22u l=22u
Ben drive_en 0 v = v(supply)
Ren drive_en en 1k

Btrim4 drive4 0 v = {low} * v(supply)
Btrim3 drive3 0 v = {high} * v(supply)
Btrim2 drive2 0 v = {high} * v(supply)
Btrim1 drive1 0 v = {high} * v(supply)
Btrim0 drive0 0 v = {high} * v(supply)
Rtrim4 drive4 trim4 1k
Rtrim3 drive3 trim3 1k
Rtrim2 drive2 trim2 1k
Rtrim1 drive1 trim1 1k
Rtrim0 drive0 trim0 1k

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim

.tran 1u 200u 0 0.5u uic

.control
set filetype=ascii
set appendwrite
run
write pin_levels.raw v(vref) i(vsupply)
alterparam low = 0.3
alterparam high = 0.7
reset
run
write pin_levels.raw v(vref) i(vsupply)
.endc
.end
