# The controller

ac_controller (rtl/ac_controller.sv) is the loop's sequencer and register block. It runs on REFB at 100 MHz and drives EN, PRESET, INJ_EN, BAND, NSEL, ICP and TRIM. It reads DIV, REFLOST and the divider's held flags ARMEDQ, WIDEQ and EARLYQ.

## Sequence

After reset the controller enables the bias and holds VCTRL at V_preset for 64 reference cycles. It then searches the band in open loop, with INJ_EN low and PRESET high. Each step waits 4 cycles on the new band and counts DIV edges over the next 64. The search halves the band range three times, starting at band 3, and keeps the lower half whenever the band counts 66 or more. The band it ends on is counted once more. If it counts over 80, or if no count reached 66, cal_fail is set and injection stays off. Otherwise icp_table[band] is loaded into ICP, PRESET falls and INJ_EN rises.

Lock is declared after 64 consecutive reference cycles with ARMED set and WIDE clear. In lock, 4 cycles with WIDE set or ARMED clear in any 16 set the sticky lost bit and restart the sequence. A valid write of n or any write of the band register restarts it too, and so does REFLOST once REFB is back. A restart drops INJ_EN at once, goes back to the 64 cycles of preset settling, and loads NSEL from n 4 cycles later, once the divider's retimed INJ_EN is low.

From reset to lock takes 4.25 us at N = 8 and 4.28 us at N = 4 on the typical set measured at tt_27c_1v80 (logic bench, cases typical_lock8 and typical_lock4). That is 0.64 us of settling, 2.72 us of search, the pull-in and 0.64 us of lock detection.

| State | EN | PRESET | INJ_EN | Leaves for |
|---|---|---|---|---|
| SETTLE (64 cycles) | 1 | 1 | 0 | SEARCH, or ACQUIRE with band_manual set |
| SEARCH (4 × 68 cycles) | 1 | 1 | 0 | ACQUIRE, or FAILED |
| ACQUIRE | 1 | 0 | 1 | LOCKED after 64 good cycles |
| LOCKED | 1 | 0 | 1 | SETTLE on a loss of lock |
| FAILED (cal_fail) | 1 | 1 | 0 | SETTLE on a write of n or band |

Every state leaves for SETTLE on a restart. EN is low only in reset.

## Offset calibration

With trim_cal set, every lock starts a calibration from the preset trim code. The controller counts EARLY over 32 armed cycles. A majority of early cycles steps TRIM down by one code and a majority of late ones steps it up, because a higher code is taken to give more up current and so an earlier ring edge. The loop is then given 32 reference cycles to settle. When the majority changes sign, the code before the last step is kept and trim_done is set. A 16 to 16 split keeps the current code. A step past code 0 or 31 sets trim_fail with the end code held.

A loss of lock during a calibration sets trim_fail and goes back to the preset code, and no calibration runs again until the trim register is written. Without this the loop can cycle between lock and loss when an end code is outside the PFD's lock window (see the note on the calibration's loss of lock).

## Registers

| Address | Bits | Reset | Meaning |
|---|---|---|---|
| 0x0 | [3:0] n, [7] n_refused | 0x08 | N from 4 to 8. Another value is refused, keeps n and the running state, and sets n_refused. A valid write clears n_refused and restarts. |
| 0x1 | [2:0] band, [3] band_manual | 0x00 | A write restarts. With band_manual set the search is skipped and the written band is used. Reads give the band in use. |
| 0x2 | [4:0] trim, [5] trim_cal | 0x30 | The preset code. A write also sets the code in use, and with trim_cal set and the loop locked it starts a calibration. Reads give the code in use. |
| 0x3 | [6:0] status | 0x00 | {trim_fail, trim_done, busy, ref_lost, cal_fail, lost, locked}. Writing 1 to bit 1 clears lost. |
| 0x8 to 0xF | [2:0] icp_table[b] | rtl/ac_icp_reset.svh | Pump code for band b. |

busy is set from reset until lock and during a calibration, and is clear in lock and with cal_fail. ref_lost follows the reference's loss and return.

## Clock domains

The register port is synchronous to REFB. DIV clocks its own 8-bit counter, whose Gray-coded register crosses into the REFB domain through two flops, and each count is the difference of two samples. The held flags come through two flops each. They are rewritten at counter state N/2, about 5 ns after REFB, so the controller's clock never meets their edges in lock.

REFLOST sets a two-flop synchroniser asynchronously and clears INJ_EN and locked through their asynchronous clears, because with REFB stopped nothing in the controller is clocked. The synchroniser releases two REFB cycles after REFLOST has gone.

## Verification

The logic bench (scripts/logic_bench.py) lints the RTL with Verilator, synthesises it with Yosys onto sky130_fd_sc_hd, and runs the reset test and the unit testbench (tb/ac_controller_tb.sv) on both the RTL and the synthesised netlist. It then closes the loop around the real-number model (tb/ac_loop_tb.sv), one case a run, on the parameter sets tests/cases/logic_*.txt. The typical set is a copy of the model bench's parameter file at tt_27c_1v80, and the other three scale its tuning tables (every band at 0.70, every band at 1.30, and one band step of 1.16 fast). Every model assertion that fires counts as a failure.

| Case | Set | Checks |
|---|---|---|
| typical_lock8 | typical | lock at N = 8 within 8 us, band against the predicted counts, 800 CLK_OUT edges in 100 reference cycles, calibration, n changed to 4, n = 9 and 3 refused, reference stopped for 200 ns (ref_lost set and locked clear while stopped), relock and lost |
| typical_lock8_gates | typical | the same on the synthesised netlist |
| typical_lock4, band_step_lock8, band_step_lock4 | typical, one band step fast | lock, band and calibration at N = 4 and 8 |
| phase0 to phase3 | typical | lock from reset at N = 8, 5, 7 and 6 with the reference at phases drawn with a fixed seed |
| slow_n8, band0_fast_n4 | every band slow, band 0 fast | cal_fail, injection off and PRESET high for 500 cycles |
| trim_from26, trim_from6 | typical, detector offset +6 and −6 ps | trim_done, ring edge within one trim step (plus 0.5 ps) of the detector offset, the two starts within one code, and the codes in the right order |
| trim_beyond_high, trim_beyond_low | typical, detector offset +80 and −80 ps | trim_fail with trim_done clear, and the end code held in lock (or, where the end code leaves the lock window, relock on the preset code) |

The unit testbench drives the controller alone, with DIV at a set frequency for each band and the held flags from a stand-in that arms once injection has been on for 4 cycles. It covers the register map, the search and its threshold, cal_fail, the loss-of-lock window (3 misses in 16 kept, 4 lost), lock only with ARMED, the flags at random phases against REFB, REFLOST with REFB stopped, band_manual, the calibration from both sides and beyond the range, a loss of lock during a calibration, and trim_cal clear.
