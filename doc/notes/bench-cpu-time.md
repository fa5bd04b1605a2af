# Time of each bench at each corner

These figures come from the whole run of 2026-12-22: .ci/run on a clean clone of commit be36df6, started at 21:11 UTC. Nothing else ran on the machine (8 cores) during it, but signoff ran up to eight benches at once, so each bench shared the cores with the others. They are not figures of an idle machine.

Each ngspice run is single-threaded (`set num_threads=1`). For the decks, the table gives the wall time of each run, read from the times of its command file and its last output file. This is close to its CPU time, because no run waits on anything else. The model and loop benches print their own CPU time (the sum over their ngspice and Icarus runs), as cpu_minutes, and that is given in brackets.

| Bench | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | Budget (architecture, verification) |
|---|---|---|---|---|
| line | 3.7 min | 4.0 min | 4.8 min | 7 min together with pump, buffer and ripple |
| pump (corner, full sweep) | 12.9 min | 9.8 min | 14.2 min | as above |
| pump (8 mismatch samples at tt_27c_1v80, search only) | 4.1 to 7.3 min each | | | as above |
| buffer | 0.1 min | 0.3 min | 0.2 min | as above |
| bias | under 0.1 min | under 0.1 min | under 0.1 min | |
| pfd | 0.4 min | 0.5 min | 0.5 min | |
| divider (ngspice and post script) | 8.0 min | 7.9 min | 8.0 min | 5 min |
| early (corner; the 8 samples took 4.7 to 5.9 min each) | 5.5 min | 5.7 min | 4.7 min | |
| model | 8.6 min (8.49) | 8.0 min (7.91) | 11.7 min (11.59) | 6 min |
| loop | 35.6 min (35.4) | 6.9 min, stopped at its band search | 38.4 min (38.0) | 20 min |
| logic (no corner) | 1.5 min | | | 6 min with the flow |

The spec part of the run took 2526 s (42 minutes), and the loop bench at the fast corner was the last to finish. The loop bench took 16 to 20 CPU minutes a corner in an idle whole run before the merge, and 29.3 CPU minutes at tt_27c_1v80 with four other benches running. So the load of the machine accounts for much of the difference, but not all of it. The pump, divider, model and loop benches are over their budgets here, and signoff/pending lists them. The pump bench at the corners runs the full sweep of 32 codes for the range and step rows. Its mismatch samples stop at the change of sign (note on the pump bench under mismatch). The loop bench's own trim search now does the same, which saved about 5 minutes a corner in a test at tt_27c_1v80, and these figures include that saving.
