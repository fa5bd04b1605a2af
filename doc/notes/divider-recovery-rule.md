# Compare-only and re-phase armings in the transistor divider

The transistor divider now carries the injection rule that the divider model already had (note on compare-only and re-phase armings in the model): only a cycle whose ring was restarted by an injection ending on REFBD is compared, a refused arming in such a cycle gates the ring's own edge into FB, and every other cycle is re-phased to REFBD with the PFD held. This note describes how the select logic does it and the failures we met on the way.

## How it works

The release flop FREE already said whether the PFD is free. It is set by the fall of SEL at the end of an injection that did not time out, so in the new logic it also means that the cycle is phased. Every way out of a phased cycle resets it.

| Signal | What it is |
|---|---|
| ARM | the check, registered on the LINE rise before the last state, now only in a phased cycle (Q0, FREE) |
| SEEN | a REFB rise since the last injection, a flop clocked by REFB and held clear while SEL is high |
| COMPARE | set at the check's LINE fall when REFB is high, cleared at the next LINE fall. FB is LINE gated by SEL or COMPARE |
| UNPH | one ring period after the end of a compare, or after a check that found REFB low but SEEN set or REFBD high. It resets FREE |
| FALL1 to FALL3 | LINE falls since REFB fell, held clear while REFB or TIMEOUT is high |
| AFTER | a timeout since REFB last fell, so that the re-phase comes one fall later |
| RARM | the re-phase flag, registered on the LINE rise when the counted fall is next and the cycle is unphased and enabled |
| RELOADN | low while a re-phase SEL is high, so that the injected edge loads the counter as a wrap does |
| BOUND | LOCKED, SEL and a LINE rise with no REFBD after two inverters, which holds the PFD at once through FREEG and resets FREE |

SEL is set at a LINE fall by the normal check (ARM, both reference taps low, SEEN clear) or by the re-phase flag. ARMED is set only by SEL with FREE high, so re-phase armings leave it clear, and only normal armings make the arming pulse on PFDRST.

The dropped-pulse bound is the one of the model (note on the dropped pulse in lock). Once the controller's locked flag is set, a compared arming whose REFBD has not come shortly after the ring's own edge holds the PFD, so DN lasts about 140 to 270 ps instead of the whole SEL timeout. LOCKED is a new input of ac_divider and of the top level, from status bit 0 of the controller. The transistor loop bench and the pump bench's comparison run with it low.

## Failures on the way

Each was found in scratch decks of ring, divider and PFD (tt, ss and ff headers of the model bench) or in `signoff sim signoff/annularclock.toml divider` on the working tree after commit 658619b.

1. The re-phase injection did not restart the count. The counter's next-state gates load K only through TC and rely on every Q being 0 in that state, so forcing TC alone in another state loaded a wrong value (the first normal check after a re-phase came 5.5 ring periods after the injection instead of 7.5 at tt_27c_1v80). The next-state gates are now AOI22 with RELOADN masking the count's own term.
2. The first bound was far too slow. Taken from LINEI, which drives four clock pins, and passed through the release flop's reset to PFDRST, it gave a lone DN of 677 ps at tt_27c_1v80. Through LINED it was still 267 ps. It now starts from two small inverters on LINE and reaches PFDRST through one NOR2 (FREEG), for 190, 269 and 145 ps at tt, ss and ff in the scratch deck.
3. The new gates slowed the select path. SEL driving three more gates and SEEN's reset on SELN, together with the bound's inverter on LINEN, moved sel_clear_ps in the model bench from 251 to 312 ps at tt_27c_1v80 and the timeout at ss_125c_1v71 from 5.86 to 6.02 ns, past the 6 ns row. Those gates now hang on SELB and SELI, and the model bench reads 168, 226 and 133 ps of select delay and 4.49, 5.93 and 3.31 ns of timeout at tt, ss and ff.
4. The model bench read its injection delays from armings that were bounded, because LOCKED was high for the whole deck and its ring waits 300 ps at the mux. LOCKED now rises only after the last reference edge.
5. The re-phase flag was a TSPC flop, which kept its value while the ring waited at the mux. After a timeout the ring resumed and re-armed at its first LINE fall instead of the third. RARM is now a flop cleared with the count of falls.
6. After a dropped pulse at ff_m40c_1v89, the re-phase at the third fall after the timeout waited 3.47 ns for REFBD against a timeout of 3.26 ns. The second timeout came 150 ps after the next REFB rise, and REFLOST was raised. The model had the same sequence with 3.0 ns of wait. After a timeout the re-phase now comes one fall later, in the model and in the transistors. At ss_125c_1v71 the next REFB then comes first and the ring is re-phased one reference cycle later, which the model's drop_lock row still meets.
7. A re-phase can arm right after the held flags are copied, and the ring then stops at the mux with HALF high, so WCLR stays high until the injected edge (5 ns at tt_27c_1v80 in the bench). The flags are already copied and nothing is compared in a re-phase cycle, so this is harmless. The bench's held-flag check now follows WCLR to the end of that wait.

## Limits

The compare flop samples REFB about when SEL's set gate does, but not at the same instant. When REFB rises inside the arming decision, both a SEL runt and a compare can occur (once at tt_27c_1v80 in a scratch deck), and the next cycle is then re-phased instead of compared. A bound that fires when REFBD comes 100 to 250 ps after LINE can leave a short pulse on FREEG. With LOCKED high the loop sits within a few picoseconds, so this only follows a disturbance.
