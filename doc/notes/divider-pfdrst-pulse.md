# PFDRST pulse ended too close to the compared edges

The first PFDRST pulse was a NAND4 of the inverted LINE, the arming flag, the inverted REFB and a delayed LINE, followed by a NAND3 that also held the reset while injection was off. The delayed LINE came through two inverters and an RC of a few hundred ps, and the NAND4 fought its slow falling input. At 27 C and 750 MHz the pulse started 200 ps after the LINE fall and lasted 436 ps, so it ended only 28 ps before LINE rose again.

PFDRST is now one OAI21 with LINE on its series PMOS, so the LINE fall starts the pulse in one gate (78 ps at 27 C). A NAND3 of the arming flag, the inverted REFB and a short RC-delayed LINE ends it through the OAI21's wide pull-down. The pulse must end by 325 ps after the LINE fall (300 ps before LINE or REFB can rise at 800 MHz), and the slow corner sets the RC.
