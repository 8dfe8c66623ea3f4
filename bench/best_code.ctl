* best code: highest differential gain at 1.25 GHz, included inside a .control block
set best = 0
set bestgain = -1000
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  .include set_code.ctl
  save outp outn
  ac lin 1 1.25e9 1.25e9
  let gain = db(v(outp)-v(outn))
  if gain > $bestgain
    set bestgain = "$&gain"
    set best = $code
  end
end
echo "best_code = $best"

* the search's save list must not limit the analyses that follow
delete all
