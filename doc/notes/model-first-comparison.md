# First comparison after a timeout

The model's drop case showed VCTRL leaving its 0.55 to 1.25 V window after a single missing reference pulse, although the loop relocked. At tt_27c_1v80, N = 8, band 6 and ICP 3 (40 uA into 1.58 pF), one dropped pulse took VCTRL from 0.89 V down to 0.68 V and then up to 1.44 V before the controller saw the loss of lock and restarted from the band search.

The armed SEL of the missing pulse times out, and FB has set DN for the whole timeout (4.5 ns, about 0.11 V). The PFD is then held in reset until the next armed injection's PFDRST, as the architecture asks. But the ring resumed on its own edge at the timeout, so the next armed injection comes at a random phase against REFBD. In this run its ring edge came 3.9 ns early, and the first comparison after the release turned that wait into another DN pulse of 3.9 ns (0.10 V). The ring, now about 10 % slow, skipped its next arming, and REFB's UP then ran for 29 ns until an arming came round.

The first comparison after the PFD is released measures how long the ring waited at the mux, not its period error. The same holds at enable, where the first arming also comes at a random phase, and in the model's slow start, which also went past 1.25 V. The injection has already restarted the ring's phase at that edge, so the second armed comparison is the first that sees the period error.

A first try, in a copy of the divider model only, released the PFD at the PFDRST of the second armed injection after enable or a timeout. With each corner's parameters, VCTRL stayed between 0.78 and 1.05 V after the dropped pulse at tt_27c_1v80. But a ring that is slow after the release never arms, and a PFD that is still held never pumps it up.

## Fix

The PFD is now released when SEL falls at the end of an armed injection that did not time out. In ac_divider, a reset flop (ac_divider_dffr) is clocked by SELN and reset by HOLD or TIMEOUT, and its Q is FREE. It replaces the latch that PULSE used to set. A timeout resets the flop before SEL falls, and TIMEOUT falls only after SELN has risen, so the clock edge finds the flop still in reset. The first comparison after a hold is therefore of a ring that started on REFB. A slow ring that skips its next arming is pumped up by REFB's UP, as the architecture intends. The model's divider does the same: it releases on SEL's fall unless the timer ended that SEL.

The divider bench's pfd_held row now counts releases that do not come within 0.5 ns after a SEL fall that ended an injection. pfdrst_at_timeout can no longer be read from the stuck-low run, because there the PFD is still held from enable when SEL times out. The bench's main run now keeps INJ_EN on for one more count cycle after the last REFB, so its last arming times out with the PFD free. The row reads the delay there, and fails if no such timeout is found.

In the model, with each corner's parameters from the whole run of 2026-12-22 (clean clone of commit 61826c0), at N = 8 (N = 7 at ss_125c_1v71, where N = 8 finds no band), these are the assertion failures of the disturbance cases before and after the change. These runs were made with the model as it was before the ring's lag was added (see the note on the ring's lag):

| Case | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| drop | 1 to 0 (VCTRL peak 1.37 to 1.24 V) | 1 to 0 | 0 to 0 |
| stop | 0 to 0 | 1 to 0 | 0 to 0 |
| slow start | 1 to 1 | 2 to 0 | 1 to 1 |

The slow start still passes 1.25 V at tt_27c_1v80 and ff_m40c_1v89. The ring starts 19 % slow (one band step) and skips its armings, and REFB's UP then runs for whole reference periods. It runs until the ring's phase has caught up with REFB, not just its frequency: at tt_27c_1v80, UP ran for 29 ns without a break and took VCTRL from 0.69 to 1.35 V. Bounding that UP (ending it at the skipped arming, or at REFB's fall) has not been tried in the circuit. The row model_assertions stays pending with this reason.
