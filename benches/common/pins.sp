* =============================================================================
* pins.sp   enable and trim pin drivers, and the vref load
* =============================================================================
* The pins are driven from logic on the same rail as the macro, so each high
* pin follows the supply source, through 1 kohm of driver impedance.

* en sits at enable times the supply, 1 unless a bench sets it. A bench
* drives en low from en_low to en_high (10 ns edges) by setting both, and a
* weak driver by setting en_drive.
.param enable = 1 en_low = 1 en_high = 2 en_drive = 1k
Ven level_en 0 pwl(0 {enable} {en_low} {enable} {en_low + 10n} 0
+ {en_high} 0 {en_high + 10n} 1)
Ben drive_en 0 v = v(level_en) * v(supply)
Ren drive_en en {en_drive}

.param code = 16
.param bit4 = {floor(code/16)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}

Btrim4 drive4 0 v = {bit4} * v(supply)
Btrim3 drive3 0 v = {bit3} * v(supply)
Btrim2 drive2 0 v = {bit2} * v(supply)
Btrim1 drive1 0 v = {bit1} * v(supply)
Btrim0 drive0 0 v = {bit0} * v(supply)
Rtrim4 drive4 trim4 1k
Rtrim3 drive3 trim3 1k
Rtrim2 drive2 trim2 1k
Rtrim1 drive1 trim1 1k
Rtrim0 drive0 trim0 1k

* 2 pF of MOS gate at 1.2 V (22u x 22u of hv NMOS at 4.2 fF/um2)
XMload 0 vref 0 0 sg13_hv_nmos w=22u l=22u
