# Trim step and the VPRESET shift

The trim adds up-source units for codes above 16 and up-diode units below it, each 1/80 of I_cp, so the step should be the UP pulse width over 80 (2.2 ps at ff_m40c_1v89, 3.0 ps at ss_125c_1v71). The pump testbench finds 2.3 to 4.2 ps at ss, growing with the code, and 2.5 to 3.4 ps at tt_27c_1v80, larger at both ends.

While UP and DN are low, the up and down currents both flow into VPRESET, so VPRESET carries the trim's imbalance. Its source has about 10 kΩ, and at ss (ICP = 7) the operating point gives VPRESET = 0.92 V at code 0 and 1.08 V at code 31. Every code therefore also moves VPRESET − VCTRL by about 5 mV, and through the 15 fF of steering-node charge described in the note on the trim preset this adds about 1 ps a code at ss. The added part scales with I_cp like the trim itself, so it does not go away at a lower ICP code.

Scaling the unit cannot meet both rows: a unit of I_cp/112 would bring the largest step at ss to 3.0 ps but leave 29.4 ps of positive range at tt and 24.7 ps of negative range at ff. The trim needs a dummy node that does not move with the code, either held at VCTRL by a buffer whose output impedance is well below 1 kΩ, or balanced by a sink on VPRESET that follows the trim decode. Neither is built yet.

The code order was reversed at the same time. Codes above 16 now add up-source units and codes below 16 add up-diode units, so a higher code gives more up current and the loop settles with the ring's edge earlier, as the controller's calibration expects.
