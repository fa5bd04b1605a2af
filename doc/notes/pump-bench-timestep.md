# Pump testbench time step

The testbench finds the offset from the net charge through the VCTRL source over one reference cycle, which is a few femtocoulombs left over from switching charges many times larger. With a 20 ps maximum step and the default tolerances, the offsets at ff_m40c_1v89 jumped by up to 15 ps from one trim code to the next. A 2 ps step gave a smooth curve but took ten seconds a code.

The deck now sets trtol=1 and reltol=1e-4 and keeps the 20 ps maximum step. The first four codes at ff then agree with the 2 ps run within 0.25 ps, and a run of 32 codes takes about two minutes. Some scatter of about 1 ps between adjacent codes is still left at ff, and it enters trim_step_ps directly.

The testbench that measures the loop's own path keeps trtol=1 and reltol=1e-4 and allows 100 ps steps between edges. It brackets the balance of each code within 5 ps, extrapolated from the two codes before it, and code 16 is run twice with two reference periods to measure the charge slope. The steps between adjacent codes at tt then scatter by about 0.1 ps. A reltol of 5e-4 halved the run time but moved single codes by up to 0.5 ps, so it was not kept.

The scatter between codes turned out to come mostly from `meas integ`, not from the time step (note on the scatter of the pump bench's charge). The rebuilt bench keeps trtol=1 and reltol=1e-4 and no longer brackets the balance at a fixed distance.
