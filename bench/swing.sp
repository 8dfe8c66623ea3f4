* kobclk swing: 100 mVpp clock at the best code, 20 lead-in and 100 judged cycles
.include rig.spice
.include clock.spice
vdd vdd 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* best code
set best = 0
set bestgain = -1000
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  ac lin 1 1.25e9 1.25e9
  let gain = db(v(outp)-v(outn))
  if gain > $bestgain
    set bestgain = "$&gain"
    set best = $code
  end
end
echo "best_code = $best"

* clock
alterparam code = $best
reset
save sp sn outp outn
tran 5p 99n 0 5p
let vin = v(sp)-v(sn)
let vout = v(outp)-v(outn)
wrdata tran.txt vin vout
.endc
.end
