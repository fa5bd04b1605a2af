# REFBD delay over the corners

The arming check reads REFB, while the mux, FBREF and the sign detector take REFBD, a copy delayed by d in ac_refbuf. REFBD must rise after both the select delay and the end of the arming pulse on PFDRST, counted from the arming LINE fall, or the mux can make a runt and the reference edge can be lost in the PFD's reset. In lock REFB rises d before the ring's edge and must still be low at LINE's fall, half a ring period earlier (0.625 ns at 800 MHz), so d must also stay well under that. The plan aimed at 0.40 to 0.45 ns at every corner.

The delay is an RC of res_high_po (0.35 by 15 um) and a 2 by 2 um MIM between inverters. A first try with a longer resistor gave 0.64 ns at tt_27c_1v80, 0.83 ns at ss_125c_1v71 and 0.49 ns at ff_m40c_1v89 in a scratch deck, a spread of 1.7 to 1. The kit's corners move res_high_po by about 14 % and the MIM by about 12 %, and the resistor gains about 5 % at 125 C, so an RC of these parts alone spreads about 1.8 to 1 between the slow and fast corners, and the inverters spread as much. A flat 0.40 to 0.45 ns is out of reach with these parts.

We set d by the slow corner, where it must stay under 0.5 ns (row refbd_delay), and let it follow the gates at the other corners, where the select path and the arming pulse are faster by about the same factor. The margin over the later of the two therefore stays level instead of shrinking at the slow corner (row refbd_margin).

REFBD's output stage copies the LINE regenerator's (5 um PMOS, 2.5 um lvt NMOS) and its load is close to LINE's, so the FB and FBREF gates see matching edges at every corner. That took the FB-against-FBREF skew from 6.3 and 8.1 ps (tt and ss, REFB into FBREF) to about 1 ps.

Arming now needs REFBD low as well as REFB (REFLOW is a NOR of the two). A REFB that fell just before the arming LINE fall would otherwise leave REFBD high at the mux when SEL switches it, and MUX would rise early.
