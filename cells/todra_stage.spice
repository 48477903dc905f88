.subckt todra_stage vinp vinn vrefp vrefn voutp voutn vocm vicm ibias clk vdd vss
xclk clk p1 p1b p1e p1eb p2 p2b vdd vss todra_clkgen
xsc vinp vinn vrefp vrefn voutp voutn sump sumn xp xn vicm p1 p1b p1e p1eb p2 p2b vdd vss todra_sc
xota sump sumn voutp voutn xp xn vocm ibias p1 p1b p2 p2b vdd vss todra_ota
.ends todra_stage
