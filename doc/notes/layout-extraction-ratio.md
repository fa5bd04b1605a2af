# Extraction ratio of the drawn delay line

The band search counts at V_preset, so the drawn line must keep band 7 at V_preset at 825 MHz or more at ss_125c_1v71, and band 0 at V_preset at 500 MHz or less at ff_m40c_1v89. We drew the mux, the five stages and the regenerator first (the line part of layout/ac_ring.tcl), extracted them with capacitance only, and ran the line bench's deck on a copy of the ring in which the drawn part replaces the schematic leaves and their estimated wire loads. The VCTRL branch and decode stay schematic in that copy, with their estimated loads on VP and VN. The first drawings, with every switching net in a channel, missed the top band by a wide margin. The drawing in stage tiles runs at 0.92 of the schematic in the top band at the slow corner and meets both limits at today's sizes, so the line needs no resize.

## How the figures were made

`layout/line_trial.sh CORNER MODE` copies the line bench's own deck and netlist from `signoff sim signoff/annularclock.toml line --corner CORNER` into build/layout_trial/ and runs ngspice there with signoff's .spiceinit. Mode `estimated` is the schematic as signoff simulates it, `bare` drops every wire load of the ring, and `extracted` draws the line part in Magic, extracts it with layout/extract_line.tcl and puts it in place of the mux, stages and regenerator. A resized drawing is a copy of layout/ac_ring.tcl under build/resize/ with the sizes table scaled, run with `RING_SCRIPT=build/resize/NAME.tcl TAG=NAME layout/line_trial.sh CORNER extracted`. The first drawing is that of commit dff6852, the one with bias and stack nodes beside the rails that of commit 3ec2130, and the last channel drawing that of commit 0887e13, all over the schematics of commit f6eff31. The row with the wiring capacitance removed is the first drawing's extracted netlist with every capacitor of its top cell deleted by hand, which leaves the devices and the capacitance inside the kit's cells. Each run took 27 to 71 CPU seconds, on a machine shared with other work.

Since the tile drawing, the trial keeps the line bench's deck of each corner in build/layout_trial/source/, because signoff clears its run folder for each corner, and it flattens the drawn line before extraction, as signoff's own extraction does. A strip shared by two fingers of one device lies in one kit cell in the channel drawings, but in two cells in the tiles, and a hierarchical extraction counts its area in each. On commit 1685fa0 this put band 7 at ss at 824.1 MHz against 895.7 MHz with the flattened line, while the drawing of commit 0887e13 (run from the script of commit aa60b41) reads 673.3 MHz at ss either way, and 352.8 MHz at ff flattened against 353.3 MHz. For a resized drawing, `SCALE_STAGE` and `SCALE_MUX` scale W, ad, as, pd and ps of the stage devices, and of the mux tristates and regenerator, in the trial's copy of the schematic leaves, which gives the reference of the same size (`SCALE_STAGE=2.5 SCALE_MUX=2 TAG=NAME layout/line_trial.sh CORNER estimated`).

## Results of the channel drawings

Band 7 at V_preset, ss_125c_1v71 (V_preset 1.058 V from the bias block). The half period is split as the line bench prints it (b7_*_ps).

| Line | MHz | Against estimated | Against bare | Stages (ps) | Regenerator (ps) | Mux (ps) |
|---|---|---|---|---|---|---|
| Schematic, estimated wire loads | 972.9 | 1 | 0.917 | 358.6 | 64.3 | 91.0 |
| Schematic, no wire loads | 1060.6 | 1.090 | 1 | 326.8 | 60.5 | 84.9 |
| First drawing, every net in the channel | 609.8 | 0.627 | 0.575 | 597.0 | 85.8 | 137.2 |
| First drawing, its wiring capacitance removed | 884.8 | 0.909 | 0.834 | 392.1 | 69.2 | 104.0 |
| Bias and stack nodes beside the rails | 657.3 | 0.676 | 0.620 | 539.5 | 83.4 | 137.5 |
| Commit 0887e13, with dummies, three-finger PMOS sources and narrower tracks | 673.3 | 0.692 | 0.635 | 524.1 | 82.3 | 135.8 |

Band 0 at V_preset, ff_m40c_1v89 (V_preset 0.974 V).

| Line | MHz | Against estimated |
|---|---|---|
| Schematic, estimated wire loads | 485.1 | 1 |
| Schematic, no wire loads | 533.5 | 1.100 |
| First drawing | 315.1 | 0.650 |
| Bias and stack nodes beside the rails | 353.6 | 0.729 |
| Commit 0887e13 | 353.3 | 0.728 |

The dummies at the ends of the line's rows cost 0.8 MHz, and the PMOS sources in three fingers instead of five, with metal3 tracks at their minimum pitch, gained 17 MHz. So the last channel drawing ran at 0.69 of the schematic with estimated loads in the top band at the slow corner, and 0.73 in the bottom band at the fast corner. Band 7 reached 673 MHz where the search needs 825, and band 0 was well inside its limit.

## Stage tiles

The drawing of commit 583a4ad (layout/ac_ring.tcl as described in the note on drawing the delay line) puts each stage in a tile, with source and switch in one diffusion, and folds the ring so that the regenerator sits under the mux. Each figure below is a run of `layout/line_trial.sh` on that commit, extracted and estimated at the same sizes, band 7 at V_preset at ss_125c_1v71 and band 0 at V_preset at ff_m40c_1v89. The resized drawings are copies under build/resize/ with the W of the sizes table scaled, and their references are the schematic leaves scaled alike. Each run took 35 to 78 CPU seconds.

| Sizes | Band 7, ss, extracted (MHz) | Estimated (MHz) | Ratio | Band 0, ff, extracted (MHz) | Estimated (MHz) | Ratio |
|---|---|---|---|---|---|---|
| Today's | 894.8 | 972.9 | 0.920 | 465.4 | 485.1 | 0.959 |
| Stages ×2, mux tristates and regenerator ×1.5 | 979.5 | 1088.1 | 0.900 | 532.8 | 554.3 | 0.961 |
| Stages ×2.5, mux tristates and regenerator ×2 | 1007.1 | 1112.3 | 0.905 | 538.5 | 562.8 | 0.957 |

The half period in band 7 at ss, split as the line bench prints it, and the power of ring and branch (p_b7_preset_mw), extracted against estimated.

| Sizes | Stages (ps) | Regenerator (ps) | Mux (ps) | Power (mW) |
|---|---|---|---|---|
| Today's | 385.5 against 358.6 | 69.3 against 64.3 | 104.0 against 91.0 | 2.40 against 2.41 |
| Stages ×2, mux tristates and regenerator ×1.5 | 349.7 against 317.8 | 56.8 against 49.6 | 103.9 against 91.9 | 2.85 against 2.88 |
| Stages ×2.5, mux tristates and regenerator ×2 | 344.3 against 314.0 | 52.3 against 45.7 | 99.9 against 89.7 | 3.13 against 3.16 |

At today's sizes band 7 reaches 894.8 MHz at ss, 70 MHz over the 825 MHz that the search needs, and band 0 stays at 465.4 MHz at ff, 35 MHz under its limit. Both resizes run faster still, but they lift band 0 at ff over 500 MHz (532.8 and 538.5 MHz), in the schematic as well as in the drawing, so they no longer suit the ladder.

The capacitance that the extraction puts on each switching net of the tiles, summed over every capacitor of the net in the flattened line, coupling included (fF). The estimated schematic puts 1.5 fF on each stage output and 3 fF on MUXB and on LINE.

| Sizes | S1 | S2 | S3 | S4 | S5 | MUXB | LINE |
|---|---|---|---|---|---|---|---|
| Today's | 2.28 | 3.30 | 2.28 | 2.25 | 2.38 | 4.66 | 4.40 |
| Stages ×2, mux tristates and regenerator ×1.5 | 3.57 | 4.76 | 3.55 | 3.52 | 3.95 | 5.72 | 6.90 |
| Stages ×2.5, mux tristates and regenerator ×2 | 4.03 | 5.49 | 4.02 | 3.98 | 4.49 | 6.56 | 8.00 |

These sums hold the local interconnect and metal of the kit's cells as well as the wires drawn by hand. At today's sizes a stage output couples 0.47 fF to its own stack node, mostly along the strips of the switch fingers, and 0.3 fF to each rail, through the well under the middle of the row and the rail strips beside it. Adjacent outputs couple by 0.3 fF or less. S2 carries 1 fF more than the others for the fold down to stage 3. MUXB runs about 9 µm along the middle of row pair A and couples 0.5 fF to the stack node of each tristate pair. Most of LINE is the regenerator's own strips and the 8 µm it rises in metal3 across both NMOS rows. The stage outputs thus stay above the 2 fF we aimed at, and MUXB and LINE above 3 fF, but the ring as a whole keeps 0.92 of the schematic's speed in the top band.

## Where the time goes in the channel drawings

The devices alone, as the kit's cells draw them with their guard rings and contacts, cost 9 % against the estimated schematic (884.8 MHz with every wiring capacitance of the drawn part removed). The rest is wiring on the switching nets. In the first drawing each stage output (S1 to S5) carried about 8 fF of wire against the 1.5 fF estimated, MUXB 12 fF against 3 and LINE 10 fF against 3, because every net crossed an 11 µm channel of 15 tracks, and adjacent stage outputs coupled by about 1.4 fF each, which switching in opposite directions nearly doubles. Moving VP, VN and the nodes between each source and its switch onto tracks between the rows and their rails cut the channel to 7 tracks and the stage outputs to 5.3 to 6.0 fF, which gained 47 MHz. LINE still runs the whole row (about 9.7 fF), from the regenerator at one end back to the mux at the other.

The per-device guard rings keep the devices 0.5 µm apart. Abutting them merges guard contacts that the kit's rules forbid, so a tighter row needs shared taps drawn by hand rather than the cells' own rings.

## Resizes tried on the channel drawings

These trials ran on the drawing of commit 3ec2130 and, in the last row, on that of commit 0887e13, all on copies under build/resize/ with the sizes table scaled. Power is the ring and branch in band 7 at V_preset at ss, as the line bench prints it (p_b7_preset_mw).

| Trial | Band 7 at V_preset, ss (MHz) | Band 0 at V_preset, ff (MHz) | Stages, mux at ss (ps) | Power at ss (mW) |
|---|---|---|---|---|
| Commit 3ec2130 as drawn | 657.3 | 353.6 | 539.5, 137.5 | 2.38 |
| Stage devices ×2 | 766.8 | 444.7 | 426.6, 156.6 | 2.71 |
| Stage devices ×2, mux tristates and regenerator ×1.5 | 798.0 | 436.9 | 434.3, 129.2 | 2.84 |
| Stage devices ×2.5, mux tristates and regenerator ×2 | 839.1 | 453.1 | 417.2, 120.8 | 3.11 |
| Commit 0887e13, stage devices ×2.5, mux tristates and regenerator ×2 | 848.7 | 456.4 | 411.7, 120.1 | 3.11 |

Doubling the stages alone gains 17 %, because the wider stages load the mux (its delay grows from 137 to 157 ps), and the fixed delay of mux and regenerator does not scale. With stage sources and switches at 2.5 times today's width and the mux tristates and regenerator at twice, band 7 reached 839 MHz at ss and band 0 stayed at 453 MHz at ff on the channel drawing. The tiles reach 894.8 MHz at today's sizes, so this resize is not needed, and on the tiles it would put band 0 at ff over its limit. None of these resizes is in the schematics. The sizes are the table at the top of layout/ac_ring.tcl, so the drawing follows by editing that table.
