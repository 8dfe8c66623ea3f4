* kobclk core start-up: core held at zero current on a settled supply, then iref applied
.include rig.spice
vsp sp 0 0
vsn sn 0 0
vdd vdd 0 {vdd}
* The rig's iref is replaced by a stepped one.
iref2 vdd iref dc 0 pwl(0 0 100n 0 110n 10u)
.ic v(xdut.vbp)={vdd} v(xdut.xb.ncore)=0 v(xdut.vtail)=0 v(xdut.vtailc)=0 v(xdut.xb.sres)=0

.control
set num_threads=1
alter iref dc = 0
alter iref2 dc = 10u
op
let normal = v(xdut.vtail)
set normal = "$&normal"
echo "vtail_normal_v = $normal"
alter iref2 dc = 0
save xdut.vtail
tran 1n 3u 0 5n
meas tran vtail_start find v(xdut.vtail) at=99n
* A core that leaks itself on before iref arrives reads zero.
meas tran crossing when v(xdut.vtail)=$normal*0.95 rise=1
let core_start_ns = 1e9*(crossing - 100n)
if core_start_ns < 0
  let core_start_ns = 0
end
echo "core_start_ns = $&core_start_ns"
echo "vtail_held_v = $&vtail_start"
.endc
.end
