# Extraction ratio of the drawn delay line

The band search counts at V_preset, so the drawn line must keep band 7 at V_preset at 825 MHz or more at ss_125c_1v71, and band 0 at V_preset at 500 MHz or less at ff_m40c_1v89. We drew the mux, the five stages and the regenerator first (the line part of layout/ac_ring.tcl), extracted them with capacitance only, and ran the line bench's deck on a copy of the ring in which the drawn part replaces the schematic leaves and their estimated wire loads. The VCTRL branch and decode stay schematic in that copy, with their estimated loads on VP and VN. The drawn line misses the top band by a wide margin. A trial resize recovers it with little to spare.

## How the figures were made

`layout/line_trial.sh CORNER MODE` copies the line bench's own deck and netlist from `signoff sim signoff/annularclock.toml line --corner CORNER` into build/layout_trial/ and runs ngspice there with signoff's .spiceinit. Mode `estimated` is the schematic as signoff simulates it, `bare` drops every wire load of the ring, and `extracted` draws the line part in Magic, extracts it with layout/extract_line.tcl and puts it in place of the mux, stages and regenerator. A resized drawing is a copy of layout/ac_ring.tcl under build/resize/ with the sizes table scaled, run with `RING_SCRIPT=build/resize/NAME.tcl TAG=NAME layout/line_trial.sh CORNER extracted`. The first drawing is that of commit dff6852, the one with bias and stack nodes beside the rails that of commit 3ec2130, and the drawing now that of commit 0887e13, all over the schematics of commit f6eff31. The row with the wiring capacitance removed is the first drawing's extracted netlist with every capacitor of its top cell deleted by hand, which leaves the devices and the capacitance inside the kit's cells. Each run took 27 to 71 CPU seconds, on a machine shared with other work.

## Results

Band 7 at V_preset, ss_125c_1v71 (V_preset 1.058 V from the bias block). The half period is split as the line bench prints it (b7_*_ps).

| Line | MHz | Against estimated | Against bare | Stages (ps) | Regenerator (ps) | Mux (ps) |
|---|---|---|---|---|---|---|
| Schematic, estimated wire loads | 972.9 | 1 | 0.917 | 358.6 | 64.3 | 91.0 |
| Schematic, no wire loads | 1060.6 | 1.090 | 1 | 326.8 | 60.5 | 84.9 |
| First drawing, every net in the channel | 609.8 | 0.627 | 0.575 | 597.0 | 85.8 | 137.2 |
| First drawing, its wiring capacitance removed | 884.8 | 0.909 | 0.834 | 392.1 | 69.2 | 104.0 |
| Bias and stack nodes beside the rails | 657.3 | 0.676 | 0.620 | 539.5 | 83.4 | 137.5 |
| Drawing now, with dummies, three-finger PMOS sources and narrower tracks | 673.3 | 0.692 | 0.635 | 524.1 | 82.3 | 135.8 |

Band 0 at V_preset, ff_m40c_1v89 (V_preset 0.974 V).

| Line | MHz | Against estimated |
|---|---|---|
| Schematic, estimated wire loads | 485.1 | 1 |
| Schematic, no wire loads | 533.5 | 1.100 |
| First drawing | 315.1 | 0.650 |
| Bias and stack nodes beside the rails | 353.6 | 0.729 |
| Drawing now | 353.3 | 0.728 |

The dummies at the ends of the line's rows cost 0.8 MHz, and the PMOS sources in three fingers instead of five, with metal3 tracks at their minimum pitch, gained 17 MHz. So the drawn line runs at 0.69 of the schematic with estimated loads in the top band at the slow corner, and 0.73 in the bottom band at the fast corner. Band 7 reaches 673 MHz where the search needs 825, and band 0 is well inside its limit.

## Where the time goes

The devices alone, as the kit's cells draw them with their guard rings and contacts, cost 9 % against the estimated schematic (884.8 MHz with every wiring capacitance of the drawn part removed). The rest is wiring on the switching nets. In the first drawing each stage output (S1 to S5) carried about 8 fF of wire against the 1.5 fF estimated, MUXB 12 fF against 3 and LINE 10 fF against 3, because every net crossed an 11 µm channel of 15 tracks, and adjacent stage outputs coupled by about 1.4 fF each, which switching in opposite directions nearly doubles. Moving VP, VN and the nodes between each source and its switch onto tracks between the rows and their rails cut the channel to 7 tracks and the stage outputs to 5.3 to 6.0 fF, which gained 47 MHz. LINE still runs the whole row (about 9.7 fF), from the regenerator at one end back to the mux at the other.

The per-device guard rings keep the devices 0.5 µm apart. Abutting them merges guard contacts that the kit's rules forbid, so a tighter row needs shared taps drawn by hand rather than the cells' own rings.

## What the line needs

Resizing trials on the drawing of commit 3ec2130 and, in the last row, on the drawing now, all on copies under build/resize/ with the sizes table scaled. Power is the ring and branch in band 7 at V_preset at ss, as the line bench prints it (p_b7_preset_mw).

| Trial | Band 7 at V_preset, ss (MHz) | Band 0 at V_preset, ff (MHz) | Stages, mux at ss (ps) | Power at ss (mW) |
|---|---|---|---|---|
| Commit 3ec2130 as drawn | 657.3 | 353.6 | 539.5, 137.5 | 2.38 |
| Stage devices ×2 | 766.8 | 444.7 | 426.6, 156.6 | 2.71 |
| Stage devices ×2, mux tristates and regenerator ×1.5 | 798.0 | 436.9 | 434.3, 129.2 | 2.84 |
| Stage devices ×2.5, mux tristates and regenerator ×2 | 839.1 | 453.1 | 417.2, 120.8 | 3.11 |
| Drawing now (commit 0887e13), stage devices ×2.5, mux tristates and regenerator ×2 | 848.7 | 456.4 | 411.7, 120.1 | 3.11 |

Doubling the stages alone gains 17 %, because the wider stages load the mux (its delay grows from 137 to 157 ps), and the fixed delay of mux and regenerator does not scale. With stage sources and switches at 2.5 times today's width and the mux tristates and regenerator at twice, band 7 reaches 839 MHz at ss and band 0 stays at 453 MHz at ff, so both limits hold, with 14 MHz and 47 MHz to spare. The same resize of the drawing now gives 848.7 and 456.4 MHz. Each further step gains less, and the margin at ss is thin, so we would take a tighter drawing as well:

- The five stages drawn with source and switch in one diffusion stack (no stack node to route), stages abutting with shared taps instead of each device's own guard ring, and each stage output on a short metal2 strap to the next stage's gates rather than through a channel. The target is 2 fF or less of wire on each stage output and on MUXB, which the estimated schematic already assumes. The ring should be folded so that the regenerator sits next to the mux and LINE stays short.
- The resize of the last trial. The band ladder keeps its ratios, because the legs set the branch current and the stage sources mirror it, and V_preset can stay where it is. The VP and VN mirror gates then carry 2.5 times the source area, so the branch bench's settling time (1.59 ns at ss in the whole run of commit 4c5e213, against 1.5) must be rerun, and the VP and VN diodes may need to grow with the stages. The mux tristates load REFBD as well, so the divider bench's FB against FBREF skew must be rerun too. Power grows less than the current, from 2.38 to 3.11 mW at ss in band 7.

None of these resizes is in the schematics. They belong to the loop's next sizing, once the loop closes at all three corners on today's ring. The sizes are the table at the top of layout/ac_ring.tcl, so the drawing follows by editing that table.
