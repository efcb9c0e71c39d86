pentatrim trimcode: Vref at every trim code
* =============================================================================
* trimcode.sp   Vref at each of the 32 codes, one operating point a code
* =============================================================================
* The part is powered up at code 16 and its state becomes the nodesets; each
* code is then an operating point, so no settling tail of a code change
* enters the steps. The pins follow the supply as in every other bench.
.include ../cells/pentatrim.spice
.include common/pins.sp
.include common/state.sp

Vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
Rsupply supply vdd 2

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim

.control
set filetype=ascii
set appendwrite
.include common/settle.sp
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  op
  write trimcode.raw v(vref)
end
.endc
.end
