# Early bench time

The early bench took 5.5 minutes at a corner and 4.7 to 5.9 minutes for each of its eight mismatch samples in the whole run of commit be36df6, against 1.5 and 0.5. With fewer benches running it still took 1.9 to 2.3 CPU minutes at a corner. Every run simulated the ring from 1 ns to its third cycle at a 1 ps step, and the samples repeated the corner's whole search: the two ends at 10 ps either side, six halvings and the two long sign cases.

The ring now starts at 0.3 ns and the armed edge is its first LINE rise, which has the same 48 ps edge and the same period as the third at tt_27c_1v80. The first run aims at zero. At a corner the sign cases at 2 ps either side come next and bracket the flip, and halvings at a 2 ps step stop once the bracket is 0.15 ps wide. A sample reads its own switch (`.csparam sample = {MC_MM_SWITCH}`), runs no sign case, and brackets the flip by steps of 4, 16 and 64 ps from zero. The search runs use a 2 ps step; the sign cases keep 1 ps, because the input charge moved by 0.01 fF at 2 ps.

The first cut ended the calibration run at 3.8 ns, before SEL had fallen at tt_27c_1v80 and ss_125c_1v71, and signoff voided the run on the failed measure cal_sel_fall. The run now ends at 4.4 ns.

With `signoff sim signoff/annularclock.toml early --corner CORNER --samples 0` on 2026-12-23, the machine shared with five other workers (load 7 to 9):

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| early_offset_ps, before | -0.197 | 0.518 | -0.836 |
| early_offset_ps, now | -0.053 | 0.652 | -0.773 |
| decide_ps, before and now | 352.3, 352.0 | 464.5, 463.9 | 280.7, 280.5 |
| mux_skew_ps, before and now | 2.72, 2.72 | 4.23, 4.23 | 1.65, 1.65 |
| CPU minutes, before and now | 1.87, 0.79 | 2.27, 0.82 | 2.29, 0.71 |

The old search stopped on a bracket of 0.31 ps, so offsets 0.15 ps apart agree. The samples were run from the corner deck of tt_27c_1v80 with ngspice alone (the header's MC_MM_SWITCH set to 1 and seeds 1 to 8, as signoff sets them), two at a time. They gave -1.95 to +2.82 ps in 19 to 30 CPU seconds each. The old deck gave 2.73 and -1.81 ps for seeds 2 and 7 (113 and 115 CPU seconds), against 2.82 and -1.95 ps now.

## Samples over 0.5 minutes

In the whole run of commit 4c5e213 the eight samples took 0.35 to 0.56 CPU minutes each, against 0.5. A sample's search made seven runs after the calibration, and one that had to step past 4 ps (sample 6, at 3.67 ps) made ten. A sample now stops once its bracket is 0.3 ps wide, which is one run fewer and leaves the offset within 0.15 ps of the flip, well inside the 3 ps of its row. The corners still halve down to 0.15 ps. The two-stage input of the detector (note on its offset under mismatch) also made every run cheaper.

Each run folder of `signoff sim signoff/annularclock.toml early` was run again with ngspice under `/usr/bin/time`, two at a time, on 2026-12-23. The machine was shared with other workers (load 6 to 8 on 8 cores), so these are not whole-run figures.

| Deck | Commit 3b1a599 (CPU minutes) | Now (CPU minutes) |
|---|---|---|
| tt_27c_1v80 | 0.75 | 0.62 |
| ss_125c_1v71 | 0.86 | 0.60 |
| ff_m40c_1v89 | 0.88 | 0.62 |
| Each of the 8 samples at tt_27c_1v80 | 0.31 to 0.47 | 0.27 to 0.32 |

Every sample now makes six search runs. In the whole run of commit 4c5e213 the samples took about 1.15 times these reruns of the old deck, which would put the new ones at about 0.31 to 0.37 minutes.
