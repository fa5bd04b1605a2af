# Lock lost after one dropped reference pulse

The row drop_lock stood open until the bound below was built. With the compare-only and re-phase armings in the divider model (note on compare-only and re-phase armings), VCTRL stays inside 0.55 to 1.25 V after one dropped reference pulse at every corner, and the loop relocks. But the locked flag is still cleared every time, so the model bench's row drop_lock reads 1 at all three corners (`signoff sim signoff/annularclock.toml model --corner CORNER` on commit 112b02b).

## Cause

The arming before the missing pulse is a normal one, because REFB is low at the check. The ring's own LINE rise then passes the FB gate and sets DN, and nothing clears it until the SEL timeout holds the PFD in reset. So every dropped pulse pumps DN for the whole timeout:

| | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| sel_timeout_ns | 4.43 | 5.86 | 3.26 |
| VCTRL before and after the timeout (V) | 0.874 to 0.797 | 0.913 to 0.817 | 0.839 to 0.775 |
| drop in VCTRL (mV) | 77 | 96 | 64 |

In period error this is about a·t_timeout, where a is the loop gain and t_timeout the timeout, or 0.6 ns at tt_27c_1v80. After the timeout the next cycle is unphased and is re-phased to REFBD, as the rule asks. The ring is then late by more than half a ring period less the REFBD delay, so each phased cycle is a compare-only arming (UP of about 0.8 ns) followed by another re-phase. None of these cycles sets ARMED, and the compare-only cycles also set WIDE. At tt_27c_1v80 the controller's count of misses reached four in sixteen eight reference cycles after the dropped pulse, with VCTRL back to only 0.832 V. The slow and fast corners followed the same sequence. Counting only the timeout and one re-phase, two misses in sixteen, leaves out the charge of the timeout.

The timeout's charge is the whole difference. In a model run at each corner in which the loop capacitor was set back to its value at SEL's rise when the timeout fired (a test-only change, by a module outside the model that wrote the capacitor's voltage through its hierarchy), the locked flag was kept at all three corners and the count of misses never passed two.

## Fix

Once the controller's locked flag is set, a compared arming whose REFBD has not come shortly after the ring's own edge now holds the PFD. The divider gets LOCKED from status bit 0 of the controller, in the model and at the transistor top level. In the transistors the hold is LINE after two inverters, SEL and LOCKED with REFBD still low, and it reaches PFDRST through one NOR2 (note on compare-only and re-phase armings in the transistor divider). The model holds the PFD dn_bound_ps after FB, which the model bench measures as the width of the lone DN at the arming that finds the reference stopped, with LOCKED high. The hold stays until SEL falls, so the SEL timeout and the re-phase follow as before.

Before the transistors were built, the model was run with the bound set by hand on the parameter files of commit 112b02b. A dropped pulse kept lock with 150 and 250 ps at tt_27c_1v80 but not with 400 ps, with 200 to 350 ps at ss_125c_1v71, and with 200 ps but not 300 ps at ff_m40c_1v89. The cells now give 164, 251 and 103 ps at tt, ss and ff (model bench on commit 9daac6c). The acquisition runs with locked low, so the fast and slow starts still have the whole window.

The bound also limits an early ring while locked. Its DN is cut at the same point, so a ring more than about 100 ps early in lock gets a correction of that DN each cycle rather than one of its whole lead. The loop sits within a few picoseconds in lock, so this only acts after a disturbance, and lock is then lost by WIDE as before if the ring stays out of the window.

## Results

| | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| dn_bound_ps | 164.4 | 251.5 | 103.3 |
| VCTRL before and lowest after the dropped pulse (V) | 0.882 and 0.877 | 0.926 and 0.915 | 0.846 and 0.843 |
| drop_lock | 0 | 0 | 0 |
| relock_failures, model_assertions | 0, 0 | 0, 0 | 0, 0 |
| model bench CPU minutes | 3.66 | 3.22 | 3.34 |

From `signoff sim signoff/annularclock.toml model --corner CORNER` on commit 9daac6c, one corner at a time with other work sharing the machine. The drop in VCTRL went from 77, 96 and 64 mV to 5, 11 and 4 mV. Every start of the model bench (one band step fast and slow, 3 and 16 % slow at a of about 0.07 and 0.24) stayed inside 0.55 to 1.25 V and ended locked, the lowest VCTRL being 0.703, 0.693 and 0.677 V in the 16 % slow starts.
