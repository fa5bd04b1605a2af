# Sign detector offset from the unequal edge rates

LINE comes from the ring's regenerator and REFBD from the reference buffer, and their edges differ. The early bench gives LINE a 20 to 80 % rise of 45 ps and REFBD 37 ps at tt_27c_1v80, and 42 and 30 ps at ff_m40c_1v89. A receiver whose output only moves once the input is well past mid-supply reads the slower edge as late, although every device is matched. Input inverters with a mid-supply threshold left the flip point at LINE 5.3 ps ahead of REFBD at tt_27c_1v80, and a one-sixth copy of the mux's data path at 3.4 ps. A run at that point showed the copy's outputs only 1.7 ps apart where its inputs were 3.6 ps apart.

The first stage is now an inverter with a 2 um LVT pull-down and a minimum PMOS. Its static threshold is 0.72 V at tt_27c_1v80, and it drives only the small second stage, so it switches while the input is still near mid-supply. Together with the faster arbiter (see the note on regeneration) the flip point is now −0.51 ps at tt_27c_1v80, −1.08 ps at ss_125c_1v71 and +0.80 ps at ff_m40c_1v89. The price is about 3.5 fF on each input.

Note that the mux sees the same edges. The early bench also prints the mux's own skew (the REFBD path's delay minus the LINE path's) as mux_skew_ps, and offset_injected_ps, the flip point less that skew, is what the detector leaves in the injected cycle.
