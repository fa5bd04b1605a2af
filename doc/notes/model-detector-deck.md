# The model bench's sign detector deck

The model now takes early_offset_ps from a deck of its own at each corner instead of 0. The early testbench finds the offset by a bisection that restarts the ring for every trial, which takes minutes a corner, so the model bench runs all its trials in one transient. The ring is armed as the divider arms it, so each trial's REFBD edge restarts the ring, and the next LINE edge comes a fixed time after it. The deck measures that time once, after a first injection, and places each REFBD edge that far after the last one, less the trial's skew.

## What failed

In the first version, SEL fell 150 ps after the later of the two edges in each trial, but 0.51 ns after REFBD in the calibrating injection. Every trial after the first then came 56 ps off its skew, so all of them read early and the deck found no flip. At tt_27c_1v80, band 6 at 0.862 V, the ring's first MUX fall after a restart came 170 ps after LINE's fall after the calibrating injection, and 114 ps after it in the trials. A mux that switches back to LINE only 90 ps before LINE falls passes that fall late.

## Fix

SEL now ends 0.9 ns after each reference source edge, as it does in the calibrating injection, which is about 0.5 ns after REFBD and before LINE falls. Each trial then lands within 0.25 ps of its skew. At tt_27c_1v80, run by hand through `measure_early_offset` on that corner's netlist, the trials from -10 to +10 ps read early up to -0.18 ps and late from 1.83 ps, an offset of 0.82 ps with 2 ps between trials. The deck in the bench uses nine trials 2.5 ps apart at a largest step of 4 ps, which gave 1.14 ps against 1.08 ps at 2 ps, in 21 against 49 CPU seconds.
