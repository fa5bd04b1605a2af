# Watchdog blind to a reference stuck high from the start

The REFB watchdog counted DIV falls and was cleared by a short pulse at each REFB rise. Because a free-running ring slips against REFB, it was held off until the first armed injection (see the note on REFLOST raised before the first injection). A reference stuck high from enable never lets SEL arm, so the watchdog never started and REFLOST stayed low while the controller, clocked by REFB, stood still.

The first flop of the watchdog is now cleared for as long as REFB and REFBD are both low, instead of by a pulse at REFB's rise. REFLOST then needs two DIV falls inside one high phase of the reference, about 5.4 ns with REFBD's delay. While injection is on the ring runs within 1.25 times its target, so DIV falls are at least 8 ns apart and a running reference can never do that, slipping or not. The first-arming gate and the REFB edge pulse, with its two delay cells, are gone, and a reference stuck high is caught from enable (row reflost_stuck_high).

A stopped reference that stays low is caught by the SEL timeouts instead: each timeout is counted, a REFB high clears the count, and the second timeout in a row raises REFLOST.
