# The model bench

scripts/model_bench.py is run by signoff as the bench model, once a corner. It measures every analog block through the corner's header and netlist, writes the real-number model's parameters to params.txt in its run folder, and then runs the model with the controller. The parameter names are listed in model/README.md.

## Block measurements

Nine short ngspice decks give every parameter. Each block is driven by kit cells or by the block that drives it at the top level, and loaded by its next stage with the top level's wire loads. Every transient that times the ring runs at the loop bench's largest time step of 20 ps (note on the model's lock voltage).

| Deck | Circuit | What it gives |
|---|---|---|
| ring | ac_refbuf, ac_ring and ac_outbuf, the divider's inputs as kit inverters plus its own FB gate cell, VCTRL forced | frequency of every band at eight VCTRL points from 0.55 to 1.25 V, and LINE to MUX and LINE to FB at V_preset |
| inject | every block but the pump and bias, N = 8, the band that the search keeps at V_preset | in one transient: the ring's period under its whole load (running free, the reference held low), then from the first arming after INJ_EN four reference edges 0.3 ns longer than eight of those periods, which give the select, PFDRST, FBREF, mux and buffer delays, and once the reference stops the SEL timeout |
| pump_dc, offset, wide | ac_pfd, ac_cpump, ac_loopcap and ac_bias, VCTRL held at 1.0 V | DN current of each ICP code, the static offset at TRIM 0, 8, 16, 24 and 31 and the reset pulse (as the pump testbench measures them), the WIDE window |
| bias | ac_bias into the pump's IREF and PRESET switch, and a second ac_loopcap charged by 10 uA for 10 ns | IREF, V_preset, the start-up time, VCTRL's settling time constant, the loop capacitor |
| ring_lag | the ring deck's circuit in the band and at the VCTRL of lock at N = 8, VCTRL stepped by 20 mV | the lag of the ring's period behind VCTRL |
| vctrl_cap | ac_ring, ac_cpump with its switches off, ac_loopcap and ac_bias, VCTRL held at the lock VCTRL through 1 Gohm | the whole node's capacitance from a 1 MHz AC current |
| pump_gain | ac_pfd, ac_cpump, ac_loopcap and ac_bias at the lock VCTRL, TRIM 16, ICP 3; FB and FBREF through the divider's gate cells, FB ended sel_clear_ps after the later edge as SEL ends it | the net charge of ten comparisons at FB minus FBREF from -120 to +50 ps, and from it the zero-charge skew and the charge per ps of UP and DN |
| early_cal, early | ac_refbuf, ac_ring and ac_early, the ring at the lock VCTRL with SEL arming its mux as the divider does | the sign detector's offset from nine trials of LINE minus REFBD from -10 to +10 ps |

The inject deck holds the reference low after one pre-pulse until SEL first arms, so that arming is never refused. The transient is paused there (`stop when`), the reference source is altered to start its edges at once, and the run is resumed. A reference running from the start left the arming inside REFB's high half for every cycle at the slow and cold crossing, because the ring drifts against it by only 0.3 ns a cycle (note on the loop bench at the slow and cold crossing). Every deck also cuts ngspice's fallback transient for the operating point from 10 us to 10 ns, for the same crossing.

The ring deck reads the last three of six periods, after the start from the operating point. The whole divider as the ring's load tripled the ring deck's run time, so only its FB gate is kept there. The lighter load runs the ring faster, so the bench takes the period of the fully loaded ring in one band from the inject deck and adds the difference (ring_load_ps, printed, 37.6 ps at tt_27c_1v80) to every period of the table. A comparison at 0.862 and 1.05 V in band 6 at tt_27c_1v80 found that difference the same at both within 1 ps.

The gain deck holds its truncation tight (trtol=1, reltol=1e-4), as the offset deck does, because the net charge of a comparison is a small difference of large switching charges. At the default tolerances the charge of single comparisons scattered by about 0.2 fC, which is 4 ps at 45 uA. Its first comparison after the operating point read 0.15 fC off, so an unmeasured one goes first.

The detector deck runs in two parts. The first injects the ring once and measures the time from that REFBD edge to the ring's own LINE rise three periods later. The second places each REFBD edge that far after the last one, less the trial's skew, so each trial compares a LINE edge from a ring just restarted by REFBD, as in the loop. SEL ends at the same time after each reference edge as in the first part. A first version ended it 150 ps after the later edge instead, and every trial after the first came 56 ps off its skew, because a mux that switches back to LINE close to LINE's fall delays the next MUX fall. The offset is the middle of the last early and the first late trial, so it is known to 1.25 ps, and the deck fails unless EARLY flips exactly once.

## Model runs

The model is compiled once with Icarus and run from reset at N = 4 to 8, each from four reference phases (0, 2.5, 5 and 7.5 ns). lock_time_us is the slowest of the four, from reset to the locked flag, and a run that does not lock in 12 us prints 12. The band and pump code that the controller chose at each N are printed with it.

bandwidth_mhz comes from a run of the loop without the controller (model/ac_model_step.sv), in that band with that code and TRIM = 16. It starts 30 mV on the fast side of the lock VCTRL, settles for 104 cycles and then takes a 50 ps reference phase step. The loop gain a is fitted to the next 12 cycles, leaving out the stepped edge, and f_bw = -ln(1 - a) f_ref / (2 pi).

Nine cases are run at N = 8, or at the highest N that locked if 8 did not (printed as disturbance_n):

| Case | What is done |
|---|---|
| fast, slow | VCTRL is set when injection first comes on so that the ring runs 19 % fast or slow (one band step), clamped to the VCTRL window; the start it got is printed |
| slow3_a07, slow3_a25, slow16_a07, slow16_a25 | the same start 3 % or 16 % slow, with the searched band's entry of icp_table written after reset to the code whose loop gain at the lock point is closest to 0.07 or 0.25; the gain it gives is printed |
| drop | one reference pulse is left out 50 cycles after lock |
| stop | the reference is stopped for 100 ns, 50 cycles after lock |
| nchange | n is written to 5 (6 when N is 5) 50 cycles after lock |

A case fails if the locked flag is not set at the end of its 20 us run. relock_failures counts the failed cases, and assertion_failures counts every assertion of the model that failed in any run. drop_lock_lost is 1 when the locked flag fell at any time in the drop case. Each case prints its lowest and highest VCTRL, from the start of injection for the starts and from the disturbance on for the others.

## Interface for the loop bench

| Function | Returns |
|---|---|
| `measure_parameters(folder, header, netlist, vdd)` | the parameter dict, also written to folder/params.txt |
| `lock_point(params, n)` | dict with band (as the search chooses it), vctrl_v, sensitivity_per_v (S) and frequency_hz |
| `model_phase_step(folder, params_file, n, band, icp, trim, step_ps, cycles_before, cycles_after)` | a list of FB minus FBREF in seconds, one a reference cycle, cycles_before + cycles_after long, and the model's mean VCTRL over the cycles before the step; entry cycles_before is the stepped edge, a skipped injection is NaN, and a failed assertion raises. The model starts 30 mV on the fast side of its lock VCTRL and settles for 100 cycles before entry 0, because its first armed injection comes at a random phase and the wait kicks VCTRL. |

scripts/step_compare.py holds the comparison. `step_error_pct(transistor, model)` takes two such lists, each starting at the stepped edge and each less its own loop's mean over its locked cycles, and compares the eight cycles after the stepped edge one by one. The largest difference is taken as a fraction of the transistor loop's largest correction in those cycles (note on the ring's lag). A model with 1.25 or 0.75 times the gain, or with no loop, fails the 20 % bar.

`python3 scripts/model_bench.py --icp-table PARAMS RUN` writes rtl/ac_icp_reset.svh from a typical run's params.txt: for each band, the code that gives a = 0.17 at the lock point it has at the N that selects it (a band that no N selects is taken at the middle of the targets for which the search keeps it).

## Results

Each corner was run once with `signoff sim signoff/annularclock.toml model --corner CORNER` on commit 6dc8550, one corner at a time, with one loop bench of ours and other work on the machine. CPU minutes are the bench's own figure.

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| ring_load_ps | 37.0 | 46.1 | 31.8 |
| c_loop_pf, c_vctrl_pf | 1.583, 1.645 | 1.777, 1.830 | 1.400, 1.453 |
| pump_zero_ps (offset_trim16_ps) | 18.55 (17.96) | 30.13 (20.61) | 18.23 (11.23) |
| pump_up_gain, pump_dn_gain | 1.158, 1.124 | 1.114, 1.118 | 1.130, 1.148 |
| early_offset_ps | 1.11 | -0.66 | -1.57 |
| ring_lag_ns | 7.33 | 7.48 | 5.71 |
| lock_time_us at N = 4 to 8 | 4.24 to 4.27 | 4.21 to 4.30 at N = 4 to 7; 12 (not locked) at N = 8 | 4.21 to 4.28 |
| bandwidth_mhz at N = 4 to 8 | 2.38 to 3.34 | 1.66 to 2.55 at N = 4 to 7; 0 at N = 8 | 2.38 to 3.89 |
| VCTRL after one dropped pulse (V) | 0.75 to 1.44 | 0.56 to 1.22 (N = 7) | 0.92 to 1.10 |
| relock_failures | 0 | 0 | 0 |
| assertion_failures | 2 | 0 | 1 |
| cpu_minutes | 3.38 | 3.76 | 3.89 |

N = 8 at the slow corner is explained in the note on the band search at the slow corner. At ff_m40c_1v89 the one assertion that failed is VCTRL passing 1.25 V in the slow start. The typical run's logs were not kept, but its dropped pulse took VCTRL to 1.44 V, past the same window (note on the first comparison after a timeout).
