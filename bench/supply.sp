* kobclk supply: average current at code 8 with a 100 mVpp clock, 20 cycles after the lead-in
.include rig.spice
.include clock.spice
vdd vdd 0 {vdd}

.control
set num_threads=1
save sp sn outp outn vdd#branch
tran 20p 32n 0 20p
meas tran idd avg i(vdd) from=16n to=32n
let idd_ma = -1000*idd
echo "idd_ma = $&idd_ma"
.endc
.end
