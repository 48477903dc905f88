.subckt todra_stage vinp vinn vrefp vrefn voutp voutn vocm vicm ibias clk en rst_n ready vdd vss
xctrl ck1 en rst_n pd hold ready vdd vss todra_ctrl
xana vinp vinn vrefp vrefn voutp voutn vocm vicm ibias clk pd hold ck1 vdd vss todra_analog
.ends todra_stage
