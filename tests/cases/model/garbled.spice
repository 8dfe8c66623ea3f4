* a capacitor whose value cannot be read
.subckt kobclk_stage outp outn vss
C0 outp outn 2f
C1 outp vss 1.2.3f
.ends
