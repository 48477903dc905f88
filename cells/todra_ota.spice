.subckt todra_ota sump sumn outp outn xp xn vocm ibias p1 p1b p2 p2b vdd vss
xbias ibias vbp vbnc vbpc vbp3 vcmref vdd vss todra_bias
xfc sump sumn xp xn vbp ibias vbnc vbpc vpl vdd vss todra_fc
xout xp xn gp gn outp outn vdd vss todra_out
xff sump sumn gp gn vbp vbp3 vdd vss todra_ff
xcmfb outp outn vocm vcmref vbnc vpl p1 p1b p2 p2b vdd vss todra_cmfb
.ends todra_ota
