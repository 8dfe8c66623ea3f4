* kobclk swing: 100 mVpp clock at the best code, 20 lead-in and 100 judged cycles
.include rig.spice
.include clock.spice
vdd vdd 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

.include best_code.ctl

* clock
set code = $best
.include set_code.ctl
save sp sn outp outn
tran 20p 99n 0 20p
let vin = v(sp)-v(sn)
let vout = v(outp)-v(outn)
wrdata tran.txt vin vout
.endc
.end
