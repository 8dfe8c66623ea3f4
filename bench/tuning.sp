* kobclk tuning: AC gain over the 16 codes
.include rig.spice

* supply and source
vdd vdd 0 {vdd}
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  .include set_code.ctl
  save outp outn
  ac dec 100 0.2e9 8e9
  let gdb = db(v(outp)-v(outn))
  wrdata ac_code{$code}.txt gdb
end

* best code at both supply ends
.include best_code.ctl
set code = $best
set ends = ( low high )
set supplies = ( 1.08 1.32 )
foreach index 1 2
  alter vdd dc = $supplies[$index]
  .include set_code.ctl
  save outp outn
  ac dec 100 0.2e9 8e9
  let gdb = db(v(outp)-v(outn))
  wrdata ac_supply_{$ends[$index]}.txt gdb
end
.endc
.end
