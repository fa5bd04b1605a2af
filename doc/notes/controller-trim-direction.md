# The calibration walks TRIM the wrong way on the measured pump

The controller's calibration is built to the TRIM convention that a higher code gives more up current, so that the loop settles with the ring's edge earlier. A majority of EARLY therefore steps TRIM down. On the typical parameter set measured by the model bench at tt_27c_1v80 (tests/cases/logic_typical_tt_27c_1v80.txt), every calibration of the logic bench ran to an end code instead. From code 16 with the detector's own offset (0 ps) the ring's edge was found early, TRIM was stepped down to 0, and the edge ended 51.6 ps ahead of REFBD with trim_fail set (case typical_lock8). From code 26 it stepped up to 31 and ended 30.2 ps late.

The cause is in the sign of the trim. The measured set gives the loop's static offset (FB minus REF at zero net charge) as −53.8 ps at code 0, −10.6 ps at code 16 and +27.9 ps at code 31, so a higher code settles the ring's edge later. The pump adds units to the up mirror's diode above code 16 and to its output below it, which lowers the up current as the code rises. The first transistor loop showed the same sign, with FB 11.4 ps after FBREF at code 16 and 15 to 18 ps after it at code 20.

Either the pump's decode or the controller's step direction must change, and the convention with it. The controller needs one line (the sign of the step in TRIM_COUNT) and the unit testbench's stand-in detector one comparison. Until then the logic bench's calibration cases fail, and the unit testbench, whose stand-in follows the convention, passes.
