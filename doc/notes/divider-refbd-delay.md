# REFBD delay over the corners

The arming check reads REFB, while the mux, FBREF and the sign detector take REFBD, a copy delayed by d in ac_refbuf. REFBD must rise after both the select delay and the end of the arming pulse on PFDRST, counted from the arming LINE fall, or the mux can make a runt and the reference edge can be lost in the PFD's reset. In lock REFB rises d before the ring's edge and must still be low at LINE's fall, half a ring period earlier (0.625 ns at 800 MHz), so d must also stay well under that. The plan aimed at 0.40 to 0.45 ns at every corner.

The delay is an RC of res_high_po (0.35 by 15 um) and a 2 by 2 um MIM between inverters. A first try with a longer resistor gave 0.64 ns at tt_27c_1v80, 0.83 ns at ss_125c_1v71 and 0.49 ns at ff_m40c_1v89 in a scratch deck, a spread of 1.7 to 1. The kit's corners move res_high_po by about 14 % and the MIM by about 12 %, and the resistor gains about 5 % at 125 C, so an RC of these parts alone spreads about 1.8 to 1 between the slow and fast corners, and the inverters spread as much. A flat 0.40 to 0.45 ns is out of reach with these parts.

We set d by the slow corner, where it must stay under 0.5 ns (row refbd_delay), and let it follow the gates at the other corners, where the select path and the arming pulse are faster by about the same factor. The margin over the later of the two therefore stays level instead of shrinking at the slow corner (row refbd_margin).

REFBD's output stage copies the LINE regenerator's (5 um PMOS, 2.5 um lvt NMOS) and its load is close to LINE's, so the FB and FBREF gates see matching edges at every corner. That took the FB-against-FBREF skew from 6.3 and 8.1 ps (tt and ss, REFB into FBREF) to about 1 ps.

Arming now needs REFBD low as well as REFB (REFLOW is a NOR of the two). A REFB that fell just before the arming LINE fall would otherwise leave REFBD high at the mux when SEL switches it, and MUX would rise early.

## Attempts at a flat 0.40 to 0.45 ns

The window allows a spread of 1.125 to 1 between the corners, and every part of this buffer spreads more than that. We tried three changes to the delay branch, each in a scratch deck of ac_refbuf with bench/buffer.sp's loads on the corner headers of signoff, run with ngspice outside signoff on 2026-12-23. The table gives REFB to REFBD, rising, in ps (the present cell gives 361, 468 and 274 in the same deck).

| Attempt | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | Spread |
|---|---|---|---|---|
| res_xhigh_po (0.35 by 5 um) in place of res_high_po | 560 | 712 | 420 | 1.70 |
| NMOS gate capacitor (1.1 by 1 um) in place of the MIM | 348 | 417 | 289 | 1.44 |
| The same, with the slow node read by a PMOS against a weak NMOS load, so that it turns at VDD less the PMOS threshold | 384 | 453 | 331 | 1.37 |

The kit's res_xhigh_po model carries a negative temperature coefficient, but a DC run of a 0.35 by 10 um resistor gave 73.5, 84.5 and 62.5 kOhm at the three corners, the same spread as res_high_po (10.9, 12.7 and 9.4 kOhm). The small MIM spreads 1.49 to 1 between ss and ff (9.25, 11.24 and 7.52 fF for 2 by 2 um, from the area and edge corners together), while an NMOS gate in inversion stays within 1 % (16.3, 16.2 and 16.4 fF). Reading the slow node at VDD less the PMOS threshold turns earlier when hot, which takes the RC part down to 1.19 to 1, but the four gates around it still spread 1.72 to 1 and no share of RC brings the sum under 1.125. A flat delay needs a reference that this two-inverter buffer does not have, and the margin rows (refbd_margin, late_ref_margin) carry the requirement.

The third attempt is now the cell all the same, because the fast corner needed a longer REFBD. With the ring at 800 MHz the divider bench armed a late-reference case with REFB 57 ps after the LINE fall at ff_m40c_1v89, and MUX's low half then ends at REFBD, 300.3 ps after it began, against the 300 ps of row mux_no_runt. With the new cell the same case (REFB 64 ps after the fall) gives 366 ps, and refbd_margin rises from 48 to 105 ps there (`signoff sim signoff/annularclock.toml divider --corner ff_m40c_1v89` on 2026-12-23). The buffer bench gives REFBD 0.387, 0.460 and 0.331 ns after REFB, with its edges unchanged (70, 83 and 62 ps rising), and REFBD now falls 0.15, 0.20 and 0.11 ns after REFB, since M14 clears SLOWN at once. The weak load draws current while REFB is high, about 14 uA more on average from the supply at tt_27c_1v80 in the scratch deck (buffer bench: 0.081 mW for the whole reference buffer).
