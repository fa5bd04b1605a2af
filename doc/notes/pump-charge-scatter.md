# Scatter of the pump bench's charge

The pump bench finds each code's balance from the net charge through the VCTRL source over one comparison. That charge is a few attocoulombs left over from UP and DN pulses of about 8 fC each, so a small error in it moves the balance a long way (one picosecond is about 30 to 46 aC at the lock points' pump currents).

The bench read the charge with `meas tran ... integ i(vctl)`. A grid of LINE positions 2 ps apart at code 16, tt_27c_1v80, gave charge steps of 43 to 126 aC where about 93 were expected, and two runs with LINE at the same place to 1 fs, placed from slightly different source times, differed by 32 aC (0.7 ps). In a second grid of four runs, the trapezoid rule over the simulator's own time points (from `wrdata`) gave steps of 93.5, 96.2 and 95.1 aC where `meas integ` read 92.2, 80.0 and 72.7 aC from the same runs, so the scatter came from the measure and not from the simulation.

The bench now integrates with `let charge_wave = integ(i(vctl))` and takes the difference from the start of the window. On a grid 0.7 ps apart the charge slope then reads 45.3 to 51.6 aC/ps, a scatter of about 3 aC, or 0.07 ps in a balance. The old bench's steps between adjacent codes carried the larger scatter: its 1.95 to 2.69 ps on the source side at tt_27c_1v80 alternated from code to code.

What is left comes from the Newton tolerance. The same grid gave 46.6, 46.3, 46.9, 47.2, 45.8 and 46.0 aC/ps with reltol=1e-5, and was no smoother with 3e-5. These grids were run outside signoff on the deck of the run folder, one ngspice run each.

With reltol=1e-4 the balance of each code scatters by about 0.1 ps, which reads the largest of 31 steps 0.2 to 0.3 ps high. The full sweep at ss_125c_1v71, run outside signoff on the deck of the run folder of commit 42154c1 with only reltol changed, gave a largest step of 2.97 ps at 1e-5 against 3.11 ps at 1e-4, with smooth steps of 2.72 to 2.97 ps, and trim_range_high at ff_m40c_1v89 moved only from 28.76 to 28.82 ps. reltol=1e-5 takes about 2.3 times the time points, so the sweep at the corners runs at 1e-5 and the searches (mismatch samples, the lock point of N = 4 and the loop bench's own search) keep 1e-4, where the 20 ps limit of pump_offset_mismatch leaves room. When the bench moved onto the divider's cells, the sweep went to 3e-5, which reads every step within 0.07 ps of 1e-5 (note on the pump bench on the divider's cells).
