# Injected cycle 74 ps long: the mux broke before it made

The first loop with the transistor ring (other blocks behavioural, typical corner) locked with FB and FBREF aligned, yet every injected ring cycle was 74 ps longer than the other seven. That put a 74 ps sawtooth on the output and the reference spur at −23.6 dBc.

The cause was in the injection mux. SEL arms about 60 ps after LINE falls, while the falling edge is still passing through the mux. The LINE pull-up was gated by SEL and the REFB pull-up by SELB, so when SEL rose the first one opened at once and the second closed only an inverter delay later. For that gap nothing drove the mux's inner node high, and MUX fell 85 ps late (191 ps after LINE, against 106 ps in the other cycles). The next rising edge, taken from REFB, started late by the same amount.

The fix is a second select inverter. The LINE pull-up and the REFB pull-down now take the delayed select (SELD), so at arming the REFB pull-up is on before the LINE pull-up opens, and at release the LINE pull-down is on before the REFB pull-down opens. Both inputs are at the same level at those moments, so the overlap draws no current.
