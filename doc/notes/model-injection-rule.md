# Compare-only and re-phase armings in the model

A slow ring used to have its arming refused and REFB's UP left on until the next armed injection, so the pump integrated phase instead of period error (design review, finding K3). The divider model now keeps track of whether the count cycle it is in was started from the reference, and only such a cycle is compared. The transistor divider builds the same rule.

## How the model's divider works

A cycle is phased when its count cycle was started by an armed injection that ended on REFBD, that is when SEL was cleared by LINE and REFBD high rather than by the timeout. Enable, a timeout, a compare-only arming and an unphased cycle that found no re-phase point all leave the next cycle unphased. A flag (refb_seen) is set by every REFB rise and cleared when an injection ends on REFBD.

In a phased cycle the check at LINE's fall in state N−1 does one of three things:

| At the check | What the divider does | ARMED |
|---|---|---|
| REFB and REFBD low, refb_seen clear | normal arming: PFDRST pulse, SEL, FB = LINE gated by SEL, the count restarts on the injected edge | set |
| REFB high | compare only: the mux is left alone and there is no PFDRST pulse. FB is gated open for the ring's own next LINE rise and closed at the LINE fall after it, so UP (set by FBREF) lasts exactly the ring's lateness. The PFD is then held and the next cycle is unphased | clear |
| REFB low but refb_seen set (or REFBD still high) | the ring is more than half a reference period late. The PFD is held at once, so the UP that REFB started is cut there and no DN is made, and the cycle becomes unphased | clear |

In an unphased cycle the PFD is held and there is no arming in state N−1. Instead the divider counts LINE falls from REFB's fall and makes a re-phase arming at the k-th fall if REFB and REFBD are still low there, with k = 2 for N = 4 to 6 and k = 3 for N = 7 and 8. The mux switches to REFBD, the injected edge reloads the counter to state 0, and the PFD stays held until SEL falls. If SEL ended on REFBD the PFD is released and the next cycle is phased. If REFB rises before the k-th fall, no arming is made in that reference cycle and the count starts again at REFB's next fall. The wait for REFBD stays under the shortest timeout because the fall comes at least k − 1 ring periods after REFB's fall, so the wait from LINE's rise is at most 5.4 ns less (k − 0.5) ring periods.

A timeout also restarts the count of falls, and the re-phase then comes one fall later (k + 1), because at the usual fall the wait after a dropped pulse at ff_m40c_1v89 came within a few tenths of a nanosecond of the timeout and raised REFLOST in the transistor divider (note on compare-only and re-phase armings in the transistor divider). A reference stopped low has no fall left to count from, and without a second arming it never makes the second timeout that raises REFLOST (see the note on REFLOST with the reference stopped low). While the reference runs, the restart never arms, because a timeout with REFB running can only end within about 1.1 ns of REFB's rise, well before the k-th fall.

The held flags are as before (ARMEDQ, WIDEQ and EARLYQ copied at state N/2, then WCLR), with ARMED now set only by a normal arming. The controller reads them exactly as before: lock counts cycles with ARMED and no WIDE, loss counts cycles with WIDE or without ARMED, and the trim counts EARLY only in cycles with ARMED. So rtl/ac_controller.sv was not changed, and `signoff sim signoff/annularclock.toml logic` gave 0 failures with the rule in place (see the note on REFLOST for the run before the timeout restart).

Here is how a ring started at 0.56 V (16 % slow) with pump code 3 (a of about 0.19) settles at tt_27c_1v80 (N = 8, band 5), read from a model run on the model bench's parameters. Each compare-only cycle pumps up by the ring's lateness, the following re-phase arming restarts the ring on REFBD with the PFD held, and VCTRL climbs in steps of 46, 35, 25 and 19 mV. Once the ring's lateness at the check falls under half a ring period less the REFBD delay, the check sees REFB low and the armings are normal. VCTRL never passes its lock value on the way.

## Results

The model bench at every corner (`signoff sim signoff/annularclock.toml model --corner CORNER` on commit 112b02b, 2026-12-23, machine shared), all at N = 8. The loop gain of each case is the one the chosen pump code gives at the lock point of the searched band. VCTRL is the lowest and highest from the start of injection on, and for the disturbances from the disturbance on.

| Case | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| 19 % fast (one band step) | 0.874 to 1.081 V | 17.9 % fast, 0.913 to 1.240 V | 0.838 to 1.003 V |
| 16 % slow (one band step, clamped to the window) | 0.698 to 0.876 V | 0.688 to 0.917 V | 0.671 to 0.840 V |
| 3 % slow, a = 0.061, 0.080, 0.076 | 0.845 to 0.876 V | 0.873 to 0.917 V | 0.812 to 0.840 V |
| 3 % slow, a = 0.241, 0.240, 0.228 | 0.845 to 0.876 V | 0.873 to 0.917 V | 0.812 to 0.840 V |
| 16 % slow, a = 0.061, 0.080, 0.076 | 0.698 to 0.876 V | 0.687 to 0.917 V | 0.671 to 0.840 V |
| 16 % slow, a = 0.241, 0.240, 0.228 | 0.698 to 0.876 V | 0.687 to 0.917 V | 0.671 to 0.840 V |
| one reference pulse dropped | 0.796 to 1.005 V, lock lost | 0.817 to 1.057 V, lock lost | 0.775 to 0.974 V, lock lost |
| reference stopped for 100 ns | 0.796 to 1.005 V | 0.817 to 1.057 V | 0.775 to 0.974 V |
| n changed to 5 | 0.874 to 1.005 V | 0.913 to 1.057 V | 0.839 to 0.974 V |
| relock_failures | 0 | 0 | 0 |
| assertion_failures | 0 | 0 | 0 |

Every case ended locked. The highest VCTRL of 1.005, 1.057 and 0.974 V in the disturbances is V_preset during the band search that follows a loss of lock or a new n. The fast start at ss_125c_1v71 begins at 1.240 V, the window's top less 10 mV, where the bench clamps it. The dropped pulse still clears locked at every corner, and the note on the dropped pulse in lock gives the reason.

The same cases with the divider model of commit f6eff31 (refused armings leave UP on), run on the same parameter files, took VCTRL to 1.359 V (tt_27c_1v80) and 1.627 V (ss_125c_1v71) in the 16 % slow start at the high gain, and to 1.348 V in the one-band-step slow start at ss_125c_1v71 with the table's pump code. They gave 1, 4 and 0 assertion failures at the three corners.

The figures that other rows read did not move. Before is the model of commit f6eff31 run on the same parameter files, after is the runs above.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| lock_time_us, N = 4 to 8 | 4.218 to 4.278 | 4.203 to 4.230 | 4.248 to 4.308 | 4.248 to 4.278 | 4.210 to 4.260 | 4.188 to 4.258 |
| bandwidth_mhz, N = 4 to 8 | 2.410 to 3.052 | 2.410 to 3.052 | 2.317 to 3.532 | 2.317 to 3.532 | 2.475 to 4.077 | 2.475 to 4.077 |
| ring_lag_ns | 1.064 | 1.064 | 1.423 | 1.423 | 0.858 | 0.858 |

The bandwidth comes from step runs in lock, where every arming is normal, so it is the same to the last digit. ring_lag_ns is measured in ngspice and does not depend on the model.

The model bench took 163.4, 168.5 and 172.4 CPU seconds (user plus system from /usr/bin/time -v) at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89, one corner at a time with other work sharing the machine, against its budget of 240. The Icarus runs took 33.3 s of that at tt_27c_1v80, about 4 s more than before for the four new slow starts.

## Limits of the rule

A ring whose k-th fall lands after REFB's rise is not re-phased in that reference cycle. Its phase against REFB moves by N·Tr − 10 ns every reference cycle, so the fall comes round, but at N = 4 any ring slower than its target has 2·Tr over 5 ns, and some of its reference cycles pass without a re-phase. A ring so slow that (k − 1)·Tr exceeds 5 ns (under 400 MHz at N = 8) is never re-phased, and with the PFD held it is never pumped either. The controller would then wait in acquisition. No case of the model bench comes near that, because the band search leaves the ring fast.
