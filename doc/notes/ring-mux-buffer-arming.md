# MUX buffer and the arming pulse at the slow corner

The faster ring takes its MUX port from the mux's internal node MUXB through a small inverter, so that the counter, the output buffer and their wire stay off the ring. With that inverter at 1/0.5 um, the loop bench at ss_125c_1v71 stopped in its injection deck with "no armed injection with its own PFDRST pulse". In that deck the ring runs in band 7 at V_preset (833 MHz under the deck's loads), and after the first injection every arming pulse on PFDRST was a runt of 0.67 V.

The inverter drove about 14 fF of divider input, output buffer and wire in 200 ps at the slow corner, so MUX rose 200 ps after MUXB fell and only 396 ps before the arming LINE fall. The counter's ARM, which comes one inverter, one clock driver and one TSPC stage after MUX, then rose at about the LINE fall. The arming pulse runs from the later of the LINE fall and ARM to the fall of the delayed LINE, so it was cut to a runt. SEL still armed, 249 ps after the LINE fall. The old ring drove MUX from the mux's output inverter and had 633 ps between the MUX rise and the LINE fall.

The inverter is now 2/1 um. With 3/1.5 um the injection deck passed but band 7 at V_preset fell to 946 MHz at ss_125c_1v71 (line bench, signoff sim), under the 950 MHz of the row top_band_preset. With 2/1 um the line bench gives 953.4 MHz there and the model bench at ss_125c_1v71 runs its injection deck through (signoff sim on 2026-12-23).

The same run first stopped in the ring's lag deck with "the VCTRL step moved the period by -17 ps, lost in its scatter". The first period after the ring's start was still 2 ps long, which tripled the scatter of the periods before the step. The lag deck now steps VCTRL at 8 ns and reads periods from 2 ns on.

The margin is still thin. In the first whole run with the 2/1 um buffer (commit a16e643) the divider bench ran the ring at about 980 MHz at ss_125c_1v71 (band 7 at 1.07 V, the old ring's lock point) and its post stopped with "no PFDRST rise at the arming". Band 7 at V_preset gives 953 MHz there, so the first armings after the band search come close to this. A faster ARM (the counter clocked from MUXB's side of the buffer, or the arming decode one state earlier) is the fix, and it stands in signoff/pending until then.
