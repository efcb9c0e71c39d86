pentatrim zero_tc: temperature slope of the untrimmed part around the middle codes
* =============================================================================
* zero_tc.sp   Vref over temperature at codes 14 to 17
* =============================================================================
* The part is powered up at code 16 and its state becomes the nodesets. Each
* code is then swept from 125 to -40 C at the corner's supply, as the trim
* bench sweeps a trimmed part. A centred part has its zero slope between
* codes 15 and 16, at 1.200 V.
.include ../cells/pentatrim.spice
.include common/pins.sp
.include common/state.sp

Vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
Rsupply supply vdd 2

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim

* The first plain Newton attempt of each sweep fails from these nodesets and
* only costs time, so it is skipped.
.option noopiter

.control
set filetype=ascii
.include common/settle.sp
foreach code 14 15 16 17
  alterparam code = $code
  reset
  dc temp 125 -40 -5
  meas dc v_hot find v(vref) at=125
  meas dc v_cold find v(vref) at=-40
  meas dc v_room find v(vref) at=27
  meas dc v_high max v(vref)
  meas dc v_low min v(vref)
  let slope = (v_hot - v_cold) / 165 * 1e6
  let box = (v_high - v_low) * 1e3
  echo "vref27_code$code = $&v_room"
  echo "slope_uvk_code$code = $&slope"
  echo "box_mv_code$code = $&box"
end
.endc
.end
