# Divider bench CPU time

The divider bench measured its cases with nutmeg loops over every time point and ran out of its time-out at the slow corner. It now writes each run with wrdata, and scripts/divider_post.py takes every figure from those files.

That alone was not enough. The deck holds two copies of ac_divider (the one on the ring and the stand-alone counter clocked at 1.2 GHz), the ring, ac_refbuf and ac_pfd, about 1700 transistors, and the solver needs about 60 time points a nanosecond with four or five iterations each. A first cut of two runs (82 and 46 ns) took 4.5 CPU minutes at tt_27c_1v80. KLU and device bypass (`.option klu bypass=1`) took a 30 ns test of the first run from 86 to 46 CPU seconds, and the cases were packed into two runs:

| Run | Length | Cases |
|---|---|---|
| stuck | 80 ns | counter at 1.2 GHz for N = 4 to 8; REFB stuck low from enable (timeouts, REFLOST, DIV still running); INJ_EN off and on again with REFB stuck high |
| run | about 90 to 120 ns | first arming 4.5 ns ahead of REFB with the ring one band step fast; normal arming; REFB just after the arming LINE fall; REFB 0.5 ns early; EARLY events for the held flags; one more count cycle after the last REFB, whose arming times out with the PFD free (PFDRST at the timeout) |

The second run's reference edges are placed from figures of the first: the free ring's period, REFBD's delay and the time from a restart of the ring to its next arming LINE fall. The controller's pins are loaded with kit inverters rather than flops, which keeps the kit cells light.

With the cores shared with other work, `signoff sim` of the whole bench (ngspice and the post script) took 3.3 CPU minutes at tt_27c_1v80, 2.2 at ss_125c_1v71 and 3.5 at ff_m40c_1v89. Earlier runs of the same deck ranged from 2.7 to 3.2 minutes a corner, so the load of the machine moves these figures by a few tens of seconds. No run on an idle machine has been made.

When the PFD's release moved to the end of an armed injection, the stuck run no longer had a timeout with the PFD free, so the main run was lengthened by one count cycle and 5 ns. `signoff sim` of the bench at tt_27c_1v80 then took 495 s of wall time, with four other benches running. Its CPU time from the final whole run is in the note on CPU time by bench.
