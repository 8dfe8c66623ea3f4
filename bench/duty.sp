* kobclk duty: 300 mVpp clock at the best code, one mismatch sample a run
.include rig.spice
.include clock.spice
.param vin_pp=0.3
vdd vdd 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

.include best_code.ctl

* clock
alterparam code = $best
reset
save sp sn outp outn
tran 10p 42n 0 10p
let vin = v(sp)-v(sn)
let vout = v(outp)-v(outn)
wrdata tran.txt vin vout
.endc
.end
