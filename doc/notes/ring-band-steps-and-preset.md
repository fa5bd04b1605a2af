# Band steps, V_preset and the settling of VP

Three rows of the line pulled against each other: band 0 at V_preset must stay at or under 500 MHz at the fast corner, band 7 at V_preset must reach 950 MHz at the slow corner, and no step between adjacent bands may exceed 1.19 at any corner. With V_preset at 0.5825 of VDD, the fast corner also got the highest preset (1.101 V) and the slow corner the lowest (0.996 V), so the corner spread of the ring was widened by the preset itself. At the fast corner band 7 over band 0 was 3.48, more than 1.19 to the seventh power, and the steps missed there (1.235) and at typical (1.220).

## V_preset from a replica of the VCTRL device

V_preset is now made by four units of the bias block's PMOS mirror (M14, 64/2 um, four times IREF) feeding a diode-connected half copy of the branch's VCTRL device (M15, 8.5/1 um in five fingers of 1.7 um) over one unit of its degeneration resistor (R2). V_preset is then the VCTRL at which MC carries eight times IREF, whatever the corner. IREF is nearly flat over the three corners (9.9 to 10.4 uA), so the preset holds the branch's VCTRL current instead of its gate voltage. A slow NMOS needs more gate voltage for that current and gets it, and a fast one gets less.

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| V_preset before (V) | 1.048 | 0.996 | 1.101 |
| V_preset now (V) | 1.005 | 1.058 | 0.974 |
| Source resistance (kohm) | 8.2 | 9.7 | 6.8 |
| Start-up, EN to IREF within 5 % (ns), before / now | 104 / 228 | 125 / 271 | 84 / 185 |
| VCTRL's distance from V_preset 64 cycles after EN (mV) | 0 | 0.008 | 0.0001 |
| Bias block power (mW), before / now | 0.227 / 0.134 | 0.183 / 0.130 | 0.287 / 0.146 |

The preset, start-up and power figures come from `signoff sim signoff/annularclock.toml bias --corner CORNER`. The source resistance was read in a scratch deck of the same cells under the corner's header, by the change of the replica's voltage for 1 uA drawn from it. The start-up is slower because M14 adds 128 um² of gate to VBP, and it stays under the 300 ns that the model bench accepts. The preset switch and the pump's dummy node are unchanged.

The preset follows IREF, which is flat over the three signoff corners only because their temperatures and resistor corners offset each other. IREF goes as 1/(mobility × R²), and the crossings that the specification names separate the two. These runs were made outside CI with the final design:

| Crossing | IREF (uA) | V_preset (V) | Band 0 at V_preset (MHz) | Band 7 at V_preset (MHz) | Least tuning up to 1.25 V |
|---|---|---|---|---|---|
| ss, −40 °C, 1.71 V (`--corner ss_125c_1v71 --at temp=-40`) | 6.5 | 0.948 | 289.7 | 859.6 | 1.230 |
| ff, 125 °C, 1.71 V (`--corner ff_m40c_1v89 --at temp=125 --at vdd=1.71`) | 16.6 | 1.146 | 544.6 | 1376.4 | 1.020 |

IREF and V_preset come from the bias bench and the frequencies from the line bench at each crossing. VCTRL settles to within 0.002 mV of V_preset in 64 cycles at both. At the fast, hot crossing band 0 is over 500 MHz, so the band search would count 87 at N = 4 and set cal_fail, and band 7 tunes up by only x1.020. With the old divider's 0.996 V the same ring gives 471.7 MHz in band 0 there (scratch deck of band 0 under that crossing's header). At the slow, cold crossing band 7 stays above the 825 MHz that the search needs at N = 8. We also tried feeding the replica from a res_high_po from VDD, alone or beside one to three IREF units (scratch deck under the five headers). A resistor from VDD puts V_preset lower at ss_125c_1v71 than at ff_m40c_1v89 (1.042 against 1.138 V for 60 um of 1.41 um res_high_po), because the supply and the cold threshold dominate, and no mix of the two gave a higher preset at the slow corner than at the fast one together with the fast, hot crossing under 1.05 V. A current reference that does not scale with 1/R² would be needed, so this crossing stays open.

## Band segments

The ring's frequency depends on the VN diode's current alone. Fitted over all bands and VCTRL points of the old design, one curve of frequency against that current at each corner holds within 1 %, and within 0.3 % once the current is read from the branch's own operating point. That makes the segments a direct design. At the fast corner, where the ring follows current most closely, we set band 0 to about 484 MHz at V_preset and every band 1.177 times the one below it, and read each band's current from the fitted curve. The segments' widths follow from the current per micron of each band at V_preset. The narrow single-finger segments carry about 2 % more current per micron than segment 0, which the first sizing missed (see below).

| Segment | Before (um) | Now (um) | Pass device (um) |
|---|---|---|---|
| MPL0 | 8.45 | 10.33 | |
| MPL1 | 1.68 | 2.06 | 0.45 |
| MPL2 | 2.18 | 2.59 | 0.57 |
| MPL3 | 3.11 | 3.43 | 0.75 |
| MPL4 | 4.01 | 4.64 | 1.02 |
| MPL5 | 6.04 | 6.14 | 1.35 |
| MPL6 | 8.56 | 8.69 | 1.91 |
| MPL7 | 17.34 | 12.92 | 2.84 |

Band 7 now carries 4.9 times band 0's width instead of 6.1.

## VP settling

In the branch bench the later node was VP in every band, at 1.42 to 1.51 ns at the slow corner. MNM and MPD are now twice as wide (10.2/0.3 and 25.5/0.5 um), so the VP diode runs at twice the VN diode's current and its own density, and the stage sources still mirror the same current. VP's gate load grows by about a sixth while its transconductance doubles. VN, VA and the stages are unchanged. The price is one more copy of the VN current, 0.37 mW at typical in band 5 and 0.63 mW in band 7.

## Results

Schematic with estimated wire loads. The band tables are from `signoff sim signoff/annularclock.toml line --corner CORNER`, frequencies in MHz, step to the next band at V_preset, and ring and branch power at V_preset.

tt_27c_1v80, V_preset 1.005 V:

| Band | 0.55 V | V_preset | 1.25 V | Step | Down to 0.55 V | Up to 1.25 V | Power (mW) |
|---|---|---|---|---|---|---|---|
| 0 | 254.8 | 421.0 | 529.3 | 1.164 | 1.652 | 1.257 | 0.97 |
| 1 | 302.1 | 490.0 | 613.8 | 1.163 | 1.622 | 1.253 | 1.09 |
| 2 | 359.6 | 569.8 | 708.1 | 1.166 | 1.585 | 1.243 | 1.24 |
| 3 | 427.3 | 664.4 | 814.1 | 1.167 | 1.555 | 1.225 | 1.42 |
| 4 | 510.3 | 775.7 | 933.4 | 1.161 | 1.520 | 1.203 | 1.68 |
| 5 | 607.3 | 900.6 | 1066.4 | 1.162 | 1.483 | 1.184 | 1.98 |
| 6 | 730.7 | 1046.4 | 1208.1 | 1.155 | 1.432 | 1.154 | 2.37 |
| 7 | 885.0 | 1208.8 | 1355.0 | | 1.366 | 1.121 | 2.91 |

ss_125c_1v71, V_preset 1.058 V:

| Band | 0.55 V | V_preset | 1.25 V | Step | Down to 0.55 V | Up to 1.25 V | Power (mW) |
|---|---|---|---|---|---|---|---|
| 0 | 220.4 | 382.4 | 449.7 | 1.155 | 1.735 | 1.176 | 0.85 |
| 1 | 260.9 | 441.6 | 515.8 | 1.153 | 1.693 | 1.168 | 0.95 |
| 2 | 307.5 | 509.1 | 586.1 | 1.151 | 1.655 | 1.151 | 1.07 |
| 3 | 364.7 | 586.1 | 668.4 | 1.150 | 1.607 | 1.140 | 1.23 |
| 4 | 433.4 | 674.2 | 755.6 | 1.139 | 1.556 | 1.121 | 1.42 |
| 5 | 511.6 | 768.2 | 848.7 | 1.134 | 1.502 | 1.105 | 1.66 |
| 6 | 610.3 | 871.1 | 944.0 | 1.118 | 1.427 | 1.084 | 1.99 |
| 7 | 728.8 | 974.0 | 1029.5 | | 1.336 | 1.057 | 2.41 |

ff_m40c_1v89, V_preset 0.974 V:

| Band | 0.55 V | V_preset | 1.25 V | Step | Down to 0.55 V | Up to 1.25 V | Power (mW) |
|---|---|---|---|---|---|---|---|
| 0 | 311.9 | 485.0 | 645.4 | 1.177 | 1.555 | 1.331 | 1.21 |
| 1 | 372.9 | 571.0 | 760.3 | 1.174 | 1.531 | 1.332 | 1.37 |
| 2 | 443.8 | 670.6 | 878.5 | 1.176 | 1.511 | 1.310 | 1.55 |
| 3 | 530.5 | 788.9 | 1018.8 | 1.175 | 1.487 | 1.291 | 1.79 |
| 4 | 635.3 | 927.2 | 1178.5 | 1.179 | 1.460 | 1.271 | 2.07 |
| 5 | 761.5 | 1093.5 | 1356.8 | 1.176 | 1.436 | 1.241 | 2.48 |
| 6 | 921.1 | 1286.1 | 1557.1 | 1.176 | 1.396 | 1.211 | 2.99 |
| 7 | 1124.2 | 1512.8 | 1773.3 | | 1.346 | 1.172 | 3.68 |

| Row | Limit | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | Before (whole run of commit 4c5e213) |
|---|---|---|---|---|---|
| band_step | at most 1.19 | 1.1675 | 1.1549 | 1.1793 | 1.220, 1.191, 1.235 |
| top_band_preset (MHz) | at least 950 at ss | | 974.0 | | 953.4 |
| bottom_band_preset (MHz) | at most 500 at ff | | | 485.0 | 480.5 |
| band_overlap (%) | at least 10 | 33.3 | 27.7 | 34.9 | 28.1, 23.1, 29.1 |
| band_low (MHz) | at most 400 | 254.8 | 220.4 | 311.9 | 216.5, 187.5, 265.6 |
| band_high (MHz) | at least 800 | 1355.0 | 1029.5 | 1773.3 | 1356.2, 1031.3, 1780.2 |
| branch_settling (ns) | at most 1.5 | 1.066 | 1.353 | 0.853 | 1.18, 1.59, 0.91 |
| branch_headroom (mV) | at least 0 | 145.8 | 11.7 | 258.1 | 136.6, 2.6, 248.2 |
| band_step_sigma, 8 samples (%) | at most 0.62 | 0.414 | 0.372 | 0.426 | 0.373 at tt |
| ring_lag (ns) | at most 1.5 | 1.064 (band 5) | 1.423 (band 6) | 0.858 (band 4) | 1.017, 1.966, 0.799 |

Every band tunes by 1.336 or more from V_preset down to 0.55 V and by 1.057 or more up to 1.25 V at every corner, so the architecture's budgets of x1.30 and x1.05 hold, band 7 at the slow corner included. The branch figures are from `signoff sim signoff/annularclock.toml branch --corner CORNER`, and ring_lag from `signoff sim signoff/annularclock.toml model --corner CORNER`. The branch draws 2.10 mW in band 7 at typical (1.60 mW before) and 0.66 mW in band 0 (0.52 mW).

The band search in the model now keeps band 5 at N = 8 at typical, band 6 at the slow corner and band 4 at the fast corner, where the transistor loop locked in bands 5, 7 and 4 before, so the loop will lock at other VCTRL. The model bench's assertions at the slow corner are now 4 (2 in the whole run of commit 4c5e213): two MUX pulses of the step runs, and VCTRL reaching 1.25 V in the dropped-pulse and slow-start cases, where it rises to 1.291 V at most. At typical they are 3 MUX pulses (5 before), and at the fast corner 1 (3 before). The model and its cases were not changed here.

## What failed on the way

1. A V_preset that does not follow VDD, 1.048 V at every corner, was worked out first from the line bench's curves at eight VCTRL points a band. With steps of 1.18 at the fast corner and band 0 at 490 MHz there, band 7 at the slow corner would reach only about 958 MHz, 0.8 % over its row, because the slow corner compresses its steps less at the top than we had hoped. The preset has to move against the corner, not only hold still.
2. An exact copy of MC fed with eight times IREF from eight mirror units (M14 at 128/2 um) gave V_preset of 1.005, 1.058 and 0.974 V from about 4.5 kohm, but the start-up grew to 351, 413 and 285 ns because of the gate on VBP. The model bench accepts at most 300 ns. Half the copy at half the current keeps the same preset from 6.8 to 9.7 kohm.
3. The same mirror at L = 1 um (64/1 um) had a third of the gate but gave 1.059, 1.080 and 1.052 V, because its ratio to the 2 um mirror moves with the corner. Every mirror device stays at L = 2 um.
4. The first segments were sized from one current per micron for every band. The line bench then gave 1.1914 for band 0 to 1 at the fast corner, with the other steps at 1.175 to 1.187, and band 0 at 470 MHz instead of 480. Segment 0 (two wide fingers) carries about 2 % less current per micron than the narrow segments. The second sizing reads each band's own current from the branch's operating point.
5. Scratch decks run with only `set num_threads=1` in .spiceinit read band 0 at the fast corner 4 % slow (462 against 480 MHz). The figures come out equal to signoff's only with signoff's own .spiceinit (`ngbehavior=hsa`).
6. signoff refused the bias bench's preset error of 0.008 mV as "not measured", taking so small a figure for one printed in volts. The bias bench now declares `as_printed = ["preset_error_mv"]`.

The line bench took 39.4, 30.4 and 56.9 CPU seconds at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89, the branch bench with its 8 samples 22.3, 23.1 and 35.7 s, the bias bench about 1.6 s and the model bench 245, 239 and 215 s at the three corners (user plus system, `/usr/bin/time -v`, on a machine shared with other simulations).
