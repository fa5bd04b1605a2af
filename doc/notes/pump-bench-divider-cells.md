# Pump bench on the divider's own cells

The pump bench now compares the way the loop does. SEL, FB, FBREF and PFDRST come from the divider's own cells, wired as in ac_divider and with its wire loads: the LINE buffers, the REFLOW gate, the TSPC arm flop, the SETN and CLRN gates, the SEL latch with its timeout, the arming pulse generator, the FREE flop and the PFDRST gate. The divider's other gates on LINEI, REFB, REFLOW and SELI are placed as loads. Only the counter is left out. ARMD is held low, as it is in the state before the compared edge, and ARM starts high from its flop's dynamic nodes. So the LINE fall half a ring period before the compared edge sets SEL and fires the arming pulse, and ARM falls on the compared LINE rise, as in the loop. LINE comes from the band's five starved stages and the regenerator at the lock voltage, and the ring's own mux passes LINE or REFBD to MUX.

Each run starts at the operating point with the PFD released, FREE set, and the flags that WCLR clears at the half count (ARMED, EARLY's held latch and WIDE's latch) low. The charge through the VCTRL source is integrated from the start to 1 ns after REFBD, so the arming pulse is included, and the operating point's idle current covers the rest of the 10 ns reference cycle. The bench then reads the error of the edge that leaves the mux, which is what the injected cycle carries: REFBD to MUX in the compared run, less LINE to MUX with SEL low from the calibration run, less LINE's lateness at the balance. Every code still takes one comparison from its own operating point, and the search and the 14 codes of the sweep are unchanged (note on the pump bench time).

## Results

Figures from `signoff sim signoff/annularclock.toml pump --corner CORNER --samples 0` on the deck of commit b209740, against the bench of commit b49874e (SEL from a source about 0.4 ns after REFBD) run the same way on the same day. The lock points are those of the bench's `.param` line.

| Corner | Offset at code 16, before / now (ps) | Code, before / now | trim_step (ps) | trim_range_low (ps) | trim_range_high (ps) | SEL falls after the later of LINE and REFBD (ps) |
|---|---|---|---|---|---|---|
| tt_27c_1v80 | −18.66 / −22.71 | 24 / 25 | 2.50 / 2.64 | −36.15 / −39.67 | 35.04 / 36.18 | 252.1 |
| ss_125c_1v71 | −22.65 / −22.64 | 26 / 25 | 2.49 / 2.89 | −38.31 / −44.51 | 35.29 / 37.01 | 346.4 |
| ff_m40c_1v89 | −8.20 / −15.73 | 19 / 23 | 2.50 / 2.61 | −34.11 / −36.74 | 34.31 / 34.41 | 185.1 |

SEL now falls where the divider drops it in the loop (the model bench reads 254, 349 and 182 ps at tt, ss and ff). At the fast corner the old source held FB about 0.2 ns longer, and the balance moves by 7.5 ps, about the 8 ps by which the loop settled off the old bench there (note on the injected-cycle error at the fast corner). At the slow corner the largest step grew from 2.49 to 2.89 ps, which leaves 0.11 ps to the row's 3 ps. The lock point of N = 4 at tt_27c_1v80 finds code 26 (0.17 ps), where the old bench found 25. The 8 mismatch samples at tt_27c_1v80 (row pump_offset_mismatch, `signoff sim signoff/annularclock.toml pump --corner tt_27c_1v80 -j 1` on commit ae73769) read 0.19 to 1.21 ps after their search, with codes 12 to 27, so none ran out of codes. With the old bench two samples stopped at code 31 with 2.72 and 3.79 ps.

## Failures met

**FREE fell at the start.** The first run of the new deck at tt_27c_1v80 (the working copy that became commit 34f1975) stopped at the lock point of N = 4 with no balance after 8 runs, because UP and DN never rose. FREE had an initial condition on its output only, and its flop's inner nodes settled in the other state, so FREE fell 44 ps into the run and held the PFD in reset. The N = 8 case had landed the right way by chance. We now set the flop's inner nodes as well, and every run fails when FREE dips below half the supply or ARM falls before the compared LINE edge.

**The bench took 1.6 times as long.** In its first complete run the typical corner took 235 CPU seconds against 146 s for the bench of b49874e, run at the same time. Each run held about 1150 time points against 855. ARMD's fall at 0.1 ns, alone on the time axis, cost about 70 points a run, so ARMD is now held low from the start, which brought the corner to 170 s. The sweep then moved from reltol=1e-5 to 3e-5, which cuts the time points of a run by about a third. Against 1e-5, on commit 34f1975 at all three corners, it moved no code by more than 0.13 ps and no step between measured neighbours by more than 0.07 ps, and the trim code was the same except at ff, where codes 22 and 23 sit 1.13 and 1.07 ps either side of zero.

**The operating point at the fast corner cost half of each run.** At ff_m40c_1v89 Newton alone does not converge at the operating point, and gmin stepping took about 2170 iterations where a tt run needs 77. Its solution also left ARMED, EARLY's held latch and WIDE's latch in other states than source stepping did, and source stepping left WIDE's latch at 0.9 V, between its states. These latches now start low, as WCLR leaves them, and the bench sets `gminsteps=0`, so the operating point goes straight to source stepping. That takes about 530 iterations and lands within a microvolt of gmin stepping's point. The fast corner went from 200 to 151 CPU seconds.

## Check in the loop

The loop bench reruns the bench's search at its own lock point and runs the transistor loop with that code (`signoff sim signoff/annularclock.toml loop --corner CORNER`, each corner in a worktree of its own, ss and ff side by side, beside other work on the machine):

| Corner | Commit | Band, ICP, lock voltage | Code | Bench's error at that code (ps) | Loop's inj_error_mean_ps | Untrimmed, bench at code 16 / loop mean (ps) | Loop CPU (min) |
|---|---|---|---|---|---|---|---|
| tt_27c_1v80 | 34f1975 | 5, 2, 0.8758 V | 25 | −0.49 | −0.80 | −22.61 / −22.14 | 18.4 |
| ss_125c_1v71 | e1f718a | 6, 4, 0.9164 V | 25 | +0.08 | +0.83 | −22.45 / −20.75 | 15.8 |
| ff_m40c_1v89 | e1f718a | 4, 2, 0.8399 V | 23 | +1.01 | −1.08 | −15.79 / −18.54 | 23.9 |

The loop settles within 2.1 ps of where the bench puts its code at every corner, and within 1.1 ps of zero, against the ±3 ps of the row loop_inj_error_mean. Every other row of the loop bench was met in these runs as well. With the old bench's codes, the design review of the slow corner and the drawn line had fitted the loop's settled error at 3.8, −4.6 and 9.7 ps. At code 16 the bench and the loop's untrimmed window differ by up to 2.8 ps (ff), which we have not looked into, since the preset code is what the loop keeps.

The loop at tt ran on the bench before the flags' initial conditions and the source stepping, and none of the three ran with the placement of LINE through its slope. The search of commit b209740, rerun through the loop bench's own pump_trim() at the three lock points above on the pump bench runs' corner headers, found the same codes 25, 25 and 23, at −0.61, +0.06 and +1.02 ps.

## CPU time

Both benches ran as `signoff sim signoff/annularclock.toml pump --corner CORNER --samples 0`, three corners at once with nothing else of ours running, on a machine of 8 cores shared with other work (2026-12-24):

| Corner | Bench of b49874e (CPU s) | Deck of b209740 (CPU s) | Ratio |
|---|---|---|---|
| tt_27c_1v80, with the lock point of N = 4 | 106.7 | 117.9 | 1.10 |
| ss_125c_1v71 | 84.8 | 84.0 | 0.99 |
| ff_m40c_1v89 | 118.2 | 151.9 | 1.29 |
| All three | 309.7 | 353.8 | 1.14 |

Besides the cuts above, LINE is now placed from the last run through its measured slope against its source (1.008 to 1.009), where the bench used unit slope. The first run at a new code then misses the 0.5 ps limit less often, and the runs of the sweep fell from 19 to 16 at tt, 21 to 17 at ss and 21 to 19 at ff, with every code within 0.11 ps of the runs before. The same runs on this machine have differed by 1.4 times between quiet and busy hours, so only the ratios of side-by-side runs are worth comparing. The typical corner with its 8 samples took 403.8 CPU seconds on one core, about 36 s a sample after the corner's own time.

## Not run

No whole signoff run was made with this bench, so pump_cpu_time in signoff/pending still waits for one. The loop was not run at N = 4, nor at the crossings outside the signoff corners.
