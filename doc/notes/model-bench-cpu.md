# CPU time of the model bench

In the whole run of commit 4c5e213 the model bench took 4.05, 3.95 and 3.95 CPU minutes at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89, against its budget of 4. The bench now writes the CPU seconds of each deck and of its Icarus runs to cpu.txt in its run folder, and the inject deck was the one to cut.

## What was changed

The inject deck (ring, divider, detector and buffers at N = 8) is the largest circuit of the bench. Its netlist takes about 5 s to expand, and its operating point fails dynamic and true gmin stepping before source stepping finds it, which costs about 20 s. It used to run twice, once free and once injected, with `alterparam` and `reset` between, so the second run found its operating point a second time. It is now one transient that is paused at the first arming and resumed with the reference source altered (note on the model bench), so the netlist is expanded and the operating point found once. The injected part is also shorter (four reference edges from the first arming, where it used to run 6.6 reference periods from 1 ns). The deck runs with KLU and device bypass, as the loop bench does.

Two smaller changes:
- The offset deck sets its trim code with `alter` on the trim sources, not `alterparam` and `reset`, which expanded the netlist again for each of its five codes.
- The ring deck's first run in each band now takes its length from the band above at the same VCTRL. It used to take it from the band above at 0.55 V, so these eight runs held 9 to 11 MUX periods where 6 are read. Their periods moved by 0.7 ps or less, and the other 56 runs did not change.

A test of the inject deck alone at tt_27c_1v80, with the signoff start-up file and the machine shared, gave these CPU times for the same measurement:

| Inject deck | CPU s |
|---|---|
| one transient, as committed without KLU and bypass | 65.9 |
| the same with KLU | 60.7 |
| the same with KLU and device bypass | 34.1 |

KLU alone changed no figure by more than 0.01 ps. With device bypass as well, the delays moved by 0.3 ps or less, REFB to REFBD by 2.3 ps (a delay that is common to both inputs of the detector) and the load's delay (ring_load_ps) by 1.0 ps. Device bypass on the ring deck was also tried and rejected, because it read the free ring up to 14 ps fast.

## CPU time

The machine was shared with other work throughout (load average 5 to 10 on 8 cores), which moves every deck's time by tens of percent. The fair comparison is the pair at tt_27c_1v80 run minutes apart under a similar load: `signoff sim signoff/annularclock.toml model --corner tt_27c_1v80` on an export of commit 3b1a599 (the benches of 4c5e213) took 221.3 CPU s, and the same on commit a005240 took 179.7 CPU s, 19 % less. Scaled from the whole run, that is 3.3 CPU minutes at tt_27c_1v80. The figures are user plus system time from `/usr/bin/time -v`.

| CPU s (user plus system) | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| 3b1a599, `signoff sim`, load about 7 | 221.3 | | |
| a005240, `signoff sim`, load 6 to 10 | 179.7 | 197.1 | 206.1 |

The decks of those runs of a005240, from cpu.txt (seconds):

| Deck | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| ring | 42.1 | 44.9 | 47.3 |
| inject | 40.8 | 35.1 | 48.6 |
| offset | 14.5 | 13.7 | 16.8 |
| pump_gain | 16.8 | 21.8 | 22.6 |
| early_cal and early | 17.4 | 20.7 | 22.2 |
| ring_lag | 8.9 | 15.3 | 11.6 |
| pump_dc, wide, bias, vctrl_cap | 8.9 | 9.4 | 10.3 |
| Icarus (compile and 30 runs) | 28.0 | 33.7 | 24.4 |

In the run of 3b1a599 the inject deck took 80 s of wall time (27 s free, 53 s injected) on one thread, the ring deck 49 s and the Icarus runs 26 s, from the times of their files. The ss_125c_1v71 and ff_m40c_1v89 runs came while the slow and cold crossing's loop bench ran beside them, the latter at a load average of 9.5 to 12.5, and the ss_125c_1v71 run's ring_lag, pump_gain and Icarus times are a third above those of an earlier run of the same decks (9.2, 14.7 and 25.1 s). Every corner stayed under the budget of 4 CPU minutes even so.

A last run at tt_27c_1v80 on commit 30862d6, which only drops a measure that nothing read, gave every figure of a005240 unchanged and took 185.4 CPU s.

## Figures before and after

Before is the whole run of 4c5e213 (the README's results, which the run of 3b1a599 at tt_27c_1v80 repeated exactly); after is the runs of a005240 above.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| lock_time_us, N = 4 to 8 | 4.16 to 4.31 | 4.17 to 4.30 | 4.19 to 4.33 | 4.25 to 4.32 | 4.19 to 4.27 | 4.20 to 4.29 |
| bandwidth_mhz, N = 4 to 8 | 2.13 to 3.93 | 2.14 to 3.94 | 2.74 to 3.59 | 2.73 to 3.57 | 2.19 to 3.70 | 2.19 to 3.69 |
| ring_lag_ns | 1.017 | 1.017 | 1.966 | 1.975 | 0.799 | 0.799 |
| relock_failures | 0 | 0 | 0 | 0 | 0 | 0 |
| assertion_failures | 5 | 5 | 2 | 2 | 3 | 3 |
| ring_load_ps | 34.11 (run of 3b1a599) | 34.48 | not kept | 36.62 | not kept | 30.81 |

The parameters written to params.txt moved by their scatter. At tt_27c_1v80 the select, PFDRST, FBREF, mux, buffer and timeout delays moved by 0.6 ps or less, the tuning table by 0.06 % or less, REFB to REFBD by 1.8 ps, pump_zero_ps from 23.53 to 22.22, pump_up_gain from 1.125 to 1.129 and pump_dn_gain from 1.130 to 1.142. The gain deck scatters by that much by itself. Two runs on the way to this change had the same inject deck results within 0.03 ps and gave pump_zero_ps 22.21 and 23.38 and pump_up_gain 1.126 and 1.159, and with them bandwidth_mhz at N = 5 of 3.94 and 2.66, because that step response's fit is steep in the pump gain.
