* kobclk slow supply ramp: 100 us ramp with iref on, bias checked at the end
.include rig.spice
vsp sp 0 0
vsn sn 0 0
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})

.control
set num_threads=1
op
let normal = v(xdut.vtail)
set normal = "$&normal"
save xdut.vtail
tran 20n 110u 0 100n
meas tran vtail_end find v(xdut.vtail) at=110u
let ramp_error_pct = 100*abs(vtail_end - $normal)/$normal
echo "ramp_error_pct = $&ramp_error_pct"
.endc
.end
