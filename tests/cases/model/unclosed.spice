* a subcircuit with no end
.subckt kobclk_stage outp outn vss
C0 outp outn 2f
