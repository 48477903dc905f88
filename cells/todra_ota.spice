.subckt todra_ota sump sumn outp outn xp xn vocm ibias p1 p1b p2 p2b vdd vss
xbias ibias vbp vbnc vbpc vbp3 vbi vcmref vdd vss todra_bias
xcore sump sumn xp xn outp outn vbp ibias vbnc vbpc vpl vbp3 vbi p1 vdd vss todra_core
xcmfb outp outn vocm vcmref vbnc vpl p1 p1b p2 p2b vdd vss todra_cmfb
.ends todra_ota
