# The loop at N = 4 with its own trim code

The loop bench runs at N = 8 in CI. We also ran it once at N = 4 at typical, outside CI, with `LOOP_N=4 signoff sim signoff/annularclock.toml loop --corner tt_27c_1v80`. The bench then takes the band that the model's search keeps at N = 4 (band 0), its pump code from the controller's table (1), and the trim code from the pump bench's search at N = 4's own lock point (0.956 V).

| Figure | b49874e (SEL from a source) | 8c62400 (divider's own cells) |
|---|---|---|
| Trim code from the search | 25 | 26 |
| inj_error_untrimmed_ps (window mean) | 24.26 (−22.31) | 24.26 (−22.31) |
| inj_error_ps (window mean) | 5.19 (−5.16) | 3.85 (−3.41) |
| lock_error_ps | 9.67 | 8.22 |
| spur_dbc | −55.43 | −58.76 |
| power_mw | 2.450 | 2.450 |
| untrimmed, locked and step-base drift (ps) | 1.99, −0.03, 0.04 | 1.99, −0.09, 0.10 |
| fitted a from the start, after the write | 0.164, 0.265 | 0.164, 0.262 |
| vctrl_lock_diff_mv; step_error_pct | −4.71; 19.73 | −4.67; 16.68 |
| cpu_minutes | 14.8 | 18.6 |

Both runs were made on 2026-12-24 on a machine of 8 cores shared with other runs of ours (the second beside a whole signoff run). The loop locks at N = 4 and meets every row of the specification there. Two rows of our own miss. The settled mean of the injected-cycle error is −3.41 ps against ±3 ps, where the pump bench's own search put code 26 at +0.17 ps. At N = 8 the loop settles within 0.3 to 2.1 ps of the bench's figure (note on the pump bench on the divider's own cells), here 3.6 ps. The untrimmed window still drifts by 1.99 ps, because band 0 with pump code 1 settles with a = 0.164 from the start.

## Cause, as far as we have traced it

One trim code moved the loop by 1.75 ps here, against the bench's step of about 2.6 ps, so the loop does not follow the bench code for code at N = 4. The bench nulls the error of the one injected edge against the ring's edge, while the loop's figure is the injected period less the mean of the N − 1 periods before it. Any change of the ring's period inside a reference cycle, for example from the pump's charge on VCTRL between the arming pulse and the comparison, enters that mean with a weight of 1/(N − 1), three times at N = 4 what it is at N = 8 relative to one period. We have not measured the periods within the cycle to confirm this.

## Status

Two attempts are recorded (the two trim codes above). The case stands in signoff/pending as loop_n4_inj_error_mean with these figures. Code 27 would put the loop near −1.7 ps by the step measured here, but a code chosen from the loop's own result is not a calibration the IP can make, so the fix has to come from the bench's comparison.
