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
| RELOADN | low while a re-phase SEL is high, so that the injected edge loads the counter as a wrap does. It is the fourth input of the terminal-count gate (ac_divider_oai31) |
| BOUND | LOCKED, SEL and a LINE rise with no REFBD after two inverters. It holds the PFD at once through the fourth input of the PFDRST gate (ac_divider_oai211) and resets FREE |

SEL is set at a LINE fall by the normal check (ARM, both reference taps low, SEEN clear) or by the re-phase flag. ARMED is set only by SEL with FREE high, so re-phase armings leave it clear, and only normal armings make the arming pulse on PFDRST.

The dropped-pulse bound is the one of the model (note on the dropped pulse in lock). Once the controller's locked flag is set, a compared arming whose REFBD has not come shortly after the ring's own edge holds the PFD, so DN lasts a few hundred picoseconds instead of the whole SEL timeout. LOCKED is a new input of ac_divider and of the top level, from status bit 0 of the controller. The transistor loop bench and the pump bench's comparison run with it low.

## Failures on the way

Each was found in scratch decks of ring, divider and PFD (tt, ss and ff headers of the model bench) or in `signoff sim signoff/annularclock.toml divider` on the working tree after commit 658619b.

1. The re-phase injection did not restart the count. The counter's next-state gates load K only through TC and rely on every Q being 0 in that state, so forcing TC alone in another state loaded a wrong value (the first normal check after a re-phase came 5.5 ring periods after the injection instead of 7.5 at tt_27c_1v80). The next-state gates are now AOI22 with RELOADN masking the count's own term.
2. The first bound was far too slow. Taken from LINEI, which drives four clock pins, and passed through the release flop's reset to PFDRST, it gave a lone DN of 677 ps at tt_27c_1v80. Through LINED it was still 267 ps. It now starts from two small inverters on LINE. Through a NOR2 on FREEN in front of the old PFDRST gate it gave 190, 269 and 145 ps at tt, ss and ff in the scratch deck, but that NOR2 also sat in the release and timeout paths (failure 8).
3. The new gates slowed the select path. SEL driving three more gates and SEEN's reset on SELN, together with the bound's inverter on LINEN, moved sel_clear_ps in the model bench from 251 to 312 ps at tt_27c_1v80 and the timeout at ss_125c_1v71 from 5.86 to 6.02 ns, past the 6 ns row. Those gates now hang on SELB and SELI, and the model bench reads 168, 226 and 133 ps of select delay and 4.49, 5.93 and 3.31 ns of timeout at tt, ss and ff.
4. The model bench read its injection delays from armings that were bounded, because LOCKED was high for the whole deck and its ring waits 300 ps at the mux. LOCKED now rises only after the last reference edge.
5. The re-phase flag was a TSPC flop, which kept its value while the ring waited at the mux. After a timeout the ring resumed and re-armed at its first LINE fall instead of the third. RARM is now a flop cleared with the count of falls.
6. After a dropped pulse at ff_m40c_1v89, the re-phase at the third fall after the timeout waited 3.47 ns for REFBD against a timeout of 3.26 ns. The second timeout came 150 ps after the next REFB rise, and REFLOST was raised. The model had the same sequence with 3.0 ns of wait. After a timeout the re-phase now comes one fall later, in the model and in the transistors. At ss_125c_1v71 the next REFB then comes first and the ring is re-phased one reference cycle later, which the model's drop_lock row still meets.
7. The re-phase reload first went through an inverter and a NAND2 after the terminal-count NOR3, so the next-state path was two gates longer. The counter bench at ss_125c_1v71 then gave no DIV edge at all. There the bench's LINE, an inv_1 from MUX, reached only 1.2 V at 1.2 GHz under the divider's LINE loads, so SEL kept its initial high state and the reload held the counter at K. The reload is now a fourth input of the terminal-count gate, and the counter bench drives LINE from an inv_4, nearer the ring's 10/5 um regenerator.
8. With the bound's NOR2 (FREEG) between the release flop and the PFDRST gate, the PFD was released 576 ps after the SEL fall at ss_125c_1v71 (row pfd_held allows 500) and PFDRST followed a timeout after 339 ps (row pfdrst_at_timeout allows 300, 168 ps before the change). The bound is now a fourth input of the PFDRST gate, so FREE drives that gate directly again. Its PMOS at 3 um cut the lone DN to 39 ps at ff_m40c_1v89, under the 50 ps that the bench's row keeps, so it has the hold term's 1 um.
9. In the divider bench's near-1 GHz case at ss_125c_1v71, REFB every 8.5 ns left a low phase too short for the re-phase's count of falls, and the ring never armed. That case now runs REFB every 10 ns, as the loop does.
10. A re-phase can arm right after the held flags are copied, and the ring then stops at the mux with HALF high, so WCLR stays high until the injected edge (5 ns at tt_27c_1v80 in the bench). The flags are already copied and nothing is compared in a re-phase cycle, so this is harmless. The bench's held-flag check now follows WCLR to the end of that wait.

## Limits

The compare flop samples REFB about when SEL's set gate does, but not at the same instant. When REFB rises inside the arming decision, both a SEL runt and a compare can occur (once at tt_27c_1v80 in a scratch deck), and the next cycle is then re-phased instead of compared. A bound that fires when REFBD comes 100 to 250 ps after LINE can leave a short pulse on PFDRST. With LOCKED high the loop sits within a few picoseconds, so this only follows a disturbance.

## Results

The divider bench's main run now continues after the timeout with the PFD free: a re-phase, one edge 6.5 ns early (2 ns wide, like the edge before it), a re-phase to the next, and, with LOCKED high, a dropped edge. The compare-only case is the existing edge 0.5 ns before the arming check, and its re-phase is injected by the next edge. `signoff sim signoff/annularclock.toml divider --corner CORNER` on commit 43b2daf (tt_27c_1v80, ff_m40c_1v89) and 9daac6c (ss_125c_1v71, the same deck, netlist and post script), with other work sharing the machine:

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| compare-only: ring late by (ps) | 718.6 | 639.0 | 772.5 |
| compare_up_error_ps | 0.41 | 10.50 (row allows 10) | −2.73 |
| rephase_pump, rephase_count | 0, 8 | 0, 8 | 0, 8 |
| late_dn, late_rephased | 0, 1 | 0, 1 | 0, 1 |
| drop_dn_ps | 163.6 | 252.5 | 107.6 |
| sel_delay_ps | 168.7 | 221.7 | 134.8 |
| sel_timeout_ns | 4.52 | 5.97 | 3.34 |
| refbd_margin_ps | 77.6 | 41.9 | 92.4 |
| pfdrst_timeout_ps | −37.5 | −59.4 | −13.9 |
| mux_min_pulse_ps | 421.7 | 579.2 | 369.5 |
| divider bench CPU minutes | 3.27 | 3.38 | 3.47 |
| counter bench CPU minutes (commit 43b2daf) | 0.46 | 0.54 | 0.61 |

Every other row of the two benches (false REFLOST, held flags, PFD releases, late reference, fb_skew, the near-1 GHz arming pulse of 217.5 ps at ss_125c_1v71, the counter at 1200 MHz and the watchdog) is met at the three corners. compare_up_error_ps compares the compare-only cycle with the normal comparison of a ring 100 to 150 ps late in the same run, so the PFD's own offset cancels. At ss_125c_1v71 the two differ by 10.5 ps, which comes from the PFD (UP runs about 640 ps alone before DN rises) and stays listed. The OAI211's third series NMOS took refbd_margin at ss_125c_1v71 from 96.8 to 41.9 ps against 40, and sel_timeout_ns there is 5.97 ns against 6, so both are close to their rows.

The benches took 3.73, 3.92 and 4.08 CPU minutes together, against 2.42 to 2.46 before the change (note on the divider bench CPU time). The main run grew by about 60 ns of simulated time for the new cases, and these runs shared the machine with others, so the figures are not from an idle machine.
