# Time of each bench at each corner

These figures come from the whole run of commit f6eff31 on 2026-12-23: .ci/run on a clean clone with an empty HOME, under `/usr/bin/time -v`, with nothing else running on the machine (8 cores). signoff ran up to eight benches at once, so each bench shared the cores with the others. They are not figures of an idle machine.

Each ngspice run is single-threaded (`set num_threads=1`). For the decks, the table gives the time from a run's command file to its last output file. That is close to its CPU time, because no run waits on anything else. The model and loop benches print their own CPU time (the sum over their ngspice and Icarus runs, cpu_minutes), and the table gives that, with the wall time of their folder in parentheses.

| Bench | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | Budget (architecture, verification) |
|---|---|---|---|---|
| line | 0.54 | 0.49 | 0.86 | 3 a corner for line, buffer, bias and pfd together |
| buffer (10 samples at tt_27c_1v80: 0.06 to 0.19 each) | 0.07 | 0.07 | 0.07 | as above |
| bias | 0.01 | 0.01 | 0.01 | as above |
| pfd | 0.18 | 0.23 | 0.20 | as above |
| branch (8 samples at tt_27c_1v80: 0.01 to 0.03 each) | 0.66 | 0.58 | 0.51 | none of its own |
| pump (corner, 14 codes) | 2.18 | 1.99 | 2.89 | 2 |
| pump (8 samples at tt_27c_1v80, search only) | 0.21 to 0.65 each | | | 1 a sample |
| early (corner) | 0.73 | 0.71 | 0.72 | 1.5 |
| early (8 samples at tt_27c_1v80) | 0.29 to 0.34 each | | | 0.5 a sample |
| divider | 2.64 | 2.61 | 2.53 | 3 for the divider and counter together |
| counter | 0.42 | 0.44 | 0.49 | as above |
| model | 3.28 (4.28) | 3.12 (4.08) | 3.29 (4.30) | 4 |
| loop | 13.4 (15.3) | 12.5 (14.4) | 14.4 (16.3) | 20 |
| logic (no corner) | 0.84 | | | 8 with the flow |

All times are in minutes. The faults took 380 s of wall time. Over budget are the pump bench at tt_27c_1v80 and ff_m40c_1v89 and the divider with the counter at every corner (3.02 to 3.06). signoff/pending lists both.

The whole .ci/run took 85.7 CPU minutes (5100.0 s user and 42.2 s system) and 23.2 minutes of wall time, within the 170 CPU minutes that CI on a machine of 2 cores allows. The whole run of commit 4c5e213, before the model bench was cut and the pump bench went to 14 codes, took 122.9 CPU minutes.

## After the loop went to trtol=1

The whole run of commit b41b88a (same conditions, 2026-12-23), with the loop bench at trtol=1 without device bypass and the analog configuration of the drawn line added, took 137.5 CPU minutes (8185.8 s user and 61.5 s system), still within the 170. Its spec part took 1931 s of wall time and the faults 365 s. That run's folders were not kept, so the per-bench times above stay those of commit f6eff31. signoff sim of the loop bench alone gave 22.4, 18.2 and 24.7 CPU minutes at the three corners (note on the loop bench, tolerances).

The whole run of commit 3d6f970 (same conditions, 2026-12-23) ended SIGNOFF OPEN on both configurations with every fault caught. It took 111.3 CPU minutes (6633.0 s user and 46.1 s system) and 33.3 minutes of wall time. Its loop bench printed 22.2, 17.0 and 25.2 CPU minutes at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89, with the step comparison at 12.12, 24.31 and 7.37 %.

## After the settled windows and the pump bench on the divider's cells

The whole run of commit 8c62400 (.ci/run on a clean clone with an empty HOME, 2026-12-24, on 8 cores beside one loop bench run and three other ngspice runs of ours) ended SIGNOFF OPEN on both configurations with every fault caught. It took 116.4 CPU minutes (6913.8 s user and 71.7 s system) and 37.3 minutes of wall time. Its loop bench, now 76 reference cycles, printed 22.4, 18.3 and 25.4 CPU minutes at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89, and its model bench 3.55, 3.38 and 3.56. The per-bench times of the other benches were not taken from this run.

## With the recovery divider (not merged)

The recovery divider adds eight static reset flops of 32 transistors each and about twenty gates to the divider. Six of those flops are clocked by LINE every ring period. On branch s6_recovery (commit e9f630a, 2026-12-24) the benches that hold the divider's cells cost much more:

- Loop deck, first 60 ns at ss_125c_1v71, run alone in a copy of each bench folder with ngspice:
  - 98.6 s user on the deck of commit e1f718a (main's divider).
  - 171.9 s on the deck of commit e9f630a.
  - The two runs wrote about the same number of time points (3895 and 3861), so each point costs 1.74 times as much.
  - On the tt_27c_1v80 deck of e9f630a, the same 60 ns took 246.6 s with the loop deck's rshunt and 240.9 s without it, so the shunt is not the cause.
- The loop bench itself took 2574, 2102 and 3106 user s at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89 (`signoff sim` under /usr/bin/time). That was with 5 to 12 of our ngspice runs at once on 8 cores. Before, it took 25.6, 20.8 and 27.5 CPU minutes.
- The pump bench with `--samples 0` took 370.9, 626.8 and 681.8 user s, against 1.97, 1.40 and 2.53 minutes on commit b209740.
  - Every one of its 20 operating points now fails Newton and dynamic gmin stepping and ends in true gmin stepping. The operating point alone takes 11.9 s at ff_m40c_1v89 (ngspice on the bench's deck cut to `op`), against 1.35 s on the typical deck of commit e1f718a, which converged at once.
  - The same bench on commit 8d529c5, before the PFD change, took 706.9 s at ff_m40c_1v89 beside it, so the PFD change is not the cause.
  - Options tried on that operating point: rshunt of 1e9 ohm converged by dynamic gmin stepping in 7.5 s, source stepping alone in 5.7 s, and gmin of 1e-10 and itl1 of 1000 still needed true gmin stepping.
- The divider bench took 242.4, 280.8 and 259.4 s (user and system).

Scaled from these figures, a whole run would take about 190 to 210 CPU minutes, over the 170 that CI allows. So the branch is not merged.

ngspice's `rusage all` on the first 20 ns of the loop deck at ss_125c_1v71 shows where the cost comes from. Both decks took 6277 and 6280 transient iterations over 1612 and 1589 time points. The circuit grew from 4794 to 6186 equations, and the transient analysis took 27.2 and 38.5 s. So the cost follows the size of the circuit, not the time step.

One trial replaced all 17 reset flops with a 22-transistor transmission-gate flop. It had the same reset and output drive, and each flop was 10 transistors smaller. It was run in copies of the bench folders of commit e9f630a, with the flop in the deck's cell netlist only:
- The first 60 ns of the ss loop deck took 164.0 s against 171.9 s, only 5 % less.
- In the divider bench at ss_125c_1v71, sel_timeout_ns read 6.012 against at most 6, and one held-flag error appeared.

The trial was not adopted. The next step is fewer devices in the divider's new state, or a loop bench that does not carry it through every cycle, and an operating point that converges at once in the pump deck.

At tt_27c_1v80 on commit b074d98, the loop bench and the pump bench with its 8 samples ran side by side, with nothing else running (`signoff sim` under /usr/bin/time, 2026-12-24):
- The loop bench took 3062.9 s (51.0 CPU minutes), with every row met. In the whole run of commit 8c62400 it took 22.4.
- The pump bench took 1312.8 s (21.9 CPU minutes), with every row met. Before, it took about 6.7.

### The pump deck's cost with the recovery divider's cells

Copies of the fast corner's pump deck were run with ngspice alone (user time, 2026-12-24), the old netlist of commit e1f718a given the new control section:
- The whole sweep of 14 codes took 177.7 s on the old netlist and 497.8 s on the new one. The circuit grew from 2275 to 3488 equations (625 to 971 transistors).
- Each transient took about the same time points (1119 and 1147) and iterations (3817 and 3950), but 2.84 ms of device load an iteration against 1.35.
- Newton fails on every operating point in both decks. Source stepping took 479 iterations (1.8 s) on the old deck and 1024 (10.1 s) on the new one, 36 s and 196 s over the sweep.
- Removing the check and re-phase cells that stay idle in the compared cycle cut a run from 146 to 103 s, but the offsets moved by 0.10 and 0.17 ps, because four of those flops load LINE through LINEF. The six not clocked by LINEF still moved them by 0.07 ps. So every cell stays.
- A `.nodeset` on the new flops' inner nodes did not let Newton converge. A nodeset of 473 nodes, taken from a converged run and leaving out the pump's nodes that follow the trim code, converged by Newton at every code and cut the sweep to 289.7 s with every offset within 0.025 ps. It would need a file for each corner, rewritten whenever a cell changes, and a stale one let the fallback land FREE low. It was not adopted.

## The whole run with the recovery divider and the loop's two runs

The whole run of commit 1d77d21 (.ci/run on a clean clone with an empty HOME, under `/usr/bin/time -v`, 2026-12-24, with one whole-loop run of ours beside it on 8 cores) ended SIGNOFF OPEN on both configurations, with 80 of 84 items of the models configuration passed and every fault caught. It took 160.9 CPU minutes (9544.9 s user and 111.7 s system) and 34.6 minutes of wall time, within the 170. The spec part took 1496 s and the faults 549 s of wall time. The loop bench printed 19.6, 18.4 and 22.2 CPU minutes. The other figures below are the time from each bench folder's first file to its last, in minutes, with eight benches at once:

| Bench | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| pump (corner) | 8.23 | 12.97 | 14.38 |
| pump (8 samples at tt_27c_1v80) | 1.28 to 1.69 each | | |
| divider; counter | 4.79; 1.27 | 5.62; 1.08 | 5.63; 1.09 |
| model | 4.99 | 4.84 | 4.92 |
| early (corner; 8 samples at 0.34 to 0.41) | 0.92 | 1.07 | 1.13 |
| line; branch | 0.70; 0.33 | 0.66; 0.32 | 1.10; 0.40 |

Against the whole run of commit 8c62400 (116.4 CPU minutes), the loop bench went from 66 to 60 minutes over the three corners, the pump bench from about 10 to 48, and the divider and counter from about 9 to 20, so the faults that rerun the divider bench cost more as well.

The whole run of commit 17d29bb (.ci/run on a clean clone with an empty HOME, under `/usr/bin/time -v`, 2026-12-24, nothing else of ours running) ended the same way, with 80 of 84 items passed and every fault caught. It took 150.0 CPU minutes (8897.2 s user and 100.8 s system) and 30.4 minutes of wall time. Its spec part took 1278 s and the faults 512 s of wall time, and the loop bench printed 17.9, 16.8 and 20.6 CPU minutes.

## With the drawn line in stage tiles

The whole run of commit ac7fe04 (.ci/run on a clean clone with an empty HOME, 2026-12-24, under `/usr/bin/time -v`) ended SIGNOFF PASS for ac_ring and SIGNOFF OPEN for annularclock, with every fault caught. It took 160.1 CPU minutes (9495.4 s user and 108.7 s system) and 35.8 minutes of wall time, with one loop bench run and a divider bench run of ours on the machine for part of it. The models configuration did not change from commit 17d29bb. The whole run of commit fa8a9ce, the same circuits and benches with nothing else of ours running, took 150.8 CPU minutes (8951.0 s user and 97.9 s system) and 30.2 minutes of wall time, so the 10 minutes were the shared machine.

With ac_ring extracted in every bench of the models configuration (a whole run in a worktree on commit 062c139, not merged), the spec part took 10379 s of user time while its slow loop bench stopped early. The extracted ring simulates about 2.8 times slower than the schematic (each finger is a device, and the netlist has 509 capacitors). The model bench's ring decks went from 51 to 142 s a corner, and the loop bench measures them again.


## Two runs of the same circuits

The whole runs of commits a34a289 and a81b01a (.ci/run on a clean clone with an empty HOME, under `/usr/bin/time -v`, 2026-12-25, nothing else of ours running) differ only in documents. Both ended SIGNOFF PASS for ac_ring and SIGNOFF OPEN for annularclock, with 80 of 84 items passed and every fault caught. The first took 156.1 CPU minutes (9260.2 s user and 108.2 s system) and 31.4 minutes of wall time. The second took 174.7 CPU minutes (10368.5 s user and 114.2 s system) and 33.7 minutes, over the 170, and its loop bench printed 21.4, 19.2 and 23.4 CPU minutes at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89. Its spec part took 1454 s and the faults 532 s of wall time. The machine alone moves the whole run by over 10 %, so the 170 holds with no margin until the pump and loop benches get cheaper (ci_cpu_time in signoff/pending).
