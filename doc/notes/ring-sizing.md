# Ring sizing

The sizes below are those of the first ring. The stages, the mux and the regenerator were resized when the ring's fixed delay was cut, as the note on the fixed delay of the ring describes.

The stage current is set by the top band, where a stage must slew its load fast enough for the ring to approach 1180 MHz at V_preset in the typical corner. The half period is then 424 ps. The mux (LINE to MUX, 86 ps) and the regenerator (about 75 ps) take 160 ps of it, which leaves 53 ps for each of the five stages.

A stage drives the switches of the next stage (2 µm PMOS and 1 µm NMOS at 0.15 µm, about 5 fF with overlap), its own drains (about 2 fF) and 10 µm of wire (1.5 fF), so about 8.5 fF. Slewing 8.5 fF through VDD/2 in 53 ps takes 8.5 fF × 0.9 V / 53 ps ≈ 145 µA. In band 7 VN reaches 1.10 V and VP sits 1.08 V below VDD, where the NMOS source (2.4 µm by 0.3 µm) and the PMOS source (LVT, 6 µm by 0.5 µm) each give about 175 µA. The margin over 145 µA covers the slow corner, where band 7 must still reach 800 MHz at V_preset for the band search at N = 8.

The bottom of the range is set by the band search at N = 4 in the fast corner. The search takes the lowest band that is at least as fast as the target at V_preset and fails above 1.25 times the target, so band 0 must stay below 500 MHz at V_preset there. Band 0's leg equals the branch diode (10 units), so in band 0 the mirror diodes run at the branch current, 63 µA at the typical corner and 55 µA at the slow corner. The stage sources are therefore only 0.47 of the diodes (2.4 µm against 5.1 µm), which keeps band 0 slow enough without starving the diodes. In band 7 the diodes run at about 380 µA.

The branch current at V_preset is about 65 µA. The degenerated VCTRL device carries 36 µA of it, and a fixed resistor from the diode node carries the other 29 µA. At VCTRL = 0.55 V only the fixed part is left, so the current falls by about half. That gives the ×1.3 tuning from V_preset downward while the stages stay lightly starved.

The legs are 10, 12, 14.7, 18.3, 23, 30, 40 and 60 units of 1.7 µm at 1 µm length. The steps grow towards the top because a stage near its unstarved speed needs more current for each step in frequency, and because the fixed mux and regenerator delay does not scale. With these legs the bands step by 1.12 to 1.19 at V_preset.

## Results

The line testbench sweeps VCTRL from 0.55 to 1.25 V in every band. Frequencies are in MHz.

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| Band 0 at 0.55 V | 239 | 212 | 284 |
| Band 0 at V_preset | 400 | 345 | 478 |
| Band 7 at V_preset | 1094 | 837 | 1408 |
| Band 7 at 1.25 V | 1164 | 874 | 1524 |
| Least overlap of adjacent bands (%) | 22.7 | 17.6 | 24.3 |
| Largest step at V_preset | 1.165 | 1.148 | 1.185 |
| Least tuning, V_preset down to 0.55 V | 1.30 | 1.23 | 1.32 |
| Least tuning, V_preset up to 1.25 V | 1.06 | 1.04 | 1.08 |
| LINE to MUX, rising (ps) | 86.5 | 118.7 | 64.4 |
| REFB to MUX, rising (ps) | 83.6 | 117.9 | 61.2 |

The least tuning is always band 7's. At the slow corner it falls short of the ×1.30 and ×1.05 that the loop budget assumes, and its Kvco there is 226 MHz/V against 296 to 367 MHz/V in the other bands. The 3 ps between the two mux paths comes from the input edges (LINE at 46 ps against REFB at 36 ps in this testbench), because the two tristate inverters are identical.

Ring and branch together draw 1.2 mW at the typical corner in band 5 at V_preset (820 MHz).
