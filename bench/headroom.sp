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

* stage 1
xs1m1p xdut.o1p xdut.xs1.gap vdd vdd lone_pmos w=28u l=0.18u ng=14
xs1m1n xdut.o1n xdut.xs1.gan vdd vdd lone_pmos w=28u l=0.18u ng=14
xs1m2p xdut.xs1.gap xdut.vb xdut.o1p xdut.o1p lone_pmos w=48u l=0.13u ng=24
xs1m2n xdut.xs1.gan xdut.vb xdut.o1n xdut.o1n lone_pmos w=48u l=0.13u ng=24
xs1msp xdut.xs1.gap xdut.vbn2 0 lone_nmos w=16u l=0.26u ng=8
xs1msn xdut.xs1.gan xdut.vbn2 0 lone_nmos w=16u l=0.26u ng=8
xs1mt xdut.xs1.tail xdut.vtail 0 lone_nmos w=88u l=0.26u ng=22
xs1mxt xdut.xs1.xs xdut.vbn2 0 lone_nmos w=21u l=0.26u ng=3

* stage 2
xs2m1p xdut.o2p xdut.xs2.gap vdd vdd lone_pmos w=28u l=0.18u ng=14
xs2m1n xdut.o2n xdut.xs2.gan vdd vdd lone_pmos w=28u l=0.18u ng=14
xs2m2p xdut.xs2.gap xdut.vb xdut.o2p xdut.o2p lone_pmos w=48u l=0.13u ng=24
xs2m2n xdut.xs2.gan xdut.vb xdut.o2n xdut.o2n lone_pmos w=48u l=0.13u ng=24
xs2msp xdut.xs2.gap xdut.vbn2 0 lone_nmos w=16u l=0.26u ng=8
xs2msn xdut.xs2.gan xdut.vbn2 0 lone_nmos w=16u l=0.26u ng=8
xs2mt xdut.xs2.tail xdut.vtail 0 lone_nmos w=88u l=0.26u ng=22
xs2mxt xdut.xs2.xs xdut.vbn2 0 lone_nmos w=21u l=0.26u ng=3

* buffer and bias
xcmt xdut.xc.tail xdut.vtailc 0 lone_nmos w=120u l=0.26u ng=30
xbmsr xdut.vb xdut.vbn2 0 lone_nmos w=4u l=0.26u ng=2
xbmx xdut.xb.xm xdut.xb.ncore 0 lone_nmos w=39.15u l=1u ng=6
xbmxc xdut.xb.xr xdut.xb.vncas xdut.xb.xm lone_nmos w=36u l=0.26u ng=6

.control
set num_threads=1
let worst = 10
foreach code 0 8 15
  .include set_code.ctl
  op
  foreach copy xs1m1p xs1m1n xs1m2p xs1m2n xs2m1p xs2m1n xs2m2p xs2m2n
    let margin = abs(@n.{$copy}.xm.nsg13_lv_pmos[vds]) - abs(@n.{$copy}.xm.nsg13_lv_pmos[vdss])
    echo "margin $code $copy $&margin"
    if margin < worst
      let worst = margin
    end
  end
  foreach copy xs1msp xs1msn xs1mt xs1mxt xs2msp xs2msn xs2mt xs2mxt xcmt xbmsr xbmx xbmxc
    let margin = abs(@n.{$copy}.xm.nsg13_lv_nmos[vds]) - abs(@n.{$copy}.xm.nsg13_lv_nmos[vdss])
    echo "margin $code $copy $&margin"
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
