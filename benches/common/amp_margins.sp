* =============================================================================
* amp_margins.sp   saturation margin of every amplifier device
* =============================================================================
* Lines of a .control block, after an operating point of an instance Xamp.
* The margin is VDS - VDSsat as PSP reports both (positive for either type).
* The power-down switches and the clamps XMK1 and XMK2 are off in the
* working state, and XCC and XCN are capacitors, so all are left out.

let least_margin_v = 100
set least_device = none
foreach device xmp1 xmp2 xmt xmp3 xmp4 xmp5 xmp6 xmp7 xmp8 xmp9
  let margin = @n.xamp.{$device}.nsg13_hv_pmos[vds] - @n.xamp.{$device}.nsg13_hv_pmos[vdss]
  if margin lt least_margin_v
    let least_margin_v = margin
    set least_device = $device
  end
end
foreach device xmn0 xmn1 xmn2 xmn3 xmn4 xmn5 xmn6 xmn7 xmn8
  let margin = @n.xamp.{$device}.nsg13_hv_nmos[vds] - @n.xamp.{$device}.nsg13_hv_nmos[vdss]
  if margin lt least_margin_v
    let least_margin_v = margin
    set least_device = $device
  end
end
echo "least_margin_v = $&least_margin_v"
echo "least margin on $least_device"

* cascodes alone
let margin = vector(4)
let margin[0] = @n.xamp.xmp5.nsg13_hv_pmos[vds] - @n.xamp.xmp5.nsg13_hv_pmos[vdss]
let margin[1] = @n.xamp.xmp6.nsg13_hv_pmos[vds] - @n.xamp.xmp6.nsg13_hv_pmos[vdss]
let margin[2] = @n.xamp.xmn3.nsg13_hv_nmos[vds] - @n.xamp.xmn3.nsg13_hv_nmos[vdss]
let margin[3] = @n.xamp.xmn4.nsg13_hv_nmos[vds] - @n.xamp.xmn4.nsg13_hv_nmos[vdss]
let cascode_margin_v = vecmin(margin)
echo "cascode_margin_v = $&cascode_margin_v"
