# Band search at the slow corner

The model does not lock at N = 8 at ss_125c_1v71. The controller's search ends with cal_fail, because no band counts 66 DIV edges in 64 reference cycles at V_preset.

Two things take band 7 below the 825 MHz it needs there. The bias gives V_preset = 0.997 V at this corner (1.047 V at tt_27c_1v80, 1.099 V at ff_m40c_1v89), while the line testbench reads every band at a fixed 1.05 V. And the line testbench loads LINE and MUX with one kit inverter each, where the divider and the sign detector load them more. Running free in the model bench's inject deck with all of its real loads, band 7 at 1.05 V has a period 80 ps longer than in the lighter ring deck (53 ps at tt_27c_1v80). Band 7 then gives 784 MHz at 1.05 V and about 770 MHz at V_preset, a count of 62, and only 808 MHz at 1.25 V.

This is the review's finding F1 seen before extraction, which will take more away. A fix needs a faster top band at the slow corner or a V_preset that holds near 1.05 V there, and the line testbench should load the ring as the divider and detector do. Neither is made here. The model bench prints ring_load_ps at each corner, and lock_time stays missed at this corner until the top band reaches 825 MHz at V_preset.
