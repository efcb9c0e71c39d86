pentatrim en_open: power-up with en open
* =============================================================================
* en_open.sp   Vref settling after a supply ramp with en open
* =============================================================================
* As startup.sp, with en left open, so the part must enable itself. The trim
* pins are driven to code 16 here, because common/pins.sp drives en.
.include ../cells/pentatrim.spice

.param tramp = 10u
Vsupply supply 0 pwl(0 0 {tramp} {vdd})
Rsupply supply vdd 2

* code 16, each pin through 1 kohm
Btrim4 drive4 0 v = v(supply)
Rtrim4 drive4 trim4 1k
Rtrim3 0 trim3 1k
Rtrim2 0 trim2 1k
Rtrim1 0 trim1 1k
Rtrim0 0 trim0 1k

* 2 pF of MOS gate at 1.2 V (22u x 22u of hv NMOS at 4.2 fF/um2)
XMload 0 vref 0 0 sg13_hv_nmos w=22u l=22u

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim

.tran 1u {tramp + 250u} 0 0.2u uic

.control
set filetype=ascii
run
write en_open.raw v(vref) v(supply)
.endc
.end
