# Speed of the top band

Band 7 must reach 800 MHz at VCTRL = 1.25 V in the slow corner. With standard-threshold NMOS in the mux, the regenerator and the stage switches, the mux and regenerator took about 190 ps of the 400 ps half period at the typical corner. With the stages fully on, the ring ran at 1240 MHz (typical) and 920 MHz (slow). Band 7 then reached only 760 MHz at the slow corner, because it had to run at 80 % of the unstarved limit.

We made three changes. The mux became two tristate inverters and one output inverter, replacing a transmission gate with two inverters. Every NMOS on the signal path (stage switches, mux and regenerator) is now nfet_01v8_lvt. These two changes raise the unstarved limit to 1430 MHz (typical) and 1060 MHz (slow). The third change concerns the leg switches. With a fixed 3 µm switch, the upper legs dropped into triode at 280 µA. The band-7 current then no longer followed VCTRL, and the band's tuning flattened. Each switch is now a sixth of its leg's width.

Band 7 is still the weakest tuner. At the slow corner it tunes ×1.23 down from V_preset and ×1.04 up (the line testbench prints tune_down_min and tune_up_min).

The ring was later reduced to seven inversions, with larger stages, which brought band 7 at V_preset to 967 MHz at the slow corner under the loop's loads (note on the fixed delay of the ring).
