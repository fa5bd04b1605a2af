# PFD reset delay spread

The first detector used static flops of the 7474 kind (six NAND gates each, D and preset tied high) with a NAND and NOR reset path. Its reset pulse was 300 ps at tt_27c_1v80 and spread 1.70 to 1 between ff_m40c_1v89 and ss_125c_1v71, because the loop had seven loaded gates with NAND3 and NOR stacks, and gate delay alone spreads about 1.6 to 1 over these corners.

We replaced the flops with a TSPC-style flop whose output node Y is active high, so the reset AND is one NAND on the two Y nodes. That NAND drives a res_high_po (0.35 x 7 um) into an NMOS gate capacitor, and the slow node is used directly as the gate of the PMOS that clears X, so no detector inverter sits in the loop. The RC part spreads about 1.2 to 1 and the rest of the loop is three light stages, which gives 149, 180 and 214 ps at ff, tt and ss in the pump testbench.
