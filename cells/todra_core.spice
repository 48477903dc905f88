.include todra_fc.spice
.include todra_out.spice
.include todra_ff.spice

.subckt todra_core sump sumn xp xn outp outn vbp vbn vbnc vbpc vpl vbp3 vbi p1 hold vdd vss
xfc sump sumn xp xn fp fn vbp vbn vbnc vbpc vpl vdd vss todra_fc
xout xp xn outp outn vbp3 vdd vss todra_out
xff sump sumn fp fn vbp vbi p1 hold vdd vss todra_ff
.ends todra_core
