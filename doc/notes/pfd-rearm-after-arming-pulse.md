# PFD not re-armed when REFBD follows the arming pulse

The divider bench's row compare_only_up compares UP less DN less the ring's lateness in a compare-only cycle with the same in a normal comparison of a late ring. On commit d5b7420 it read 10.27 ps at ss_125c_1v71 against 10 (−0.09 and −5.48 ps at tt_27c_1v80 and ff_m40c_1v89, `signoff sim signoff/annularclock.toml divider`).

## Cause

The two cycles differ in the detector's history. In a normal comparison the arming pulse on PFDRST ends about 250 ps before REFBD at the slow corner. The pulse precharges each flop's X node through RSTB, and X is then discharged again through its three-device stack (RSTB, CLRB and the clock). In a compare-only cycle the detector has not been reset for almost a whole reference period.

A copy of the bench's deck at ss_125c_1v71 was run with the PFD's inner nodes saved. In the normal comparison X was still at 74 mV when FBREF rose, and CLRB had not yet recovered from the pulse (1.64 V). UP then rose 7.8 ps later after FBREF than in the compare-only cycle, where X was at 0 V.

Device bypass was ruled out: the same deck without bypass gave 10.01 ps against 10.15 ps with it.

## Trials at ss_125c_1v71

Each trial is a copy of the bench's deck with the PFD changed in its netlist. The compare-only figure is given with the detector's reset delay, read as DN's width.

| Discharge stack (RSTB, CLRB, clock devices, um) | compare-only figure (ps) | reset delay (ps) |
|---|---|---|
| 0.84, 0.84, 0.84 (before) | 10.15 | 340 |
| 1.26 each | 5.4 | 363 |
| 1.68 each | 3.6 | 386 |
| 1.68, 0.84, 1.68 | 5.4 to 6.4 | 348 |
| 0.84 each, RSTB device next to X and the clock device at VSS | 5.9 | 369 |

The 1.26 and 1.68 rows were run without device bypass. Widening the CLRB device loads the reset delay's RC node, which lengthens every UP and DN pulse.

The same figure moved by 3 ps at ff_m40c_1v89 between two runs of one netlist that saved different vectors. So a few picoseconds of it are numerical, and the choice was made for the margin at all three corners.

## Fix

Each flop's RSTB and clock devices are twice as wide (1.68 um). The CLRB device stays at 0.84 um, so the reset delay grows by only about 8 ps at ss.

The divider bench on commit e9f630a gives compare_only_up of −1.88, 5.49 and −5.12 ps at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89, with every other row of that bench met. The pfd bench's rows stale_up_cleared and fast_ring_gives_dn hold at the three corners (205.6 to 206.0 ps), from `signoff sim` on the same commit.
