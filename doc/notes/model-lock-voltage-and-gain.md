# The model's lock voltage and gain against the transistor loop

At tt_27c_1v80 the transistor loop locked at VCTRL 0.862 V where the model locked at 0.895 V. After the 100 ps phase step the transistor loop seemed to return to its offset within 8 cycles and to undershoot, while the model took about 20 cycles. We found three terms that the model bench measured wrongly or not at all, and one property of the transistor run itself.

## The ring's tuning read slow

The model bench timed the ring with a step tied to its period: a largest step of a 40th of a period at seven of the eight tuning points, and a 20th of a period for the fully loaded ring whose extra delay is added to the whole table. The loop bench runs at a largest step of 20 ps. A trapezoidal ring runs slower the coarser its step. In band 6 at 0.862 V, tt_27c_1v80, the fully loaded ring gave these periods:

| Largest step | 2 ps | 5 ps | 10 ps | 20 ps |
|---|---|---|---|---|
| Period (ps) | 1242.7 | 1243.1 | 1245.1 | 1248.5 |

At 1.05 V the loaded ring read 1101.0 ps at 10 ps and 1125.2 ps at the 53 ps step that the bench used, so the load's delay came out as 61.8 ps where it is 37.6 ps. With the table at 781.6 MHz at 0.862 V, the model needed 33 mV more to reach 800 MHz.

Every deck that times the ring now runs at the loop bench's own largest step of 20 ps, so the model and the transistor loop share the same small period error (0.5 % slow against a 2 ps step). The load's delay was checked at 0.862 and 1.05 V and came out equal within 1 ps, so one correction still serves the whole table.

## Charge per picosecond and the whole VCTRL node

The model drove the pump's DC current at 1.0 V for every picosecond of UP or DN (39.7 uA at ICP 3). A comparison in the loop is a pair of short pulses with large switching charges, and its net charge per picosecond is not the DC current. The new gain deck runs ten comparisons through the PFD and pump at the lock VCTRL, with FB and FBREF through the divider's own gate cells and FB ended by SEL as in the loop. At tt_27c_1v80 it gives 45.9 uA a picosecond for UP and 44.6 uA for DN, 16 and 12 % more than the DC current (model bench of commit 6dc8550). The whole VCTRL node holds 1.645 pF against the loop capacitor's 1.583 pF. The difference is the branch's input gate, the pump's switches and the wire, which were not measured one by one.

The deck needs tight truncation (trtol=1, reltol=1e-4). At the default tolerances, the slopes between adjacent skews 10 ps apart scattered from 26 to 77 uA, against 42 to 48 uA with tight truncation.

## The transistor loop's own integration error

The loop bench runs at the default tolerances, so each comparison's charge carries an error of about 0.1 to 0.2 fC, which is 2 to 4 ps of phase error at 45 uA. The transistor loop's sum rule shows it. After the step, VCTRL first dropped by 2.62 mV and then came back by 2.65 mV, while the errors after the stepped edge added up to only 71.7 ps against the 100.5 ps of the stepped edge. That is 1.4 times more charge per picosecond of UP than of DN, where the gain deck measures the two as equal.

To check this, the loop bench's own deck of the typical run (`signoff sim signoff/annularclock.toml loop --corner tt_27c_1v80` on commit 245ef20) was rerun by hand with TRIM 22 from the start and the step at cycle 26, once as it was and once with trtol=1 and reltol=1e-4. These decks were made for this note and are not kept. The errors after the stepped edge, each less the mean of the 8 cycles before the step, were:

| Cycle after the step | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Transistors, default tolerances (ps) | 7.3 | 11.5 | 15.8 | 13.8 | 9.9 | 8.5 | 4.8 | 3.9 | 4.2 | 4.4 |
| Transistors, tight (ps) | 9.9 | 18.1 | 18.0 | 15.3 | 12.4 | 9.7 | 7.5 | 5.9 | 4.6 | 3.7 |
| Model with the terms above, parameters of the model bench run of dd0c0cd (ps) | 8.5 | 16.0 | 16.1 | 13.8 | 11.1 | 8.6 | 6.6 | 5.0 | 3.8 | 2.9 |

The tight run had not quite settled before its step: its last 8 cycles rose from -2.9 to 1.4 ps and were heading for about 1.8 ps. Taken from 1.8 ps, its response is 8.1, 16.3, 16.2, 13.5, 10.6, 7.9, 5.7, 4.1 ps, within 1.2 ps of the model in every cycle. The default run is the ragged one, and its offset also drifted by 4 ps over the 10 cycles after the step, where the tight run approached its offset smoothly. As far as this one pair of runs shows, the fast settling that the design review reported (finding K8) and the drift of the locked window both come from the transistor run's integration error rather than from the circuit. The tight run took 1549 CPU seconds against 362 for the default one. A third run with trtol=1 and reltol=3e-4 had used 552 CPU seconds, 1.5 times the default run's whole time, when it was stopped unfinished. The loop bench therefore keeps the default tolerances, and model_agreement stays pending.

## Results

`signoff sim signoff/annularclock.toml loop --corner CORNER` on a machine shared with other work, the two corners of 6dc8550 at once:

| | 245ef20, tt_27c_1v80 | 6dc8550, tt_27c_1v80 | 6dc8550, ff_m40c_1v89 |
|---|---|---|---|
| Model's lock VCTRL (V) | 0.895 (table) | 0.8609 | 0.9865 |
| Transistors' lock VCTRL (V) | 0.8624 | 0.8623 | 0.9842 |
| vctrl_lock_diff_mv | | -1.39 | +2.27 |
| step_error_pct | 24.12 | 14.89 | 27.07 |

At tt_27c_1v80 the transistor errors after the step were 6.2, 15.9, 16.2, 13.8, 10.7, 6.5, 5.7, 2.3 ps against the model's 8.5, 16.0, 16.0, 13.6, 10.8, 8.3, 6.2, 4.7 ps. The run of dd0c0cd, whose step came at cycle 56 and whose model differed only in how UP's gain was read, gave 21.86 %, because its third transistor cycle after the step read 20.4 ps. The comparison's figure at a corner therefore moves by several points from run to run with the transistor run's scatter. At ff_m40c_1v89 the transistor errors wandered by 5 ps from cycle to cycle already before the step (from 3.6 to 20.5 ps in the locked window), and after it they read 6.8, 21.8, 14.9, 8.4, 10.0, 11.8, 3.4, -1.4 ps against the model's 11.1, 18.9, 17.5, 14.1, 10.8, 8.1, 6.1, 4.5 ps. The same scatter took that run's inj_error_ps to 20.67 ps, against 13.39 ps in the whole run of be36df6.
