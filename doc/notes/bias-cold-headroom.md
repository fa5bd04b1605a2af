# Bias start-up stuck at ss, -40 °C, 1.71 V

The first ac_bias used standard-VT PMOS mirrors (pfet_01v8, W = 8 µm, L = 1 µm). At the three signoff corners it started and gave 9.8 to 10.7 µA, but in the slow and cold crossing (ss, res high, −40 °C, 1.71 V) IREF stayed at 0.37 µA. The PMOS diode needed about 1.3 V of gate drive there, which left too little for the NMOS side of the multiplier. VBN sat at 0.63 V, the start-up sense transistor M11 could not pull START down against its pull-up, and M13 stayed on and tied VBP to VBN.

The mirrors M3, M4 and M7 are now pfet_01v8_lvt. At the same time they went to L = 2 µm (W = 16 µm) to hold the supply sensitivity at about ±2 % over 1.71 to 1.89 V. The same crossing now gives 6.5 µA, with a start-up time of 124 ns.
