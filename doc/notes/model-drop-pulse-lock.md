# Lock lost after one dropped reference pulse

With the compare-only and re-phase armings in the divider model (note on compare-only and re-phase armings), VCTRL stays inside 0.55 to 1.25 V after one dropped reference pulse at every corner, and the loop relocks. But the locked flag is still cleared every time, so the model bench's row drop_lock reads 1 at all three corners (`signoff sim signoff/annularclock.toml model --corner CORNER` on commit 112b02b).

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

None in the model. The model follows the transistor divider, whose timeout holds the PFD only when it fires, and the divider is outside the model's scope. The options are in the divider and the PFD: keep DN from running past the longest legitimate wait at the mux (1.6 ns for a ring one band step fast, which alone still leaves 0.25 ns of error and WIDE for about ten cycles), or undo the timeout's charge. Counting fewer misses in the controller would also hide a ring that really is 6 % off frequency for 15 to 20 reference cycles, so the controller was left alone. The row stays pending with these figures.
