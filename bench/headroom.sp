* kobclk headroom: saturation margins of the stack at codes 0, 8 and 15
* Device probes work on the schematic only; the drawn stage needs net-voltage margins instead.
.include rig.spice
vdd vdd 0 {vdd}
vsp sp 0 0
vsn sn 0 0

.control
set num_threads=1
let worst = 10
foreach code 0 8 15
  alterparam code = $code
  reset
  op
  foreach device xs1.xm1p xs1.xm1n xs1.xm2p xs1.xm2n xs2.xm1p xs2.xm1n xs2.xm2p xs2.xm2n
    let margin = abs(@n.xdut.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xdut.{$device}.nsg13_lv_pmos[vdss])
    echo "margin $code $device $&margin"
    if margin < worst
      let worst = margin
    end
  end
  foreach device xs1.xmsp xs1.xmsn xs1.xmt xs2.xmsp xs2.xmsn xs2.xmt xc.xmt xb.xmsr xb.xmx
    let margin = abs(@n.xdut.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xdut.{$device}.nsg13_lv_nmos[vdss])
    echo "margin $code $device $&margin"
    if margin < worst
      let worst = margin
    end
  end
  * vb must stay at 0.2 V or more, which the 50 mV row reads as vb - 0.15 V
  let margin = v(xdut.vb) - 0.15
  echo "margin $code vb $&margin"
  if margin < worst
    let worst = margin
  end
end
let headroom_mv = 1000*worst
echo "headroom_mv = $&headroom_mv"
.endc
.end
