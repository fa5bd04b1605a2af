# REFLOST raised before the first injection

The REFB watchdog first counted DIV edges from the moment INJ_EN rose. Until the first arming the ring still runs free, a little fast so that it will wait at the mux, and DIV slips against REFB by that margin every reference cycle. In the divider testbench at 27 C the ring ran 250 ps a cycle fast, and two DIV falls landed inside one REFB period before the first arming. REFLOST latched, arming stopped after a single injection, and the loop would have been left with the pump off.

The watchdog is now held cleared until SEL has been armed once after INJ_EN rose (a flag clocked by SEL and cleared by INJ_EN low). From the first arming on, every injected cycle starts on a REFB edge, so a fast ring cannot put two DIV edges between reference edges. A reference that stops low still arms and times out, so it is caught as before. A reference stuck high from the start is not seen, because no arming ever happens.

The watchdog has since been changed to clear while the reference is low (see the note on the watchdog blind to a reference stuck high), which removed this part.
