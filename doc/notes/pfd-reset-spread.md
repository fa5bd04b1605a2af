# PFD reset delay spread

The first detector used static flops of the 7474 kind (six NAND gates each, D and preset tied high) with a NAND and NOR reset path. Its reset pulse was 300 ps at tt_27c_1v80 and spread 1.70 to 1 between ff_m40c_1v89 and ss_125c_1v71, because the loop had seven loaded gates with NAND3 and NOR stacks, and gate delay alone spreads about 1.6 to 1 over these corners.

We replaced the flops with a TSPC-style flop whose output node Y is active high, so the reset AND is one NAND on the two Y nodes. That NAND drives a res_high_po (0.35 x 7 um) into an NMOS gate capacitor, and the slow node is used directly as the gate of the PMOS that clears X, so no detector inverter sits in the loop. The RC part spreads about 1.2 to 1 and the rest of the loop is three light stages, which gives 149, 180 and 214 ps at ff, tt and ss in the pump testbench.

Since then the PFD's reset devices were sized for the 134 to 272 ps arming pulse on PFDRST (note on the loop pumped to the rail). The pump bench now reads the reset delay as the mean width of UP and DN: 309, 360 and 254 ps at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89 (`signoff sim` without samples, on 2026-12-22, in the note on the pump testbench after REFBD). That is a spread of 1.42 to 1 between ss and ff. The trim step is set at the corner with the longest reset delay, and the 3.53 ps step at ss_125c_1v71 is listed in signoff/pending.
