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

The pulse cannot simply grow. Its end must stay 40 ps before REFBD (row refbd_margin), and REFBD may not come later than 0.5 ns (row refbd_delay), so at ss_125c_1v71 a pulse long enough for this PFD would end at about 470 ps after the LINE fall, past the 460 ps of REFBD. The clear has to be faster in the PFD itself (its reset path to UP). Until then the row stands in signoff/pending with these figures.
