# Stale UP outlasts the arming pulse

When a reference edge comes 0.5 ns before the arming LINE fall, the divider skips that injection and the free PFD lets REFBD set UP, which stays set through the next count cycle. The next armed injection's PFDRST pulse must clear it before REFBD comes. The divider bench's late-reference case one count cycle after the skipped one tests exactly this, but until now its reference edge landed inside the arming decision, so the arming was refused and the case was never an armed one.

With the ring at 800 MHz that case arms, and the row late_ref_up counts it as missed at every corner, because UP is still above half the supply when PFDRST ends. In `signoff sim signoff/annularclock.toml divider` at each corner on 2026-12-23:

| | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| REFB after the arming LINE fall (ps) | 153 | 140 | 152 |
| PFDRST rise to the stale UP's fall (ps) | 242 | 317 | 190 |
| Arming pulse (ps) | 202 | 244 | 147 |
| UP's fall after the pulse ends (ps) | 39 | 73 | 42 |
| UP's fall before REFBD rises (ps) | 202 | 130 | 212 |

REFBD then sets UP as it should, so the comparison itself starts from the neutral state.

The pulse cannot simply grow. Its end must stay 40 ps before REFBD (row refbd_margin), and REFBD may not come later than 0.5 ns (row refbd_delay), so at ss_125c_1v71 a pulse long enough for this PFD would end at about 470 ps after the LINE fall, past the 460 ps of REFBD. The clear has to be faster in the PFD itself.

## Where the time went

In a scratch deck of ac_pfd alone (RST from the divider's OAI21, REF and FB through the divider's AND2 gates, 6 fF on each output), the flop's Y node was cleared 106, 140 and 82 ps after RST rose at the three corners. The rest, 130 to 170 ps, was the four inverters from Y to UP. RST reached UP through seven stages: the RST inverter, X, Y and the four output inverters.

A NOR with RST in front of QU would clear UP in three stages, but its series PMOS must be twice as wide to keep the set path, and that load on RST cut the arming pulse by 55 to 63 ps in the same deck. The fix below costs it 12 to 13 ps.

## Fix

The first inverter after QU (UQB) is now a NAND with RSTB, so RST clears UP through the RST inverter, UQB and the UP driver. UQT, the always-on pass gate's output that feeds the UPB driver, gets a 0.84 um NMOS on RST, so UPB rises together with UP's fall. That NMOS fights the pass gate only while QU is still high, for about 100 ps of a stale clear, and never in lock, where UP is low at every arming. The DN side is the same. The RST inverter went from 3/1.5 to 4.5/2.25 um to carry the NANDs, and the NAND's QU-side PMOS from 1.68 to 2.2 um so that its added drain leaves the reset delay where it was. The flop's own reset and the reset AND are unchanged.

| Scratch deck of ac_pfd | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| RST rise to UP fall, before (ps) | 237 | 313 | 185 |
| RST rise to UP fall, now (ps) | 127 | 169 | 98 |
| RST rise to UPB rise, now (ps) | 140 | 183 | 108 |
| Reset delay, UP and DN set together, before (ps) | 315.1 | 365.5 | 262.3 |
| Reset delay, now (ps) | 315.5 | 366.2 | 262.1 |
| REF to UP, before and now (ps) | 310, 315 | 381, 388 | 260, 264 |

The reset delay is the mean width of UP and DN with REF and FB rising together. REF to UP moved by the same amount on the DN side, so it does not move the static offset.

In the divider bench, with ARM now registered on the LINE rise (note on ARM registered on the LINE rise), the stale UP of the armed late-reference case falls 130 and 173 ps after PFDRST rises at tt_27c_1v80 and ss_125c_1v71, 60 and 105 ps before the pulse ends, and late_ref_up is 0 at every corner. The pfd bench's rows still hold, and the fault pfd_weak_reset now puts all four RSTB pull-ups (on each flop's X and on each output NAND) at minimum width, which leaves UP above 1.7 V after the 130 ps pulse at every corner.

The pump bench sees the same reset delay. At ff_m40c_1v89 its corner deck gave 258.86 ps with the old PFD (scratch copy of the deck) and 258.84 ps with the new one (`signoff sim signoff/annularclock.toml pump --corner ff_m40c_1v89`), with trim_step 2.303 and 2.356 ps and trim_range_high 29.30 and 29.38 ps. The trim step grows by about 2 % with the same reset delay. The NAND changes the edges of UQB and DQB, which most likely moves the charge of each pulse a little; this was not looked into further. At ss_125c_1v71 `signoff sim` of the pump bench gave trim_step 3.348 ps, trim_range_high 48.34 ps and trim_range_low −47.60 ps, against 3.27, 47.6 and −47.3 ps in the whole run of commit 4c5e213. The same deck with the slow corner's models and the fast corner's lock point gave a reset delay of 318.7 ps before and 319.9 ps after.
