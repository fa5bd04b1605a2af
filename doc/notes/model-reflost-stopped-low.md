# REFLOST with the reference stopped low

The first version of the re-phase arming in the divider model counted LINE falls only from REFB's fall. With it, the logic bench (`signoff sim signoff/annularclock.toml logic`, tt_27c_1v80) gave 12 failures, all in the lock8 case of three parameter sets and its gate-level run: with the reference stopped for 200 ns while locked, status stayed 0x21 (locked, busy), injection stayed on, and ref_lost never came.

## Cause

A reference stopped low is caught by two timeouts with no REFB edge between them. The first timeout came as before, but it left the next cycle unphased, and an unphased cycle arms only at the k-th LINE fall after REFB's fall. With REFB stopped there is no fall, so there was no second arming, no second timeout and no REFLOST. The PFD was held, so VCTRL stayed put, and the controller, clocked by REFB, saw nothing.

## Fix

A timeout now restarts the count of LINE falls as a REFB fall does. With the reference stopped, the k-th fall after the timeout makes a re-phase arming, which times out in turn and raises REFLOST. With the reference running this restart never arms. A timeout with REFB running comes only after an arming early in REFB's low half, and it ends at most 5 ns less half a ring period less the shortest timeout (3.26 ns at ff_m40c_1v89), about 1.1 ns, before REFB rises, while the k-th fall comes at least k − 1 ring periods (2.5 ns or more at N = 8) after it. After a dropped pulse the restart re-phases the ring one reference cycle sooner than a count from REFB's next fall would.

The logic bench then gave 0 failures, with ref_stop_vctrl_drop_mv at 77.3 as before. The divider model's test of a reference stopped low (scripts/tests/test_model_bench.py) checks that two timeouts and REFLOST follow. The transistor divider needs the same restart, or another second arming, to keep its REFLOST path with the re-phase armings.
