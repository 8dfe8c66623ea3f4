* kobclk startup at the end codes: 50 ns supply ramp with the clock running, codes 0 and 15
.include rig.spice
.include clock.spice
vdd vdd 0 dc {vdd} pwl(0 0 50n {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach code 0 15
  .include set_code.ctl
  save outp outn
  tran 20p 300n 0 20p
  let vout = v(outp)-v(outn)
  wrdata tran_code{$code}.txt vout
end
.endc
.end
