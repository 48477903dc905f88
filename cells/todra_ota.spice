.subckt todra_ota sump sumn outp outn xp xn vocm ibias p1 p1c p1cb p2c p2cb hold pd vdd vss
xbias ibias vbp vbnc vbpc vbp3 vbi vcmref pd vdd vss todra_bias
xcore sump sumn xp xn outp outn vbp ibias vbnc vbpc vpl vbp3 vbi p1 hold vdd vss todra_core
xcmfb outp outn vocm vcmref vbnc vpl p1c p1cb p2c p2cb hold vdd vss todra_cmfb
.ends todra_ota
