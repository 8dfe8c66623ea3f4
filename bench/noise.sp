* kobclk noise: output noise at 1.25 GHz against the carrier, 100 mVpp clock at the best code
* ngspice has no periodic noise analysis, so the density is a small-signal .noise estimate.
.include rig.spice
.include clock.spice
vdd vdd 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

.include best_code.ctl

* small-signal gain and noise
set code = $best
.include set_code.ctl
ac lin 1 1.25e9 1.25e9
let gdb = db(v(outp)-v(outn))
wrdata ac_best.txt gdb
noise v(outp,outn) vsp lin 3 1.2e9 1.3e9
setplot previous
let onoise = onoise_spectrum
wrdata noise.txt onoise

* carrier
save outp outn
tran 20p 27n 0 20p
let vout = v(outp)-v(outn)
wrdata tran.txt vout
.endc
.end
