# Loop bench with the recovery divider

The transistor loop was run at tt_27c_1v80 twice during the divider's changes (`signoff sim signoff/annularclock.toml loop --corner tt_27c_1v80`, LOCKED held low by the bench, other sessions' runs sharing the machine).

On commit 658619b, with the compare-only and re-phase armings but before the fixes of the note on compare-only and re-phase armings in the transistor divider (failures 5 to 9), every row was met except loop_untrimmed_drift:

| Figure | Value |
|---|---|
| lock_error_ps (lock, lock_tt) | 3.91 |
| inj_error_ps, inj_error_mean_ps | 3.16, 2.47 |
| inj_error_untrimmed_ps | 16.31 |
| spur_dbc | −52.89 |
| power_mw | 4.253 |
| model_agreement (%) | 8.88 |
| model_lock_vctrl (mV) | 0.25 |
| VCTRL lowest and highest (V) | 0.879, 0.913 |
| untrimmed, lock and step-base drift (ps) | 1.27 (row allows 1), 0.28, −0.09 |
| untrimmed scatter (ps) and fitted a | 0.79, 0.192 |
| CPU minutes | 29.3 |

The untrimmed drift was −0.02 ps with a scatter of 0.99 ps on commit b49874e, so 1.27 ps is about two of the drift's own spread (0.71 times the scatter). It was not rerun.

On commit 9daac6c, the divider of the finished bench rows, the bench stopped with "no MUX edge within a quarter ring period of the injection at 88.1 ns". From about 48 ns on, VCTRL fell by about 10 mV in each reference cycle (0.8735 V at 47.5 ns, 0.8625 V at 49 ns, 0.8423 V at 70 ns, 0.789 V lowest), although FB came 60 to 170 ps after FBREF at the top level, which should pump up. The drop comes in the 0.5 ns after FB rises. The divider bench's comparisons on the same commit show UP and DN in the right proportion (for example UP 421 ps and DN 288 ps for a ring 123 ps late at tt_27c_1v80), so the cause lies in the whole loop, where the pump, the detector and the real LINE load the divider. The changes between the two commits that act in a normal comparison are the PFDRST gate (now ac_divider_oai211, with the timeout and the bound on its fourth input), the terminal-count gate (ac_divider_oai31) and the buffered SEL loads. In those cycles REFB rises 40 to 50 ps after the check's LINE fall, and FB falls with LINE rather than with SEL, so the compare flop was at least partly set by that REFB edge while the normal arming went ahead. PFDRST stays under 30 mV there, so the hold did not act. UP, DN and the divider's COMPARE are not among the loop bench's probes, so the next step is a loop run that saves them around 48 ns, and a compare decision that cannot disagree with SEL's set (for example COMPARE set only while SEL stays low). The row stays listed in signoff/pending until the loop is met again at every corner.

## The operating point, not the comparison

Commit 81764be clears the compare flop while SEL is high, so that one check cannot lead to both a normal arming and a compare-only cycle. The loop bench was then run at the three corners on that commit, with the pump bench of the time (`signoff sim signoff/annularclock.toml loop --corner X`, 2026-12-24, 8 cores shared by our own runs):

| Corner | Result |
|---|---|
| tt_27c_1v80 | stopped at 88.1 ns, "no MUX edge within a quarter ring period of the injection" |
| ss_125c_1v71 | stopped at 70.6 ns, the same message |
| ff_m40c_1v89 | locked, every row of the specification met (lock_error_ps 3.97, inj_error_ps 4.95, spur_dbc −48.29, power_mw 4.585, step_error_pct 6.23), drifts within 0.2 ps, loop_inj_error_mean 3.78 ps with the earlier bench's code 20 |

The same two failures came on the merged tree with the pump bench on the divider's cells (commit 11de5d4, tt and ss).

A run of the ss deck to 42 ns with the PFD's and pump's nodes saved shows why. UP and DN follow FB and FBREF correctly (DN 150 ps ahead of UP for a ring 140 ps early), but VCTRL keeps falling at about 30 mV/ns while both are on, where the loop of commit b49874e stays flat. The pump's UP source carries almost nothing: its mirror gate PG sits at 1.347 V and IREF at 0.377 V, against 0.759 and 0.748 V in the run of b49874e. The beta multiplier in ac_bias is in a low-current state. The loop deck's operating point fails in dynamic gmin, true gmin and source stepping with the new divider, ngspice falls back on its transient operating point (`optran`, 10 ns), and that leaves the bias unstarted (IREF 0.367 V at the start, 0.379 V after 32 ns). At b49874e true gmin stepping converges with the bias on. At ff the operating point converged, and the loop locked.

Four trials on the ss deck did not help. Nodesets on the bias (VBN 0.7 V, VBP 0.85 V) and on the new flops of the divider left the operating point failing in every method, and nodesets are not used by the transient operating point. Two more trials on the same deck failed in the same way: `.option rshunt=1e12`, and the deck without its `.ic` on MUX. EN held low until 0.1 ns, so that the bias starts from zero through its start-up branch, left IREF at 0.206 V after 8 ns. That second figure is a question for the bias itself: its start-up at ss_125c_1v71 has not been run in a transient from EN before, and the bias bench only solves its operating point.

To find the part of the divider that stops the operating point, the deck of that ss run (without its `.ic` on MUX) was solved with one change of the divider at a time. With the divider of commit b49874e in its place (LOCKED added as an unused port) true gmin stepping converges and IREF reads 0.748 V. With the recovery divider and any one of these put back as it was, it still falls back on the transient operating point with IREF at 0.367 V: the compare flop's reset from HOLDN alone, RARM's data tied low, PFDRST from the three-input gate without the bound, the terminal count from a NOR3 without the reload, FB gated by SEL alone, FREE's reset without PHASEEND, ARM's enable from ENR and LOSTN, and RELOADN tied high. So no single gate is the cause. The new flops that no hold resets at the operating point were tried next. With SEEN, the count of falls, AFTER and RARM all reset from HOLDN (held at the operating point, because injection is off there), with SEEN alone, and with the others alone, the operating point still failed (IREF 0.361, 0.367 and 0.360 V). Taking the SETN gate's third input from ARM instead of ARMOK made it converge, and so did leaving RARM out of ARMOKN. RARM is clocked by LINEI and cleared only by FALLRN (REFB or a timeout), so at the operating point, where the ring sits near mid-rail and injection is off, it can rest set. Through ARMOKN it then lets SETN set SEL, which the timeout clears, which has no DC solution. The count of falls and RARM are now held clear while the divider is held (FALLRN = NOR3 of REFB, TIMEOUT and HOLD), so no re-phase arming survives from before enable. With that change the same deck converges by source stepping with IREF at 0.748 V, with and without the `.ic` on MUX (commit d5b7420). Resetting RARM from HOLDN alone, which also drops the clear by REFB and the timeout, did not converge.

The loop bench on commit d5b7420 (`signoff sim signoff/annularclock.toml loop --corner X`, 2026-12-24, three loop and three divider runs at once on 8 cores):

| Figure | ss_125c_1v71 |
|---|---|
| Band; ICP; trim code | 6; 4; 25 |
| lock_error_ps; inj_error_ps (mean) | 4.38; 1.24 (0.61) |
| inj_error_untrimmed_ps | 21.77 |
| untrimmed, locked and step-base drift (ps) | 0.11, 0.30, −0.37 |
| spur_dbc; power_mw | −45.34; 4.250 |
| vctrl_lock_diff_mv; step_error_pct | −2.01; 9.14 |
| VCTRL lowest to highest (V) | 0.9239 to 0.9553 |
| cpu_minutes | 32.5 |

So at the slow corner the loop locks on the recovery divider with every row met. At tt_27c_1v80 the deck's operating point still failed on d5b7420 and fell back on the transient operating point with IREF at 0.259 V. The bench there stopped at 90.5 ns with the same message as before. There too it converged (IREF 0.755 V) once RARM was left out of ARMOKN, but not with SEEN or AFTER reset from HOLDN, nor with SEENN left out. With RARM reset at the operating point its level is 0 there, so what stops the solver at tt is still open. The divider bench on d5b7420 met every row at the three corners except compare_only_up at ss_125c_1v71 (10.27 ps against 10).

## What the recovery divider also moved

- The ring's load rose from 29.66 to 36.29 ps at ff_m40c_1v89 (ring_load_ps of the model bench), because LINE now drives the inverters of LINEF and LINEW as well.
- The pump bench on the recovery divider (commits 11de5d4 and d183919, `--samples 0`) finds codes 22, 25 and 18 at tt, ss and ff where it found 25, 25 and 23 on main, with trim_step 2.56, 3.00 and 2.53 ps against 3. The slow corner's step sits on the row's limit. Source stepping alone failed at ff, so gmin stepping is back on in that bench.

## rshunt, the first comparison and the schedule

Trials on the tt_27c_1v80 deck of commit d5b7420 were run as operating points alone: the deck with a 1 ns transient, printing IREF.
- Options without a shunt did not help: itl1 and itl6, more gmin and source steps, or tighter tolerances. The operating point failed in every method, and IREF came out at 0.259 V.
- `gmin=1e-10` converged at tt (IREF 0.755 V) but failed at ss_125c_1v71, where IREF came out at 0.362 V.
- `rshunt` of 1e9, 1e10 or 1e11 ohm gave IREF 0.755, 0.748 and 0.762 V at tt, ss and ff. At ss the operating point converged outright and at ff by true gmin stepping. At tt it ended in the transient operating point, but with the bias on.

The loop deck now carries `rshunt=1e10`. On VCTRL that shunt leaks under 0.1 nA, which the pump's lowest current of 10 uA returns in 0.1 ps a cycle. The bias's own start-up from EN takes 228, 271 and 185 ns at tt, ss and ff (bias bench, startup_ns, signoff sim on commit e9f630a). So a 10 ns transient operating point that starts from zero could never have started it.

With the shunt (commit 1e63e4a, `signoff sim` at the three corners), the loop locked at the three corners with every row met except loop_untrimmed_drift at tt_27c_1v80, which read 1.29 ps against 1 with a scatter of 0.49 ps.

The cause is the rule itself. The first arming after enable is a re-phase, so the first comparison comes one reference cycle after the first injection. By then the start's 30 mV has put about 293 ps on the ring at tt and 343 ps at ff, against 200 ps before. At tt the error falls by a factor of about 0.82 a cycle, so 2.5 ps were left at the start of the untrimmed window (cycle 24). The trim write moved to cycle 38 and the step to cycle 70, 80 cycles in all.

## On commit e9f630a

The loop bench (`signoff sim signoff/annularclock.toml loop --corner X`, 2026-12-24, three loop, three divider, three pfd and up to five pump runs at once on 8 cores) met every row at the three corners:

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| untrimmed, locked, step-base drift (ps) | 0.00, 0.00, −0.02 | 0.44, −0.30, 0.42 | −0.65, 0.18, −0.17 |
| loop_inj_error_mean (ps) | −1.72 | 0.29 | 0.28 |
| lock_error_ps; spur_dbc; power_mw | 1.72; −53.27; 4.295 | 3.84; −44.45; 4.255 | 1.48; −57.22; 4.591 |
| inj_error_untrimmed (ps) | 15.08 | 21.60 | 5.78 |
| CPU of the bench (user s, /usr/bin/time) | 2574 | 2102 | 3106 |

The CPU time is high: it was measured with the cores shared, and each nanosecond of the loop deck now costs more than before (note on the time of each bench).
