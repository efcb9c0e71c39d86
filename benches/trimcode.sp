pentatrim trimcode: Vref at every trim code
* =============================================================================
* trimcode.sp   Vref at each of the 32 codes, one transient in Gray-code order
* =============================================================================
* The part powers up at code 0, and the pins then step through the Gray code,
* one pin at a time, holding each code for 200 us. measure trimcode reads Vref
* at the end of each hold, reads the code from the select lines and sorts the
* readings by it. Each change settles with the output pole, about 12 us at
* vbg as well as at vref, since R_f is near R3. 100 us left 26 uV of the
* 37 mV jump from code 15 to 16 and spread the steps by 1.5%.
.include ../cells/pentatrim.spice

.param hold  = 200u
.param start = 150u
.param edge  = 1u

Vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
Rsupply supply vdd 2

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim

* -----------------------------------------------------------------------------
* Pins
* -----------------------------------------------------------------------------
* The levels, driver impedance and load of common/pins.sp. Bit k of the Gray
* code of hold number i is high for i from 2^k to 3*2^k - 1, and every 2^(k+2)
* holds after, so each pin is a pulse source.
Ben    drive_en 0 v = v(supply)
Vtrim4 drive4   0 pulse(0 {vdd} {start + 16*hold} {edge} {edge} {32*hold - edge} {64*hold})
Vtrim3 drive3   0 pulse(0 {vdd} {start + 8*hold}  {edge} {edge} {16*hold - edge} {32*hold})
Vtrim2 drive2   0 pulse(0 {vdd} {start + 4*hold}  {edge} {edge} {8*hold - edge}  {16*hold})
Vtrim1 drive1   0 pulse(0 {vdd} {start + 2*hold}  {edge} {edge} {4*hold - edge}  {8*hold})
Vtrim0 drive0   0 pulse(0 {vdd} {start + hold}    {edge} {edge} {2*hold - edge}  {4*hold})
Ren    drive_en en    1k
Rtrim4 drive4   trim4 1k
Rtrim3 drive3   trim3 1k
Rtrim2 drive2   trim2 1k
Rtrim1 drive1   trim1 1k
Rtrim0 drive0   trim0 1k

XMload 0 vref 0 0 sg13_hv_nmos w=22u l=22u

.option klu

.control
set filetype=ascii
tran 1u 6.55m 0 2u uic
write trimcode.raw v(vref) v(vdd) v(xdut.xtrim.sel0) v(xdut.xtrim.sel1) v(xdut.xtrim.sel2) v(xdut.xtrim.sel3) v(xdut.xtrim.sel4)
.endc
.end
