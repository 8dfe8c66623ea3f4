* kobclk startup: 50 ns supply ramp with the clock running, best code
* The code search runs at the settled supply, the ramp starts from all nodes at zero.
.include rig.spice
.include clock.spice
vdd vdd 0 dc {vdd} pwl(0 0 50n {vdd})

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

* ramp
alterparam code = $best
reset
save outp outn
tran 10p 400n 0 10p
let vout = v(outp)-v(outn)
wrdata tran.txt vout
.endc
.end
