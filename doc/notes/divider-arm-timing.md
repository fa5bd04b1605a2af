# Divider arming decoded too late

In the first cut of ac_divider the arming condition was decoded from the counter's terminal count (a NOR3 of the state bits) and the enable, through a second NOR3, all after the counter flops switched on the MUX edge that entered the last state. The two PMOS stacks rose slowly under their fan-out, so at 750 MHz the arming signal came about 1.1 ns after that MUX edge, which is later than the LINE fall half a cycle on. SEL then rose 510 ps after LINE fell instead of about 150 ps, and the PFDRST pulse, whose window closes a delay after the LINE fall, never fired.

We now register the arming flag. A TSPC flop on the ring clock samples "next state is the last one, injection enabled and no REFLOST" in the state before, so the flag is valid one clock-to-output delay after the MUX edge. The LINE fall then reaches SEL through an inverter, a NAND3 and the latch NAND only.
