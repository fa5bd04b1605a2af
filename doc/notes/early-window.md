# Sign detector decision cut short by SEL

The first ac_early was a mutual exclusion element of two cross-coupled NAND3 gates whose third input was SEL, followed by the usual metastability filter and a set-reset latch. SEL falls about 120 ps after the later of the two armed edges, and its fall also released the arbiter. Near the flip point the arbiter had not resolved by then, so the set pulse was cut and EARLY read late. The early bench at tt_27c_1v80 put the flip point at LINE 4.0 ps ahead of REFBD. With two input inverters in front of the arbiter, which delay its decision further, it moved to 9.0 ps, and two runs near it left EARLY between the rails 450 ps after the edges.

The decision window is now a latch of its own (OPEN). SEL opens it, and once SEL has fallen it stays open while both LINE and REFBD are high, so it closes on the first input fall, about half a ring period after the armed edges. OPEN gates only the set of the hold latch, and the arbiter stacks carry no enable. The hold stack takes both inputs in two series paths with the order swapped, so LINE and REFBD see the same load from it. With the window held, the circuit with the input inverters flipped at LINE 5.3 ps ahead, and the rest of that offset came from the edge rates (see the note on them).
