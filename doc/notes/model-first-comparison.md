# First comparison after a timeout

The model's drop case showed VCTRL leaving its 0.55 to 1.25 V window after a single missing reference pulse, although the loop relocked. At tt_27c_1v80, N = 8, band 6 and ICP 3 (40 uA into 1.58 pF), one dropped pulse took VCTRL from 0.89 V down to 0.68 V and then up to 1.44 V before the controller saw the loss of lock and restarted from the band search.

The armed SEL of the missing pulse times out, and FB has set DN for the whole timeout (4.5 ns, about 0.11 V). The PFD is then held in reset until the next armed injection's PFDRST, as the architecture asks. But the ring resumed on its own edge at the timeout, so the next armed injection comes at a random phase against REFBD. In this run its ring edge came 3.9 ns early, and the first comparison after the release turned that wait into another DN pulse of 3.9 ns (0.10 V). The ring, now about 10 % slow, skipped its next arming, and REFB's UP then ran for 29 ns until an arming came round.

The first comparison after the PFD is released measures how long the ring waited at the mux, not its period error. The same holds at enable, where the first arming also comes at a random phase, and in the model's slow start, which also went past 1.25 V. The injection has already restarted the ring's phase at that edge, so the second armed comparison is the first that sees the period error.

The fix we propose is in the divider. The PFD stays in reset until the PFDRST of the second armed injection after enable or a timeout, instead of the first, so a random wait never reaches the pump. It has not been made in the circuit. We tried it in a copy of the divider model only, with each corner's parameters from the model bench runs in the note on the model bench: VCTRL then stayed between 0.78 and 1.05 V after the dropped pulse at tt_27c_1v80 (0.63 to 1.00 V at ss_125c_1v71, 0.93 to 1.10 V at ff_m40c_1v89), the stop case did the same, and lock times and bandwidths did not change. The slow start still went past 1.25 V at every corner, because a ring that starts 16 % slow skips its armings and REFB's UP runs for whole reference periods. The model follows the divider as drawn, and its VCTRL window assertion counts these excursions (model_assertions).
