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
