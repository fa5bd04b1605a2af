# ARM registered on the LINE rise

The arming pulse on PFDRST runs from the arming LINE fall to the fall of the delayed LINE, but only while the counter's ARM is high. ARM was a TSPC flop clocked by CLK, which comes from MUX through the divider's inverter and clock driver, and MUX itself comes one inverter after the mux. So ARM rose a buffer, a clock driver and a flop after the MUX edge that entered the last state, which left it racing the LINE fall half a ring period later.

That race was already lost at 800 MHz at ss_125c_1v71. In the divider bench (scratch copy of the deck at commit 3b1a599 with ARM, PULSEN and LINED written out), ARM crossed half the supply only about 10 ps before the arming LINE fall, PULSEN took another 100 ps to fall through its three-high stack, and PFDRST only started 218 ps after the LINE fall. The arming pulse was 134 ps wide and peaked at 1.32 V. With the ring near 1 GHz it shrinks to a runt (note on the MUX buffer and the arming pulse).

ARM is now registered on LINEI, the buffered LINE, at the LINE rise just before the MUX edge that enters the last state. The counter still holds the state before the last there, because MUX trails LINE by the mux and its buffer, and ARMD changes only a clock driver and a flop after MUX. So the flag is ready half a ring period earlier than before, with the same decode. ARM now falls at the LINE rise of the last state, after the arming pulse has ended.

The divider bench has a case for it at the slow corner. Band 7 at VCTRL = 1.25 V, the top of the VCTRL window, runs the ring at 1038 MHz there. The row arming_pulse_1g holds the narrowest arming pulse with the PFD free at 200 ps or more, which covers the 173 ps that the PFD needs to clear a stale UP at this corner (note on the stale UP).

| Figure at ss_125c_1v71 | before | now |
|---|---|---|
| Arming pulse at 800 MHz (ps) | 134 | 279 |
| Start of the pulse after the LINE fall at 800 MHz (ps) | 218 | 122 |
| Arming pulse near 1 GHz (ps) | 0 (runt) | 264 |
| ARM before the arming LINE fall near 1 GHz (ps) | −125 | 139 |

The figures are from the divider bench run in a scratch copy of the deck (`ngspice -b` on the corner's header, then scripts/divider_post.py), the same deck that `signoff sim signoff/annularclock.toml divider --corner ss_125c_1v71` runs. The "before" column at 800 MHz is the deck of commit 3b1a599 with the old ac_pfd. Near 1 GHz it is the new deck and PFD with the divider of commit 3b1a599, where the arming pulse never reached half the supply, so the row fails on the old ARM.

Two things moved with it. The pulse now ends later at the slow corner (400 ps after the LINE fall against 351 ps), so refbd_margin fell from 96.8 to 47.6 ps there, still above its 40 ps. The clock load on LINEI slows the start of the SEL timeout, which grew from 5.82 to 5.86 ns at ss_125c_1v71 against its 6 ns limit.
