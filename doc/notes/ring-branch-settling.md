# Settling and band steps of the VCTRL branch

The stages follow VCTRL through the branch's mirrors: VCTRL sets the current of MC, the PMOS diode MPA turns it into the mirror gate VA, the band legs copy it into the VN diode, and MNM copies VN into the VP diode. The ring sees VN and VP. In the first cut VA carried the gates of all eight band legs (about 370 um² at L = 1 um) on a diode of about 0.45 mS, so the stages followed VCTRL with a time constant of 6.5 to 8.8 ns. That pole made the loop second order (design review, finding K2).

## Design

The legs are now thermometer coded. Band k turns on segments 0 to k, so each band adds one segment to the band below it. The cumulative widths keep the first cut's ratios of 10, 12, 14.7, 18.3, 23, 30, 40 and 60 units, trimmed by up to 1.6 % so that each band's current matches the first cut's at the typical corner. Segment 0 is band 0 and is always on. Every other segment is switched at its gate: an LVT NMOS pass device, a fifth of the segment's width, connects the gate to VA, and a small PMOS holds an off segment's gate at VDD, so an off segment carries no current and puts no channel on VA. The segments' drains go straight to VN, so the drain switches and their drop of up to 0.15 V are gone. Each segment's gate select comes from a local inverter on SELB, and SELB0 is tied low in the decoder.

VA runs at 2.5 times the first cut's current. MPA keeps its 1 um length but is 21.25 um wide, which puts it at twice the first cut's current density, and the segments have half the first cut's width for the same current. MC is 2.5 times as wide, and the degeneration (RC1, RC2) and the fixed part (RF1, RF2) are each two resistors in parallel, sized so that the current at 0.55 V, at V_preset and at 1.25 V stays within 0.5 % of the first cut's at the typical corner. In band 7 VA then carries 73 um² of gate, and in band 0 only 30 um². VA also has 9 fF of estimated wire (60 um) in the schematic.

| Device | Size | Purpose |
|---|---|---|
| MC | nfet_01v8, 17/1 um, 10 fingers | VCTRL device |
| RC1, RC2 | res_high_po 0.69 by 9.03 um each | degeneration |
| RF1, RF2 | res_high_po 0.69 by 50.3 um each | fixed part of the current |
| MPA | pfet_01v8_lvt, 21.25/1 um | branch diode |
| MPL0 to MPL7 | pfet_01v8_lvt at 1 um: 8.45, 1.68, 2.18, 3.11, 4.01, 6.04, 8.56, 17.34 um | segments |
| MNP1 to MNP7 | nfet_01v8_lvt at 0.15 um, 0.22 of the segment's width | gate pass |
| MPU1 to MPU7 | pfet_01v8, 0.42/0.15 um | gate hold-off |
| MND, MNM, MPD | unchanged | VN diode, VP mirror and VP diode |

The ports of ac_ring_branch and ac_ring_decode are unchanged.

## Results

The branch testbench (bench/branch.sp) holds the ring still with SEL high and REFB low, steps VCTRL by 20 mV at V_preset from ac_bias, and measures the time for VN and VP to reach 63 % of their move in each band. With the ring still, the stage sources sit in triode and load VN and VP with their whole gate capacitance, so the figure is slightly pessimistic. The same measure reads 1.00 and 0.50 ns on known RC steps of 1 ns rising and 0.5 ns falling, and the run fails if either is more than 3 % off. The table gives the later of VN and VP in ns, from `signoff sim signoff/annularclock.toml branch --corner CORNER --samples 0`. The "before" figures come from the tree before this change, run with the same deck and the transient stretched to 80 ns, because the first cut does not settle within 30 ns.

| Band | tt_27c_1v80 before | after | ss_125c_1v71 before | after | ff_m40c_1v89 before | after |
|---|---|---|---|---|---|---|
| 0 | 7.00 | 0.86 | 8.82 | 1.12 | 5.57 | 0.66 |
| 1 | 6.94 | 0.85 | 8.72 | 1.14 | 5.53 | 0.64 |
| 2 | 6.89 | 0.85 | 8.67 | 1.15 | 5.48 | 0.64 |
| 3 | 6.85 | 0.85 | 8.60 | 1.17 | 5.45 | 0.63 |
| 4 | 6.78 | 0.85 | 8.52 | 1.18 | 5.40 | 0.63 |
| 5 | 6.71 | 0.87 | 8.43 | 1.20 | 5.32 | 0.64 |
| 6 | 6.62 | 0.90 | 8.32 | 1.25 | 5.26 | 0.67 |
| 7 | 6.48 | 1.00 | 8.13 | 1.37 | 5.14 | 0.75 |

VP is the later node in every band. In band 0 it is VP's own pole at the lowest current that sets the figure, and in band 7 it is VA with every segment on. The model bench, which fits one time constant to the running ring's period in the band of lock at N = 8, gives 0.806 ns (band 6) at tt_27c_1v80, 1.166 ns (band 7, where no band is found at N = 8) at ss_125c_1v71 and 0.411 ns (band 4) at ff_m40c_1v89, from `signoff sim signoff/annularclock.toml model --corner CORNER`. Before this change it gave 7.18 ns at tt_27c_1v80.

| Figure | tt_27c_1v80 before | after | ss_125c_1v71 before | after | ff_m40c_1v89 before | after |
|---|---|---|---|---|---|---|
| Saturation margin, worst device, VCTRL 0.55 and 1.25 V (mV) | 85.5 | 136.6 | −6.4 | 2.6 | 160.3 | 248.2 |
| Branch power, band 0 at V_preset (mW) | 0.349 | 0.516 | 0.270 | 0.394 | 0.470 | 0.699 |
| Branch power, band 7 at V_preset (mW) | 1.443 | 1.602 | 1.097 | 1.205 | 1.953 | 2.190 |

The margin is the least drain-source voltage over BSIM's saturation voltage of MC, MNM and every conducting segment. At ss_125c_1v71 it is set by the segments in band 7 at VCTRL = 1.25 V, where VN sits at 1.17 V. The first cut missed it there because of its drain switches' drop.

The line bench gives the frequencies below (MHz, VCTRL = 1.05 V, `signoff sim signoff/annularclock.toml line --corner CORNER` on each tree). Every band stays within 1.6 % of the first cut at 1.05 V and within 3.3 % at 0.55 V.

| Band | tt before | after | ss before | after | ff before | after |
|---|---|---|---|---|---|---|
| 0 | 400.2 | 398.3 | 346.3 | 341.9 | 476.8 | 479.8 |
| 1 | 460.1 | 458.0 | 393.0 | 387.2 | 551.8 | 557.1 |
| 2 | 528.1 | 527.1 | 447.6 | 440.5 | 640.2 | 645.3 |
| 3 | 615.4 | 614.0 | 512.7 | 506.4 | 753.6 | 759.5 |
| 4 | 707.5 | 705.5 | 580.9 | 575.3 | 872.9 | 879.8 |
| 5 | 820.0 | 817.8 | 662.6 | 654.9 | 1022.7 | 1032.2 |
| 6 | 939.5 | 937.4 | 743.1 | 737.2 | 1187.1 | 1193.8 |
| 7 | 1093.7 | 1091.5 | 835.0 | 831.8 | 1408.0 | 1411.0 |

| Line figure | tt before | after | ss before | after | ff before | after |
|---|---|---|---|---|---|---|
| f_low_mhz | 238.4 | 239.3 | 211.5 | 208.6 | 283.3 | 289.8 |
| f_high_mhz | 1162.9 | 1164.7 | 871.9 | 871.7 | 1524.3 | 1527.8 |
| overlap_pct | 22.63 | 22.73 | 17.66 | 18.08 | 24.31 | 23.67 |
| step_max | 1.165 | 1.165 | 1.145 | 1.150 | 1.186 | 1.182 |
| tune_down_min | 1.300 | 1.298 | 1.232 | 1.237 | 1.322 | 1.310 |
| tune_up_min | 1.063 | 1.067 | 1.044 | 1.048 | 1.083 | 1.083 |

Note that the line bench reads "V_preset" at 1.05 V, while ac_bias gives 1.101 V at ff_m40c_1v89. There band 0 runs about 506 MHz by interpolation between 1.05 and 1.15 V after this change, and about 503 MHz before it.

Two crossings were run once outside the signoff corners with `--at`. At ss_125c_1v71 with 125 °C replaced by −40 °C the stage bias settles in 1.02 ns and the margin is 112 mV. At ff_m40c_1v89 at 125 °C and 1.71 V it settles in 1.13 ns, but in bands 6 and 7 at VCTRL = 1.25 V the segments fall out of saturation, by 117 mV at worst (segment 1, whose single narrow finger has the highest saturation voltage, with VN at 1.18 V). The first cut misses there too, by 94 mV. The crossings as a whole stay on the list of open items.

## Band steps under mismatch

The search takes the lowest band that counts 66 or more over 64 reference cycles and rejects one above 80. The band below counts 65 at most, so the accepted band is at most 66/64 times its step fast, and the largest step that can be accepted is 80/66 = 1.212. The accepted band is then up to 1.25 fast, which its own tuning range must pull down.

The testbench places two more branches on their own decoder and, in a mismatch sample, compares their band steps. Their difference over √2 is one branch's mismatch. With `signoff sim signoff/annularclock.toml branch --corner tt_27c_1v80 --samples 8`, the current ratio between adjacent bands varies by the following (one sigma, 8 samples):

| Step | 0 to 1 | 1 to 2 | 2 to 3 | 3 to 4 | 4 to 5 | 5 to 6 | 6 to 7 | Pooled |
|---|---|---|---|---|---|---|---|---|
| First cut (%) | 1.61 | 1.57 | 1.68 | 1.19 | 0.93 | 0.42 | 0.57 | 1.02 |
| Thermometer legs (%) | 0.42 | 0.35 | 0.42 | 0.30 | 0.45 | 0.38 | 0.29 | 0.38 |

In the first cut each step is the ratio of two independent legs. With thermometer coding, adjacent bands share every segment but one, and the step's error is only that segment's, weighted by its share of the band. A band's frequency moves less than its current, so these figures bound the frequency steps from above.

The three figures then agree at three sigma without a change to the controller. The largest nominal step is 1.182 (ff_m40c_1v89), and three sigma of the worst step adds 1.35 %, which gives 1.198 against 1.212. The row band_step holds the nominal step at 1.19 or less, and band_step_sigma holds the pooled sigma at 0.62 % or less, which is what keeps 1.19 under 1.212 at three sigma. The accepted band is then at most 1.25 fast, and every band tunes down from 1.05 V to 0.55 V by 1.30 or more, except band 7 at tt_27c_1v80 (1.298) and ss_125c_1v71 (1.237). Band 7 is chosen at ss_125c_1v71 only at N = 8, where it runs about 1.04 fast, or at N = 7 if band 6 falls short, where it runs about 1.19 fast.

## What failed on the way

1. Thermometer legs with drain switches and the diode at twice the current (`signoff sim signoff/annularclock.toml branch --corner ss_125c_1v71`, an earlier deck). VP settled in 1.86 ns in band 0, because VA carried every segment's gate in every band, the off ones with their whole channel since their drains float at VDD. In band 7 at VCTRL = 1.25 V the segments ran 96 mV below saturation, because their switches dropped 0.15 V and the denser diode raised their saturation voltage. Switching the segments at their gates removed both.
2. Gate-switched segments with the diode at twice the current. Band 7 at ss_125c_1v71 settled in 1.47 ns, 2 % inside the limit before any layout wire on VA, with VA alone at 0.96 ns. Raising the diode to 2.5 times the current brought it to 1.37 ns for 0.17 mW at the typical corner. Three times the current gave 1.25 ns, for an estimated 0.23 mW. Doubling the pass devices gained 0.03 ns in band 7 and lost 0.02 ns in band 0, because their junctions slow VA, so they stayed at a fifth of the segment.
3. The first sizing at 2.5 times the current kept the bands within 1.6 % at 1.05 V, but raised them by up to 6 % at 0.55 V (ff_m40c_1v89), and tune_down_min fell to 1.28 (tt_27c_1v80) and 1.29 (ff_m40c_1v89). VA sits lower with the denser diode, so the fixed part through RF grows relative to the VCTRL part at low VCTRL. RF was lengthened by 4 % and RC shortened by 3 %, which brought the bottom of the curves back within 0.5 % at the typical corner (1.298, 1.237 and 1.310).
4. signoff loads only the leaves of the listed cells that a deck places, so a branch placed on its own in a deck worked only while ac_ring was simulated from its schematic. The testbench includes the two leaves itself, as the pump bench does. ngspice keeps the first definition and warns about the second.

The branch bench took 19.3, 17.1 and 25.4 s of CPU at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89, and the eight mismatch samples 32 s, on a machine shared with other simulations.
