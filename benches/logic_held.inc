* LOGIC OUTPUTS IN THE RUNNING STATE
* For the benches of todra_analog, which hold the stage in its running state and leave
* todra_ctrl out: pd and hold low through about the output resistance of the logic's
* sg13g2_inv_1 drivers, and ck1 loaded by the clock pins of its eleven flip-flops (2.8 fF each
* in the kit's typical library).
Vpd pds 0 dc 0
Rpd pds pd 2k
Vhl holds 0 dc 0
Rhl holds hold 2k
Cck1 ck1 0 31f
