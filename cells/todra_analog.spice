.subckt todra_analog vinp vinn vrefp vrefn voutp voutn vocm vicm ibias clk pd hold ck1 vdd vss
xclk clk hold p1 p1b p1e p1eb p2 p2b p1c p1cb p2c p2cb ck1 vdd vss todra_clkgen
xsc vinp vinn vrefp vrefn voutp voutn sump sumn xp xn vicm p1 p1b p1e p1eb p2 p2b vdd vss todra_sc
xota sump sumn voutp voutn xp xn vocm ibias p1 p1c p1cb p2c p2cb hold pd vdd vss todra_ota
.ends todra_analog
