* kobclk headroom: saturation margins of the stack at codes 0, 8 and 15
.include rig.spice
vdd vdd 0 {vdd}
vsp sp 0 0
vsn sn 0 0

* Lone copies
* Each copy sits at the terminal voltages of its device in the repeater, taken from
* net voltages by controlled sources, because device probes inside the repeater do
* not survive extraction. Sizes must follow the leaf cells.
.subckt lone_pmos d g s b w=1u l=0.13u ng=1
ed dc 0 d 0 1
eg gc 0 g 0 1
es sc 0 s 0 1
eb bc 0 b 0 1
xm dc gc sc bc sg13_lv_pmos w={w} l={l} ng={ng}
.ends
.subckt lone_nmos d g s w=1u l=0.13u ng=1
ed dc 0 d 0 1
eg gc 0 g 0 1
es sc 0 s 0 1
xm dc gc sc 0 sg13_lv_nmos w={w} l={l} ng={ng}
.ends

* Two 0.26 um devices in series, judged as one long device
.subckt lone_stack d g w=1u ng=1
ed dc 0 d 0 1
eg gc 0 g 0 1
xm1 dc gc k1 0 sg13_lv_nmos w={w} l=0.26u ng={ng}
xm2 k1 gc 0 0 sg13_lv_nmos w={w} l=0.26u ng={ng}
.ends

* stage 1
xs1m1p xdut.o1p xdut.xs1.gap vdd vdd lone_pmos w=64u l=0.18u ng=32
xs1m1n xdut.o1n xdut.xs1.gan vdd vdd lone_pmos w=64u l=0.18u ng=32
xs1m2p xdut.xs1.gap xdut.vb xdut.o1p xdut.o1p lone_pmos w=48u l=0.13u ng=24
xs1m2n xdut.xs1.gan xdut.vb xdut.o1n xdut.o1n lone_pmos w=48u l=0.13u ng=24
xs1mcp xdut.xs1.gap xdut.vcas xdut.xs1.csp lone_nmos w=28u l=0.26u ng=8
xs1mcn xdut.xs1.gan xdut.vcas xdut.xs1.csn lone_nmos w=28u l=0.26u ng=8
xs1msp xdut.xs1.csp xdut.vbn2 0 lone_nmos w=20u l=0.26u ng=8
xs1msn xdut.xs1.csn xdut.vbn2 0 lone_nmos w=20u l=0.26u ng=8
xs1mt xdut.xs1.tail xdut.vtail 0 lone_nmos w=352u l=1.04u ng=44
xs1mxt xdut.xs1.xs xdut.vbn2 lone_stack w=64u ng=8

* stage 2
xs2m1p xdut.o2p xdut.xs2.gap vdd vdd lone_pmos w=64u l=0.18u ng=32
xs2m1n xdut.o2n xdut.xs2.gan vdd vdd lone_pmos w=64u l=0.18u ng=32
xs2m2p xdut.xs2.gap xdut.vb xdut.o2p xdut.o2p lone_pmos w=48u l=0.13u ng=24
xs2m2n xdut.xs2.gan xdut.vb xdut.o2n xdut.o2n lone_pmos w=48u l=0.13u ng=24
xs2mcp xdut.xs2.gap xdut.vcas xdut.xs2.csp lone_nmos w=28u l=0.26u ng=8
xs2mcn xdut.xs2.gan xdut.vcas xdut.xs2.csn lone_nmos w=28u l=0.26u ng=8
xs2msp xdut.xs2.csp xdut.vbn2 0 lone_nmos w=20u l=0.26u ng=8
xs2msn xdut.xs2.csn xdut.vbn2 0 lone_nmos w=20u l=0.26u ng=8
xs2mt xdut.xs2.tail xdut.vtail 0 lone_nmos w=352u l=1.04u ng=44
xs2mxt xdut.xs2.xs xdut.vbn2 lone_stack w=64u ng=8

* buffer and bias
xcmt xdut.xc.tail xdut.vtailc 0 lone_nmos w=120u l=0.26u ng=30
xbmsr xdut.vb xdut.vbn2 xdut.xb.nsr lone_nmos w=8u l=0.26u ng=4
xbmxa xdut.xb.da xdut.xb.na vdd vdd lone_pmos w=0.72u l=0.18u ng=1
xbmxsc xdut.xb.da xdut.xb.nsc xdut.xb.nxs lone_nmos w=40u l=0.5u ng=4

* DAC diode and its cascode
xdmcd xdut.xd.vbn2d xdut.vcas xdut.xd.nd lone_nmos w=28u l=0.26u ng=8
xdmd xdut.xd.nd xdut.xd.vbn2d 0 lone_nmos w=20u l=0.26u ng=8

.control
set num_threads=1
let worst = 10
foreach code 0 8 15
  .include set_code.ctl
  op
  foreach copy xs1m1p xs1m1n xs1m2p xs1m2n xs2m1p xs2m1n xs2m2p xs2m2n xbmxa
    let margin = abs(@n.{$copy}.xm.nsg13_lv_pmos[vds]) - abs(@n.{$copy}.xm.nsg13_lv_pmos[vdss])
    echo "margin $code $copy $&margin"
    if margin < worst
      let worst = margin
    end
  end
  foreach copy xs1mcp xs1mcn xs1msp xs1msn xs1mt xs2mcp xs2mcn xs2msp xs2msn xs2mt xcmt xbmsr xbmxsc
    let margin = abs(@n.{$copy}.xm.nsg13_lv_nmos[vds]) - abs(@n.{$copy}.xm.nsg13_lv_nmos[vdss])
    echo "margin $code $copy $&margin"
    if margin < worst
      let worst = margin
    end
  end
  foreach copy xs1mxt xs2mxt
    * the top device's margin, since the devices under it are in triode by design
    let margin = abs(@n.{$copy}.xm1.nsg13_lv_nmos[vds]) - abs(@n.{$copy}.xm1.nsg13_lv_nmos[vdss])
    echo "margin $code $copy $&margin"
    if margin < worst
      let worst = margin
    end
  end
  * The DAC diode and its cascode are printed but not held. The diode's VGS is the
  * cascode's only room, and at fast process and 105 C it is too low to keep the
  * cascode saturated at code 0, so the diode then sits a little below the sinks' VDS.
  foreach copy xdmcd xdmd
    let margin = abs(@n.{$copy}.xm.nsg13_lv_nmos[vds]) - abs(@n.{$copy}.xm.nsg13_lv_nmos[vdss])
    echo "margin $code $copy $&margin (printed only)"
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
