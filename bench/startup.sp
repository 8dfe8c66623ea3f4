* kobclk startup: 50 ns supply ramp with the clock running, best code
* The code search runs at the settled supply, the ramp starts from all nodes at zero.
.include rig.spice
.include clock.spice
vdd vdd 0 dc {vdd} pwl(0 0 50n {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

.include best_code.ctl

* ramp
set code = $best
.include set_code.ctl
save outp outn
tran 20p 280n 0 20p
let vout = v(outp)-v(outn)
wrdata tran.txt vout
.endc
.end
