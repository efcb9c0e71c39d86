pentatrim pins_open: one trim pin open, one at mid-supply through 1 Mohm
* =============================================================================
* pins_open.sp   code read and supply current with undriven trim pins
* =============================================================================
* trim4 is left open, so its weak pull-up must read it as 1. trim0 is held at
* mid-supply through 1 Mohm, the worst level an undriven or 1.2 V line gives;
* its input inverter then conducts, and the supply current shows by how much.
* trim3..trim1 are driven low.
.include ../cells/pentatrim.spice

Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 2
XMload 0 vref 0 0 sg13_hv_nmos w=22u l=22u
Ben drive_en 0 v = v(supply)
Ren drive_en en 1k

Bmid drive0 0 v = v(supply) / 2
Rmid drive0 trim0 1meg
Rtrim3 0 trim3 1k
Rtrim2 0 trim2 1k
Rtrim1 0 trim1 1k

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim

.tran 1u 250u 0 0.5u uic

.control
set filetype=ascii
run
write pins_open.raw v(vref) v(vdd) i(vsupply) v(trim4) v(trim0) v(xdut.xtrim.sel0) v(xdut.xtrim.sel1) v(xdut.xtrim.sel2) v(xdut.xtrim.sel3) v(xdut.xtrim.sel4)
.endc
.end
