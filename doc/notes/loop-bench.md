# The transistor loop bench

scripts/loop_bench.py is run by signoff as the bench loop, once a corner. Every analog block is the transistor schematic that signoff hands it in `$SIGNOFF_NETLIST`, placed in the top level spice/annularclock.spice with its estimated wire loads. REF_IN and INJ_EN come from kit buffer cells (sky130_fd_sc_hd__buf_2), and CLK_OUT drives 200 fF.

The bench works in four steps, all at the corner's own models and supply:

1. The model bench's block decks run on the same netlist (note on the model bench). The model's tables give the band that the search keeps at V_preset for N = 8, the lock VCTRL and S there, and ICP is the controller's reset code for that band (rtl/ac_icp_reset.svh).
2. The pump bench's own trim search (bench/pump.sp, search only) runs at that band, code and lock voltage, and its code is kept.
3. A short run with the reference held low after a pre-pulse finds the first armed LINE rise. The reference train is then placed so that the first armed comparison sees the ring 200 ps early.
4. The closed loop runs for 66 reference cycles at N = 8, from VCTRL 30 mV above the model's lock value with TRIM 16. INJ_EN rises 0.3 ns after the second REFB edge, as the controller's flop would give it. TRIM is written to the searched code after cycle 28, and the reference steps 100 ps later at cycle 56. The model runs the same step from its own lock, and both loops' lock voltages are printed.

The figures are read from the waveforms by scripts/edges.py, scripts/spectrum.py and scripts/power.py. inj_error_untrimmed_ps is the worst injected-cycle period error over the 10 cycles before the trim write. lock_error_ps is the largest |FB − FBREF| over the 16 cycles before the step, and inj_error_ps, spur_dbc, power_mw and vctrl_lock_v come from the same 16 cycles. The bench fails if any of these windows has an injection missing. vctrl_lock_diff_mv is the model's lock VCTRL less the transistors', held within 10 mV by the row model_lock_vctrl.

Only the probed vectors are saved. With every node of the top level saved, the bench peaked at 2.4 GB against 1.0 GB now, and a 15 ns test of the start run took 6 % longer.

## CPU time

The bench prints its own CPU time, the sum over its ngspice runs, as cpu_minutes. Two whole signoff runs were made on 2026-12-22 with the eight cores shared by every bench, and the CPU time grew with the load:

| Corner | CPU minutes, first run | CPU minutes, second run | Band | Lock VCTRL (V) | ICP | Trim code |
|---|---|---|---|---|---|---|
| tt_27c_1v80 | 34.7 | 45.5 | 5 | 1.047 | 3 | 20 |
| ss_125c_1v71 | 30.0 | 41.4 | 7 | 0.996 | 7 | 13 |
| ff_m40c_1v89 | 41.5 | over 50 minutes of wall time, stopped | 4 | 0.975 | 2 | 30 |

A third run of the fast corner on its own, with only one other bench running, took 29.5 CPU minutes and 31 minutes of wall time, and its figures were the same as the first run's. The loaded runs are over the 30 minutes a corner that the bench was given, and it stands in signoff/pending. By simulated time, the closed loop (80 reference cycles at a 20 ps step) is about 60 % of it, the characterisation about 30 % and the trim search the rest. Fewer tuning points and 72 cycles would bring it near 30 minutes, but that run has not been made. The bench's time-out in signoff/annularclock.toml is 110 minutes of wall time, so a loaded machine does not stop it.

## Changes after the merged tree's first whole run

- The bench starts from the preset codes with VCTRL 30 mV fast and a set 200 ps phase error. It settles, measures the untrimmed and trimmed errors, and then takes a 100 ps phase step. In the whole run of commit 61826c0 the start error read −200.5 ps at tt_27c_1v80 and −199.8 ps at ff_m40c_1v89.
- reflost_in_loop read 1 at ff_m40c_1v89 in that run. REFLOST started at 1.07 V from the divider's initial operating point and fell within 0.1 ns, long before INJ_EN rose at 4 ns. The bench now reads REFLOST from INJ_EN on.
- The bench prints VCTRL's extremes over the whole run, held by the rows loop_vctrl_max (at most 1.25 V) and loop_vctrl_min (at least 0.55 V). At tt_27c_1v80 they read 0.860 to 0.925 V (`signoff sim` on 2026-12-22).
- The trim search is the pump bench's deck with search_only set, so it stops at the change of sign (note on the pump bench under mismatch).
- The step comparison and the model's ring lag are in the note on the ring's lag.
