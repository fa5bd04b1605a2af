# Pump trim linearity

The first trim switched extra units into the up mirror's diode only. That makes the offset linear in the code when the up current is below the down current, but not when it is above, where the offset goes as 1 − I_up/I_dn and I_up goes as 1/(units). The steps at the low codes grew to 3.8 ps at tt_27c_1v80.

We now add units to the source for codes above 16 and to the diode for codes below 16 (TRIM4 selects the side), so that in the ideal pump the offset is t_eff·(TRIM − 16)/80 on both sides. The step is still not uniform, for the reason given in the note on the trim and VPRESET.
