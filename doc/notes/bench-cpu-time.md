# Time of each bench at each corner

These figures come from the whole run of commit 4c5e213 on 2026-12-23: .ci/run on a clean clone with an empty HOME, under `/usr/bin/time -v`, with nothing else running on the machine (8 cores). signoff ran up to eight benches at once, so each bench shared the cores with the others. They are not figures of an idle machine.

Each ngspice run is single-threaded (`set num_threads=1`). For the decks, the table gives the time from a run's command file to its last output file. That is close to its CPU time, because no run waits on anything else. The model and loop benches print their own CPU time (the sum over their ngspice and Icarus runs, cpu_minutes), and the table gives that.

| Bench | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | Budget (architecture, verification) |
|---|---|---|---|---|
| line | 0.64 | 0.73 | 0.99 | 3 a corner for line, buffer, bias and pfd together |
| buffer (10 samples at tt_27c_1v80: 0.06 to 0.07 each) | 0.08 | 0.07 | 0.08 | as above |
| bias | 0.01 | 0.01 | 0.01 | as above |
| pfd | 0.17 | 0.19 | 0.18 | as above |
| branch (8 samples at tt_27c_1v80: 0.01 each) | 0.28 | 0.29 | 0.33 | none of its own |
| pump (corner, full sweep) | 5.14 | 4.04 | 5.29 | 2 |
| pump (8 samples at tt_27c_1v80, search only) | 0.49 to 0.73 each | | | 1 a sample |
| early (corner) | 0.84 | 0.89 | 0.95 | 1.5 |
| early (8 samples at tt_27c_1v80) | 0.35 to 0.56 each | | | 0.5 a sample |
| divider | 2.72 | 2.57 | 2.95 | 3 for the divider and counter together |
| counter | 0.61 | 0.56 | 0.58 | as above |
| model | 4.05 | 3.95 | 3.95 | 4 |
| loop | 16.1 | 15.1 | 17.9 | 20 |
| logic (no corner) | 0.44 | | | 8 with the flow |

All times are in minutes. The spec part took 1114 s and the faults 590 s of wall time. Over budget are the pump bench at every corner, the divider and counter at every corner (3.13 to 3.53), the model bench at tt_27c_1v80 (4.05) and three of the early bench's samples (up to 0.56). signoff/pending lists each of them. The model bench was cut by about a fifth after this run (note on the CPU time of the model bench).

The whole .ci/run took 122.9 CPU minutes (7323.4 s user and 50.3 s system) and 30.5 minutes of wall time, within the 170 CPU minutes that CI on a machine of 2 cores allows. For the last 7 minutes one loop bench outside the run shared the machine with the faults. The run before it (commit a16e643, before the lock points of the divider, early and pump benches moved) took 122.7 CPU minutes and 28 minutes of wall time with the machine otherwise idle.
