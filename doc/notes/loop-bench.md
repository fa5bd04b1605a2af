# The transistor loop bench

scripts/loop_bench.py is run by signoff as the bench loop, once a corner. In CI it makes the specification's two runs, a settling run with the ring and divider fitted at the corner and ten transistor cycles from the transistors' own lock point (note on the loop's two runs). This note describes the whole transistor loop, which `make loop-whole` runs outside CI (LOOP_RUN=whole). Every analog block is the transistor schematic that signoff hands it in `$SIGNOFF_NETLIST`, placed in the top level spice/annularclock.spice with its estimated wire loads. REF_IN and INJ_EN come from kit buffer cells (sky130_fd_sc_hd__buf_2), and CLK_OUT drives 200 fF.

The bench works in four steps, all at the corner's own models and supply:

1. The model bench's block decks run on the same netlist (note on the model bench). The model's tables give the band that the search keeps at V_preset for N = 8, the lock VCTRL and S there, and ICP is the controller's reset code for that band (rtl/ac_icp_reset.svh).
2. The pump bench's own trim search (bench/pump.sp, search only) runs at that band, code and lock voltage, and its code is kept.
3. A short run with the reference held low after a pre-pulse finds the first armed LINE rise. The reference train is then placed so that the first armed comparison sees the ring 200 ps early.
4. The closed loop runs for 80 reference cycles at N = 8, from VCTRL 30 mV above the model's lock value with TRIM 16. VCTRL is held at that start by a source behind a switch (`shold`), which opens 0.5 ns into the run, so the start does not depend on how the operating point was found. INJ_EN rises 0.3 ns after the second REFB edge, as the controller's flop would give it. TRIM is written to the searched code after cycle 38, and the reference steps 100 ps later at cycle 70. The model runs the same step from its own lock, and both loops' lock voltages are printed. The start and loop decks run with KLU, without device bypass and at trtol=1 (see below).

The figures are read from the waveforms by scripts/edges.py, scripts/spectrum.py and scripts/power.py. inj_error_untrimmed_ps is the worst injected-cycle period error over the 10 cycles before the trim write. lock_error_ps is the largest |FB − FBREF| over the 16 cycles before the step, and inj_error_ps, inj_error_mean_ps, spur_dbc, power_mw and vctrl_lock_v come from the same 16 cycles. The bench fails if any of these windows has an injection missing. vctrl_lock_diff_mv is the model's lock VCTRL less the transistors', held within 10 mV by the row model_lock_vctrl. vctrl_start_v is VCTRL at the first time point, and the bench stops when it lies more than 5 mV from the intended start.

Only the probed vectors are saved. With every node of the top level saved, the bench peaked at 2.4 GB against 1.0 GB now, and a 15 ns test of the start run took 6 % longer.

## CPU time

The bench prints its own CPU time, the sum over its ngspice and Icarus runs, as cpu_minutes. Its budget is 20 CPU minutes a corner on an idle machine. These runs were made with `signoff sim signoff/annularclock.toml loop --corner tt_27c_1v80` on 2026-12-23, each beside one other ngspice run of ours, on a machine of 8 cores shared with other work (load average 4 to 10). Each figure is therefore higher than an idle machine would give, and varies by 10 % or more from run to run. The first three rows ran the closed loop for 72, 66 and 66 cycles:

| Tree | cpu_minutes | lock_error_ps | inj_error_ps | inj_error_untrimmed_ps | spur_dbc | power_mw | vctrl_lock_v | step_error_pct |
|---|---|---|---|---|---|---|---|---|
| 245ef20 as committed | 15.6 | 6.68 | 7.12 | 15.01 | -42.67 | 3.632 | 0.8624 | 24.12 |
| 245ef20 with only the cuts below | 15.1 | 6.34 | 6.86 | 15.01 | -42.61 | 3.632 | 0.8625 | 32.44 |
| dd0c0cd (cuts and the model's new terms, trim code 21) | 15.1 | 8.07 | 8.35 | 14.84 | -42.55 | 3.632 | 0.8622 | 21.86 |
| 6dc8550 (70 cycles, trim code 21), run beside the fast corner | 18.8 | 7.13 | 7.54 | 17.96 | -42.78 | 3.632 | 0.8623 | 14.89 |

At ff_m40c_1v89, run at the same time as the last row, 6dc8550 took 21.2 CPU minutes, with lock_error_ps 20.53, inj_error_ps 20.67, inj_error_untrimmed_ps 25.66, spur_dbc -41.45, power_mw 3.861 and step_error_pct 27.07 (note on the model's lock voltage and gain for that corner's scatter). The same bench took 35.4 and 38.0 CPU minutes at these two corners in the whole run of be36df6, where signoff ran eight benches at once, so the load accounts for much of the difference from the budget.

What was cut, none of it needed by a row:

- The closed loop runs 70 reference cycles instead of 72. With the start 30 mV from the model's corrected lock voltage, the loop has settled within 16 cycles, so the trim write comes after cycle 28 instead of 32. Ten cycles follow the step, one more than the comparison reads. A first cut also moved the step to cycle 56, which left the locked window 12 cycles after the trim write, and took the loop's own run from 10.9 to 10.0 minutes of wall time. At ff_m40c_1v89 inj_error_ps then read 20.67 ps against 20, so the step went back to cycle 60, 16 cycles after the write as before. The fast corner read the same 20.67 ps with the window at either place, so its worst error comes from the cycle-to-cycle wandering of that run, not from settling after the trim write.
- The start run stops at 28 ns instead of 34 ns. Its first arming came at 18.6 ns.
- Only the probed vectors are saved.
- In the model's decks, the loaded ring runs free for 8 periods instead of 12, the injection and the stopped reference share one run, and the tuning points run 6 periods instead of 8. The inject deck went from 100 to 74 seconds of wall time and the ring deck stayed at about 40, although both now run at a finer step. The new gain, capacitance and detector decks add about 40 seconds.

The trim search, about 1.5 minutes, is the pump bench's and was left as it is. With only the cuts, every figure held within its scatter, and the untrimmed error read the same 15.01 ps. The step comparison moved from 24.12 to 32.44 % because it is dominated by the transistor run's own scatter in the cycles after the step (note on the model's lock voltage and gain): the third cycle after the step read 17.3 ps in one run and 21.8 ps in the other.

## Changes after the merged tree's first whole run

- The bench starts from the preset codes with VCTRL 30 mV fast and a set 200 ps phase error. It settles, measures the untrimmed and trimmed errors, and then takes a 100 ps phase step. In the whole run of commit 61826c0 the start error read −200.5 ps at tt_27c_1v80 and −199.8 ps at ff_m40c_1v89.
- reflost_in_loop read 1 at ff_m40c_1v89 in that run. REFLOST started at 1.07 V from the divider's initial operating point and fell within 0.1 ns, long before INJ_EN rose at 4 ns. The bench now reads REFLOST from INJ_EN on.
- The bench prints VCTRL's extremes over the whole run, held by the rows loop_vctrl_max (at most 1.25 V) and loop_vctrl_min (at least 0.55 V). At tt_27c_1v80 they read 0.860 to 0.925 V (`signoff sim` on 2026-12-22).
- The trim search is the pump bench's deck with search_only set, so it stops at the change of sign (note on the pump bench under mismatch).
- The step comparison and the model's ring lag are in the note on the ring's lag.

## Tolerances

Until commit 1bbd61b the loop ran at ngspice's default trtol with device bypass. The pump's net charge in one comparison is a small difference of large switching charges, and at those tolerances it came out several picoseconds wrong in each cycle, so the loop wandered by about 5 ps rms at ff_m40c_1v89 and the step comparison read the integration error (note on the injected-cycle error at the fast corner). In the whole run of commit f6eff31 the step comparison read 18.86, 60.17 and 54.40 % at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89.

The decks now run without bypass at trtol=1, and the schedule was cut from 70 to 58 cycles to pay for it. The trim write moved from cycle 28 to 24 and the step from 60 to 48, so the locked window starts 8 cycles after the write. `signoff sim signoff/annularclock.toml loop --corner X` on the tree of commit 1bbd61b with this change, three corners at once with one other ngspice run on 8 cores (2026-12-23):

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| step_error_pct | 12.12 | 24.31 | 7.37 |
| inj_error_ps | 8.26 | 4.05 | 10.32 |
| inj_error_untrimmed_ps | 21.20 | 19.57 | 19.60 |
| lock_error_ps | 7.37 | 4.46 | 11.35 |
| spur_dbc | −46.29 | −44.02 | −43.72 |
| vctrl_lock_diff_mv | 0.60 | −0.75 | 0.74 |
| cpu_minutes | 22.4 | 18.2 | 24.7 |

The closed-loop deck alone took 17.9 CPU minutes at tt_27c_1v80, and the model's decks, the trim search and the start run the other 4.5. So the bench is 2 to 5 minutes over its budget of 20 at tt and ff. Three ways to cut it were tried:

- The trim code preset from the start and the untrimmed error taken from the pump search, with 46 cycles. At ss_125c_1v71 the loop had not settled from its 30 mV start by cycle 20 (−21.6 ps there, −6.1 ps at cycle 35), because a ≈ 0.12 there needs about 30 cycles, so the locked window needs the same 48 cycles as before. The start run at bypass with this also moved the first error from −200 ps to +69.8 ps, so both decks keep the same options.
- The settling at default options and only the last cycles at trtol=1, switching the options at a `stop when` and `resume` in one run. A 120 ns test switched at 60 ns took 6413 time points against 6410 with the default options throughout and 12637 at trtol=1, so ngspice keeps a running transient's tolerances.
- A maximum step of 60 ps instead of 20 ps in a 120 ns test: 206 s against 194 s of CPU time, so the step is set by the truncation error, not by the cap.

The bench stands in signoff/pending as loop_cpu_time.

## Settled windows

With 58 cycles the windows were read before the loop had settled into them. In the run of commit 1bbd61b at ss_125c_1v71 the untrimmed window rose from −6.8 to 13.7 ps (means of its first and last four cycles) and the locked window drifted from −0.3 to −4.4 ps. The step comparison takes its zero from that window, so the slow corner read 24.31 %.

Two things changed. The slow corner's band 6 now takes ICP code 4, which brings its loop gain a from about 0.12 to 0.23 in the model (the pump code table in rtl/ac_icp_reset.svh). The schedule grew from 58 to 76 cycles, with the trim write after cycle 34 and the step at cycle 66, so the untrimmed window holds cycles 24 to 33 and the locked window cycles 50 to 65, 16 cycles after the write.

For each window the bench fits e[k] = b + A·(1 − a)^k (scripts/settling.py) to the run of consecutive armed cycles that leads into it, from the fourth cycle after the start or the first after the trim write. It prints the window's drift (mean of its first four cycles less that of its last four), the rms scatter of the window about the fit, and the fit's a. The rows loop_untrimmed_drift, loop_lock_drift and loop_step_base_drift hold each drift within ±1 ps. step_base is the window of FB − FBREF errors from which the step comparison takes its zero. A difference of two four-cycle means spreads by 0.71 times the scatter, so the scatter is printed beside the drift to show a rise in the loop's noise before a drift row flips.

`signoff sim signoff/annularclock.toml loop --corner X` on commit b49874e, the three corners and the slow and cold crossing at once, beside three pump-bench runs and the model bench on 8 cores (2026-12-24):

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| Band; ICP; trim code | 5; 2; 24 | 6; 4; 26 | 4; 2; 20 |
| vctrl_start_error_mv | 0.02 | 0.00 | 0.01 |
| untrimmed_drift_ps (scatter, a) | −0.02 (0.99, 0.197) | −0.50 (1.00, 0.216) | −0.16 (0.87, 0.262) |
| lock_drift_ps (scatter, a) | −0.07 (0.37, 0.255) | −0.26 (0.33, 0.252) | −0.42 (0.70, 0.256) |
| step_base_drift_ps (scatter, a) | 0.12 (0.28, 0.262) | 0.53 (0.38, 0.252) | 0.39 (0.63, 0.269) |
| inj_error_untrimmed_ps (window mean) | 22.77 (−22.14) | 21.71 (−20.75) | 19.43 (−18.54) |
| inj_error_ps (window mean) | 4.78 (−4.12) | 3.43 (2.65) | 9.91 (−9.10) |
| lock_error_ps | 4.42 | 7.08 | 11.02 |
| spur_dbc | −47.06 | −49.69 | −43.60 |
| power_mw | 3.968 | 3.943 | 4.226 |
| vctrl_lock_diff_mv | 0.56 | −1.95 | 0.76 |
| step_error_pct | 8.74 | 2.90 | 8.20 |
| cpu_minutes | 25.6 | 20.8 | 27.5 |

Every window has settled to within 0.6 ps, and the step comparison is met at every corner. The mean injected-cycle error after the trim write is what the pump bench's code leaves, and it misses its ±3 ps at tt and ff in this run (the row loop_inj_error_mean, listed in signoff/pending). The 76 cycles cost about 0.3 CPU minutes each, as the budget of L7 in the design review planned.
