* kobclk restore at mid code: 100 mVpp clock at code 8, 20 lead-in and 100 judged cycles
.include rig.spice
.include clock.spice
vdd vdd 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* clock
save sp sn outp outn
tran 20p 99n 0 20p
let vin = v(sp)-v(sn)
let vout = v(outp)-v(outn)
wrdata tran.txt vin vout
.endc
.end
