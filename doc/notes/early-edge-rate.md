# Sign detector offset from the unequal edge rates

LINE comes from the ring's regenerator and REFBD from the reference buffer, and their edges differ. While the early bench still took REFBD from the buffer's REFB output, it gave LINE a 20 to 80 % rise of 45 ps and REFBD 37 ps at tt_27c_1v80. A receiver whose output only moves once the input is well past mid-supply reads the slower edge as late, although every device is matched. Input inverters with a mid-supply threshold left the flip point at LINE 5.3 ps ahead of REFBD, and a one-sixth copy of the mux's data path at 3.4 ps. A run at that point showed the copy's outputs only 1.7 ps apart where its inputs were 3.6 ps apart.

The first stage is now an inverter with a 2 um LVT pull-down and a minimum PMOS. Its static threshold is 0.72 V at tt_27c_1v80, and it drives only the small second stage, so it switches while the input is still near mid-supply. Together with the faster arbiter (see the note on regeneration) the flip point with those edges became −0.51 ps at tt_27c_1v80, −1.08 ps at ss_125c_1v71 and +0.80 ps at ff_m40c_1v89. The price is about 3.5 fF on each input.

REFBD now comes from its own output of ac_refbuf, whose stage is built like the regenerator's, and its edge is the slower one (57 ps against LINE's 48 ps at tt_27c_1v80). The flip point stays small with the edges this way round: −0.21 ps at tt_27c_1v80, +0.52 ps at ss_125c_1v71 and −0.83 ps at ff_m40c_1v89.

Note that the mux sees the same edges, and it is more sensitive to them than the detector. The early bench prints the mux's own skew (the REFBD path's delay minus the LINE path's) as mux_skew_ps, which with the present edges is +2.7 ps at tt_27c_1v80, +4.2 ps at ss_125c_1v71 and +1.6 ps at ff_m40c_1v89. The calibration cannot see that skew, so it stays in the injected cycle (offset_injected_ps is the flip point less the skew).

With the sharper REFBD of the widened reference buffer, this LVT stage read LINE early by 2.58 ps at ff_m40c_1v89. The first stage now has a standard-Vt pull-down and the input taper has two stages (note on the sign detector offset at the fast corner and under mismatch).
