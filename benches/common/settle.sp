* =============================================================================
* settle.sp   power-up transient, then nodesets from its last point
* =============================================================================
* Lines of a .control block; the deck includes state.sp as well.
tran 1u 150u 0 0.5u uic
let last = length(time) - 1
foreach node gate x y z tap vbg ibias
  let value = v(xdut.$node)[last]
  alterparam ns_$node = $&value
end
let value = v(vref)[last]
alterparam ns_vref = $&value
foreach node vcas d1 d2 d3 d4 d5
  let value = v(xdut.xcore.$node)[last]
  alterparam ns_core_$node = $&value
end
foreach node tail fold1 fold2 mirror load1 load2 vbp vcp vcn stack
  let value = v(xdut.xamp.$node)[last]
  alterparam ns_amp_$node = $&value
end
foreach node sense hold kick done trickle1 diode base2 emit clamp fold
  let value = v(xdut.xstart.$node)[last]
  alterparam ns_start_$node = $&value
end
reset
