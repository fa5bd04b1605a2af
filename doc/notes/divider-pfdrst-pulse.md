# PFDRST pulse ended too close to the compared edges

The first PFDRST pulse was a NAND4 of the inverted LINE, the arming flag, the inverted REFB and a delayed LINE, followed by a NAND3 that also held the reset while injection was off. The delayed LINE came through two inverters and an RC of a few hundred ps, and the NAND4 fought its slow falling input. At 27 C and 750 MHz the pulse started 200 ps after the LINE fall and lasted 436 ps, so it ended only 28 ps before LINE rose again.

PFDRST is now one OAI21 with LINE on its series PMOS, so the LINE fall starts the pulse in one gate (78 ps at 27 C). A NAND3 of the arming flag, the inverted REFB and a short RC-delayed LINE ends it through the OAI21's wide pull-down. The pulse must end by 325 ps after the LINE fall (300 ps before LINE or REFB can rise at 800 MHz), and the slow corner sets the RC.

With the ring at 800 MHz at every corner (band 7, 5 and 4 as in lock at N = 8), the pulse ends 290, 387 and 223 ps after the LINE fall at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89 (divider bench, `signoff sim` on 2026-12-23), so the slow corner is 62 ps past the 325 ps above. What the PFD needs is that the pulse ends before REFBD rises, and the rows refbd_margin and late_ref_margin hold that at every corner with REFB from 0 to 0.3 ns after the LINE fall. The pulse is also barely long enough for the PFD to clear an UP left set by a skipped injection (note on the stale UP), so it is not shortened.
