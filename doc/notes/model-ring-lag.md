# The ring's lag behind VCTRL, and the step comparison

## What failed

The loop bench compares the transistor loop's response to a 100 ps reference phase step with the model's. In the whole run of 2026-12-22 (clean clone of commit 61826c0) it stopped at the typical corner with "no loop gain could be fitted to the transistor loop's response", and gave 140.7 % at ff_m40c_1v89.

Two things were wrong.

1. The comparison differenced the errors twice. scripts/step_compare.py took the "corrections" as e[k] − e[k+1], which is a times the error, so the first one was about a² × 100 ps, or 2 to 3 ps. It then divided every difference by that figure, so a picosecond of settling read as 40 % or more. The fit of a single exponential with a free offset to 12 noisy cycles gave a negative gain at the typical corner.
2. The model lacked a pole that the transistors have. In the typical run, the transistor loop's errors after the stepped edge were 6.7, 21.8, 17.4, 14.4, 8.6 ps. The model's were 17.6, 14.7, 12.1, 9.9, 8.2 ps. VCTRL itself moved by the same 2.7 mV in both. The ring in the transistor loop follows VCTRL late. The branch's mirror gate, VA, is diode-connected and carries the gates of all eight band legs (about 370 um² of gate at L = 1 um), so it settles with a time constant of several nanoseconds.

## Fix

- scripts/step_compare.py: the errors after the stepped edge, each less its own loop's locked mean, are compared cycle by cycle over 8 cycles. The largest difference is taken as a fraction of the transistor loop's largest correction in those cycles. The first correction is too small a normaliser once the ring lags. Both responses share the one normaliser, so a model with the wrong gain or with no loop still fails. The tests show that a model with 1.25 or 0.75 times the gain fails, with a lag and without one. They also show that a model with no loop fails, and that one without the lag fails against a lagged loop. The fitted gain is no longer part of the rule, because its fit failed on the transistor loop's noise.
- The model bench measures the lag at each corner (`measure_ring_lag`, deck ring_lag.sp). The ring runs in the band that the search keeps at N = 8, at its lock VCTRL, and VCTRL is stepped by 20 mV at 5 ns. The period's settling is fitted with one time constant, `fit_lag`, which has its own tests: a known time constant to within 10 %, a step up, no step, and garbled input. At tt_27c_1v80 it gave 7.18 ns. The normalised response was 0.49 at 4.9 ns after the step and 0.87 at 14.2 ns, close to one pole.
- model/ac_ring_model.sv: the stages take their frequency from v_stage. v_stage follows VCTRL with that time constant, exactly for a VCTRL that is held between updates.
- The model bench's bandwidth reads the loop's decay from the peak of the step response on (`from_peak`). With the lag, the response grows for two cycles first, and a single exponential fitted from the stepped edge gave a negative gain.

## Result

These runs were made with `signoff sim ... --corner tt_27c_1v80`, on the tree before this note's commit, with the divider's new PFD release:

| | e1 | e2 | e3 | e4 | e5 | e6 | e7 | e8 |
|---|---|---|---|---|---|---|---|---|
| transistor (ps) | 6.4 | 14.9 | 17.4 | 12.3 | 9.6 | 6.1 | 5.6 | 1.1 |
| model with the lag (ps) | 7.7 | 14.6 | 14.7 | 12.8 | 10.6 | 8.5 | 6.8 | 5.3 |

step_error_pct is 24.1 % against 20 %. The first five cycles agree within 2.7 ps. From the sixth on, the transistor loop settles faster than the model and goes slightly negative, which is more like a loop with a little more gain and the same lag. Before the lag was added, the same transistor step.csv read 49.8 % against the model under the new rule, and at ff_m40c_1v89 it read 64.4 %. Three attempts are recorded for the row:

1. The rule was corrected and nothing else changed: 49.8 % at tt_27c_1v80 and 64.4 % at ff_m40c_1v89. These figures come from the step.csv files of the whole run above.
2. The lag was added to the model, with its time constant fitted to the transistor step response by hand (7.25 ns, a = 0.26): not kept. The model has to take its figures from block benches, not from the loop.
3. The lag was measured by the model bench and the loop bench was run again: 24.1 % at tt_27c_1v80.

The gain difference left over (the tail) has not been traced.
