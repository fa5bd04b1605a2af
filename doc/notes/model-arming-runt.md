# Runt at arming without the delayed reference

With the reference buffer on the first loop's main line, which has no delayed output, the model took REFBD equal to REFB (both 106 ps after REF_IN at tt_27c_1v80). Runs from reset then gave MUX pulses of 120 to 260 ps at the first armed injections at every corner, against the 300 ps that the ring model asserts.

In each case REFB rose 20 to 70 ps after LINE's fall in the last counter state. The arming check had seen REFB low, SEL rose 164 ps after the fall, and the mux switched to a reference input that was already high. This is the failing case of the review's finding G8, reproduced in the model.

The fix is the delayed copy REFBD (0.40 to 0.45 ns after REFB) for the mux, FBREF and the detector. The model also arms only when REFB and REFBD are both low at LINE's fall, as the divider does on its own branch, because a REFB that fell just before LINE would otherwise leave the mux switching to a REFBD that is still high. The model bench takes REFBD from the netlist wherever ac_refbuf has its OUTD port.
