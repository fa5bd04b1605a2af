# REFB edge pulse too narrow for its NOR

The watchdog clears its first flop on a pulse made from each REFB rise, a NOR2 of the inverted REFB and a delayed REFB. When the delay cell was shortened for the PFDRST pulse, the window shrank below what the NOR2's two series PMOS need, and the pulse peaked at 0.49 V. The flop was never cleared, and REFLOST rose on the second DIV edge after the first arming even with REFB running.

The REFB delay is now two delay cells in series, which gives a full-swing pulse (1.87 V peak at 27 C).

The watchdog has since been changed to clear while the reference is low (see the note on the watchdog blind to a reference stuck high), which removed this part.
