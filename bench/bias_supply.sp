* kobclk bias_supply: change of the bias currents from 1.08 to 1.32 V
.include rig.spice
vdd vdd 0 {vdd}
vsp sp 0 0
vsn sn 0 0

* Lone copies
* The bias block's currents are read through copies of the devices that carry them,
* gated from the repeater's bias nets and held at a fixed drain voltage, so that the
* figure is the bias alone and not the stages' own output conductance. Net voltages
* survive extraction, where device probes do not. Sizes must follow the leaf cells.
.subckt lone_nmos g w=1u l=0.13u ng=1 vdrain=0.3
eg gc 0 g 0 1
vd dc 0 {vdrain}
xm dc gc 0 0 sg13_lv_nmos w={w} l={l} ng={ng}
.ends
.subckt lone_stack g w=1u ng=1 vdrain=0.3
eg gc 0 g 0 1
vd dc 0 {vdrain}
xm1 dc gc k1 0 sg13_lv_nmos w={w} l=0.26u ng={ng}
xm2 k1 gc 0 0 sg13_lv_nmos w={w} l=0.26u ng={ng}
.ends

xtail xdut.vtail lone_nmos w=352u l=1.04u ng=44 vdrain=0.3
xcross xdut.vbn2 lone_stack w=64u ng=8 vdrain=0.3
xsink xdut.vbn2 lone_nmos w=20u l=0.26u ng=8 vdrain=0.15
xcml xdut.vtailc lone_nmos w=120u l=0.26u ng=30 vdrain=0.3

.control
set num_threads=1
let worst = 0
foreach code 0 15
  alter vdd dc = 1.08
  .include set_code.ctl
  op
  set tail_low = $&i(v.xtail.vd)
  set cross_low = $&i(v.xcross.vd)
  set sink_low = $&i(v.xsink.vd)
  set cml_low = $&i(v.xcml.vd)
  alter vdd dc = 1.32
  .include set_code.ctl
  op

  * change per volt over the 0.24 V span
  let drift = 100*abs(i(v.xtail.vd)/$tail_low - 1)/0.24
  echo "drift $code tail $&drift"
  if drift > worst
    let worst = drift
  end
  let drift = 100*abs(i(v.xcross.vd)/$cross_low - 1)/0.24
  echo "drift $code cross_tail $&drift"
  if drift > worst
    let worst = drift
  end
  let drift = 100*abs(i(v.xsink.vd)/$sink_low - 1)/0.24
  echo "drift $code sink $&drift"
  if drift > worst
    let worst = drift
  end
  let drift = 100*abs(i(v.xcml.vd)/$cml_low - 1)/0.24
  echo "drift $code cml_tail $&drift"
  if drift > worst
    let worst = drift
  end
end
let bias_drift_pct_v = worst
echo "bias_drift_pct_v = $&bias_drift_pct_v"
.endc
.end
