# REFBD's edge against the one-inverter LINE regenerator

The divider's FB gate takes LINE and its FBREF gate takes REFBD, and the two gates only match if the two edges do. REFBD's output stage was a copy of the old regenerator's output stage (5/2.5 um), so that its edge tracked LINE's. The faster ring regenerates LINE with one 10/5 um inverter, and with the divider bench at the loop's lock points the skew of FB against FBREF moved to -5.72 ps at ss_125c_1v71 (limit 5 ps), with -1.10 ps at tt_27c_1v80 and +0.77 ps at ff_m40c_1v89.

A copy of the new regenerator's 10/5 um stage overshot, because REFBD's predriver is a full inverter where LINE's is a starved stage: +7.26, +4.91 and +8.49 ps. 6.4/3.2 um gave +2.34, -0.48 and +5.12 ps. The stage is now 5.8/2.9 um, which gives +1.14, -2.20 and +3.42 ps (divider bench, signoff sim at each corner on 2026-12-23).

The sharper REFBD moved the sign detector's offset at ff_m40c_1v89 from 1.96 to 2.58 ps. That is inside the 3 ps of early_offset_corner, but past the 2 ps at which early_sign tests the decision, so early_sign stands in signoff/pending. The two rows pull the stage in opposite directions at the fast corner, and no width between 5 and 5.8 um meets both with margin.

The divider, early and pump benches first ran the ring at the lock points of the old ring (band 7 at 1.07 V at the slow corner). On the faster ring that is about 980 MHz, where the arming pulse on PFDRST came out as a runt and the divider bench's post stopped with "no PFDRST rise at the arming". They now run where the loop bench locked in the whole run of commit a16e643: band 5 at 0.961 V, band 7 at 0.696 V and band 4 at 0.941 V.
