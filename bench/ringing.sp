* kobclk ringing: 20 mV differential step at 5 ns, 50 mV common-mode step at 30 ns, every code
.include rig.spice
vdd vdd 0 {vdd}

* steps
vsp sp 0 pwl(0 0 5n 0 5.05n 0.01 30n 0.01 30.05n 0.06)
vsn sn 0 pwl(0 0 5n 0 5.05n -0.01 30n -0.01 30.05n 0.04)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  .include set_code.ctl
  save outp outn
  tran 20p 50n 0 20p
  let vdiff = v(outp)-v(outn)
  let vcm = (v(outp)+v(outn))/2
  wrdata ring_code{$code}.txt vdiff vcm
end
.endc
.end
