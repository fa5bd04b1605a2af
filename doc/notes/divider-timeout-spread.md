# SEL timeout too long at the slow corner

The SEL timeout was a res_high_po charging a MIM capacitor, read by an inverter. It came to 6.81 ns at ss_125c_1v71 and 3.31 ns at ff_m40c_1v89, a spread of 2.06 to 1 against the 3 to 6 ns window. The kit's own corners move the resistor by about 14 % and the MIM by about 12 %, and the resistor gains another 5 % at 125 C, so the RC alone spreads about 1.8 to 1. The inverter's threshold, a fixed fraction of the supply, added the rest.

The capacitor is now read by an NMOS with a weak PMOS load (0.42/4 um), so the output turns once the RC node reaches about the NMOS threshold. That threshold is lowest when hot, which pulls the slow, hot corner in against the resistor, and the spread of the cell alone fell to 1.8 to 1 in a scratch deck. With a 7.8 um capacitor the divider bench gave 4.47, 5.92 and 3.28 ns at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89, so the capacitor was trimmed to 7.6 um to centre the spread in the window (rows sel_timeout_short and sel_timeout_long). The margin stays thin at both ends because the passives themselves spread nearly as much as the window allows.

The load draws current only while the RC node is above the NMOS threshold, that is while a timeout is being signalled.

The first version of this detector recovered through its weak load alone. At ff_m40c_1v89, with the capacitor at 7.6 um, an injection whose REFBD came shortly before the timeout left a late pulse on TIMEOUT after SEL had already fallen. It reset the PFD and held it until the next arming, and the divider bench found no arming pulse at its third injection. A PMOS driven by the cell's input now pulls TN up as soon as SEL or LINE falls. In a scratch deck the output then falls 0.21 to 0.26 ns after the input over the three corners, and at ff_m40c_1v89 an input pulse 0.14 ns shorter than the timeout leaves 0.15 V on it. Pulses that end closer to the timeout than that give a partial pulse, as any timeout must.
