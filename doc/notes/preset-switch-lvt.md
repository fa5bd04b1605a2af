# PRESET switch at ss and −40 °C

The bias testbench first stood in for the pump's PRESET switch with a standard-VT transmission gate (nfet_01v8 and pfet_01v8, W = 4 µm each). That is about 4 kΩ at 1.05 V at the three signoff corners. In the ss, −40 °C, 1.71 V crossing, both devices are close to off at a VCTRL of 1.0 V and the gate rises to about 90 kΩ. The 2 pF capacitor was then still 48 mV short of VPRESET after 32 reference cycles and 14 mV short after 64.

The stand-in now uses nfet_01v8_lvt (W = 4 µm, L = 0.15 µm) and pfet_01v8_lvt (W = 4 µm, L = 0.35 µm), which gives 3.8 kΩ in that crossing. The error is then below 0.001 mV at every corner and crossing that was run. The switch in ac_cpump needs the same treatment.
