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

## Counter split off, ring at 800 MHz

In the whole run of commit be36df6 the bench took about 8 CPU minutes a corner against the architecture's 3, and 4.0 to 4.6 minutes with fewer benches running (`signoff sim` at each corner on 2026-12-23, load 4 to 6). A 30 ns test of the main run at tt_27c_1v80 took 35.9 CPU seconds with the stand-alone counter in the deck and 19.4 without it. The counter sits still in the main run, yet it nearly doubled the main run's time. It is now a bench of its own (bench/counter.sp, rows counter_1g2 and counter_clock). The same deck holds the reference stuck high from enable, so the watchdog case (row reflost_stuck_high) moved there too and the stuck run ends at 56 ns instead of 80.

The ring now runs at 800 MHz at every corner, as in lock at N = 8 (band 7, 5 and 4 at 1.07, 1.07 and 0.98 V with this bench's loads, 799 MHz at tt_27c_1v80), and the post script prints the free ring's frequency as ring_mhz. The ring still slows by about 20 % over its first 20 ns as the branch's mirror gate settles (design review K2), so the restart-to-arming time measured in the stuck run at about 25 ns is scaled to the period measured at 44 ns.

The main run grew by the INJ_EN drops (note on INJ_EN dropped near lock) and by one reference edge, because at ff_m40c_1v89 the first two armings wait nearly the timeout and the PFD stays held until the fourth edge.

The counter deck also runs with KLU and device bypass. Rows and CPU time, before (`signoff sim` of commit 245ef20's bench) and now, each at one corner with five other workers sharing the 8 cores (load 4 to 8), on 2026-12-23:

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| select_delay (ps) | 168.7, 168.7 | 224.5, 225.9 | 131.8, 131.6 |
| SEL timeout (ns) | 4.40, 4.40 | 5.83, 5.83 | 3.23, 3.23 |
| fb_skew (ps) | 0.35, 1.20 | 1.05, 1.15 | -1.36, -0.77 |
| mux_no_runt (ps) | 481.9, 409.2 | 508.9, 553.5 | 347.0, 366.2 |
| refbd_margin (ps) | 63.1, 87.6 | 63.3, 62.5 | 48.6, 104.8 |
| late_ref_margin (ps) | 223.2, 149.2 | 140.0, 202.4 | 149.9, 168.7 |
| late-reference cases in 0 to 0.35 ns | 3, 4 | 2, 4 | 2, 4 |
| pfdrst_at_timeout (ps) | 126.7, 127.6 | 167.8, 169.0 | 112.7, 112.5 |
| late_ref_up | 0, 1 | 0, 1 | 0, 1 |
| reflost, reflost_cleared, reflost_stuck_high | 1, 1, 1 both | 1, 1, 1 both | 1, 1, 1 both |
| false REFLOST, early releases, held-flag errors, count errors | 0 both | 0 both | 0 both |
| CPU minutes, bench before | 4.03 | 4.58 | 3.93 |
| CPU minutes, divider and counter now | 2.32 and 0.72 | 2.59 and 0.71 | 2.67 and 0.74 |

The margin rows moved with the ring's frequency and with the reference buffer's new delay (note on the REFBD delay), and the late-reference cases now reach 36 to 64 ps after the LINE fall. The narrowest MUX pulse now comes from an armed late-reference case, where the low half of MUX ends at REFBD, about d after REFB. late_ref_up misses for the reason in the note on the stale UP.

These times are not steady. The same two decks at tt_27c_1v80, rerun about an hour later at the same load average of 5 and with the same figures to the last digit, took 4.14 and 1.02 CPU minutes instead of 2.32 and 0.72. A time from an idle machine is still wanted.

## Near-1 GHz case, shorter stuck run and counter

The near-1 GHz arming case (note on ARM registered on the LINE rise) is a third run of 30 ns, at the slow corner only. To pay for it, the stuck run now drops injection at 39 ns and raises REFB at 38 ns, after REFLOST at 36.3 ns at ss_125c_1v71, and ends at 50 ns instead of 56. The counter bench steps NSEL about 0.45 ns after the DIV rise that ends the first whole period of each N, which leaves exactly one clean period of each and ends the run at 49.5 ns instead of 58.

The step cap of 20 ps is the accuracy of this bench, not a margin. The same deck at tt_27c_1v80 with caps of 10, 20 and 30 ps gave:

| Figure | 10 ps | 20 ps | 30 ps |
|---|---|---|---|
| fb_skew (ps) | 0.25 | 1.14 | 2.67 |
| select_delay (ps) | 169.9 | 171.5 | 172.8 |
| REFB to REFBD (ns) | 0.3757 | 0.3762 | 0.3822 |
| CPU seconds | 186.6 | 108.8 | 88.8 |

(The 10 and 30 ps runs ran side by side, the 20 ps run beside the old deck.)

So the cap stays, and the time can only come from fewer simulated nanoseconds. Every count cycle of the main run holds a case, so the gain is small. Run side by side at tt_27c_1v80 on the shared machine (scratch copies of the decks), the old and new divider decks took 110.9 and 108.8 CPU seconds and the old and new counter decks 25.1 and 21.7.

`signoff sim` of each bench at each corner, two at a time with other work on the machine (load 6 to 9), on 2026-12-23:

| CPU minutes | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| divider | 2.02 | 2.06 | 2.05 |
| counter | 0.39 | 0.38 | 0.41 |
| both | 2.42 | 2.44 | 2.46 |

The old decks took 1.59 and 0.53 minutes at tt_27c_1v80 in the same way earlier that morning (load about 5), and 2.72 and 0.61 in the whole run of commit 4c5e213, so the whole run will probably still put the two over 3 minutes.
