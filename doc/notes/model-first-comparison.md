# First comparison after a timeout

The model's drop and stop cases showed VCTRL leaving its 0.55 to 1.25 V window after a single missing reference pulse, although the loop relocked. At tt_27c_1v80 with the first loop's pump codes (band 6 at ICP 5), one dropped pulse at N = 8 took VCTRL from 0.83 V to 0.51 V and then up to 1.61 V before the controller restarted the sequence. With the pump codes from the model (ICP 2 in band 6) it went from 0.83 to 0.67 V and back, inside the window.

The sequence is the same at every corner. The armed SEL of the missing pulse times out, and FB has set DN for the whole timeout (4.6 ns at tt, 60 uA into 1.6 pF, 0.17 V). The PFD is then held in reset until the next armed injection's PFDRST, as the architecture asks. But the ring resumed on its own edge at the timeout, so the next armed injection comes at a random phase against REFBD. In this run its ring edge came 3.9 ns early, and the first comparison after the release turned that wait into another DN pulse of 3.9 ns. The ring, now about 10 % slow, skipped its next arming, and REFB's UP then ran for 27 ns until an arming came round.

The first comparison after the PFD is released measures how long the ring waited at the mux, not its period error. The same holds at enable, where the first arming also comes at a random phase. The injection has already restarted the ring's phase at that edge, so the second armed comparison is the first that sees the period error.

The fix we propose is in the divider. The PFD stays in reset until the PFDRST of the second armed injection after enable or a timeout, instead of the first, so a random wait never reaches the pump. It has not been made or run here. The model follows the divider as drawn, and until the fix the kick is bounded only by the pump code: it is the reason the model's pump codes come from a = 0.17 at each band rather than from the first loop's codes.
