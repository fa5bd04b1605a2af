# Drawing the delay line

layout/ac_ring.tcl draws ac_ring in batch Magic from the kit's own device cells, placed with `magic::gencell`. The delay line (injection mux, five stages and regenerator) is drawn as abutted stage tiles in a ring folded in two, and the VCTRL branch below it as a band of two rows around a channel.

## The line

Every finger of the line is a kit cell of its own, with nf 1 and no guard ring, so that two fingers can share a strip and each gate pad can face the side we choose. The fingers stand in two row pairs. In each pair the PMOS and NMOS face a middle 1 µm wide, where the gate pads of both rows meet in poly and the outputs cross in metal1. Row pair A carries the select inverters, the mux buffer, the LINE and REFB tristate pairs and stages 1 and 2. Row pair B lies under it, mirrored, with stages 3 to 5 and the regenerator, so the ring runs to the right in A, folds down from stage 2 to stage 3, and comes back to the left in B. The regenerator thus sits under the LINE tristates. The two NMOS rows share the VSS rail between the pairs, and VDD rails with n-taps run along the top and the bottom.

A stage tile has its switch pair in the middle of each stack and its source fingers at both ends. A source and its switch share one diffusion: each keeps its own strip, and a bridge of diffusion and local interconnect joins the two, because their widths differ and the LVT implant must stay 0.415 µm from the other device's gate. The two halves of the stack node are tied by a short metal2 bar across the switch. Tiles abut on a shared VDD strip, and their NMOS rows, which are narrower, are bridged on VSS. The strips carry metal1 only where they are contacted, except the rail strips, which keeps outputs and stack nodes from coupling along the fingers. The nets of the line are drawn as follows.

| Net | Drawn in |
|---|---|
| S1 to S5 | metal1 along the middle, from the output strips to a local-interconnect landing on the next tile's gate pads, and from stage 2 down to stage 3 in metal3 at the fold |
| MUXB | metal1 across each tristate pair, metal2 along the middle of row pair A to the buffer and stage 1 |
| LINE | metal3 from the regenerator up to the LINE tristates |
| SELB, SELD | metal4 tracks beyond the enable pads of the tristates |
| VP, VN | metal1 bars over the source pads along the far side of each row, joined in metal3 right of the rows |

The sizes table drives the tiles. The line splits each W into fingers of at most finger_max (7 µm): a stage source into 2, 6 or 10 fingers, the regenerator into an even number. The switch pair and each tristate pair always have two fingers, so the switches of a stage 2.5 times as wide as today's stand 7.5 µm tall. A source finger shorter than the tallest finger of its row gets a metal1 stub from its pad out to the row's VP or VN bar. The resized copies of the extraction trials (stages at 2.5 and 2 times, mux tristates and regenerator at 2 and 1.5 times) pass `signoff run signoff/ac_ring.toml --only drc,lvs` on commit 949b940 against leaves scaled alike.

## The branch

The branch's band has the NMOS (VCTRL device, degeneration and fixed resistors, mirror diodes, leg switches, decode) above its channel and the PMOS (band legs, VP diode, pull-ups, decode) below. Every terminal that is not on its row's rail drops in metal2 to a metal3 track of its net. The band legs are split in halves mirrored about the branch diode, so every leg has its centroid at the diode's. Dummies of the widest leg stand at both ends of the leg array. The two fixed resistors of the branch (50.3 µm each) are folded by the kit's cell into five segments, which keeps the branch's NMOS row close to the height of its degeneration resistors. VP and VN rise from the branch's tracks to the line's joins in metal4 right of the line, and VDD and VSS are strapped in metal3 on the right.

`make layout` builds build/layout/ac_ring.gds and the ring's netlist without its estimated wire loads (build/layout/ac_ring*.spice), which is what signoff/ac_ring.toml compares the drawing with. The script stops with an error when two drops of different nets in the branch would touch, before anything reaches the rule check. With RING_DRC set it also runs Magic's own rule check and prints the places in µm.

The PNG of the drawing, doc/plots/ac_ring_layout.png, is made from the GDS by `$PYTHON_EXE scripts/layout_plot.py build/layout/ac_ring.gds ac_ring doc/plots/ac_ring_layout.png`.

## Failures met on the way

- VP and VN were shorted. The first cross-band links were metal3, and each net's track ran to its own link past the other's, so LVS (`signoff run signoff/ac_ring.toml --only drc,lvs`) found no vp or vn in the layout, only one net with both. The links are now metal4 with a via3 at each track.
- A second `make layout` drew over the first. Magic's `load ac_ring -force` reads an ac_ring.mag that is already in the folder, so the new drawing was painted on top of the old one and the area came out at 32,348 µm² instead of 17,150 µm², with tap, well and HVI rule failures in Magic's deck. The target now empties build/layout first.
- The via3 of those links was painted as `m4contact`, which the kit's Magic technology does not know, and nothing was drawn. It is painted as `via3`.
- The dummies put rail ties within 0.28 µm of the wide metal2 rail (met2.3a), and two drops of one net put their via2 cuts 0.2 µm apart or less (via2.2). Ties that close are now merged into one block, and a drop next to another of its net shares that one's via2.
- The folded resistors came out of the kit's cell with bare end contacts (no local interconnect or metal1 over them), so both were left open and LVS found three resistors against two. Their ends now get the contact stack of the straight cell. Magic then extracted 49.11 µm against 50.3 µm for five segments of 9.75 µm, more than the 1 % that LVS allows, so the segments now add up to 0.36 µm less than the resistor's length, as measured, and extract at 50.31 µm.
- The line part's extracted ports changed order when VP and VN moved beside the rails, and the first trial instance kept the old order, so the ring never started (every frequency read 0). layout/line_trial.sh now takes the order from the extracted subcircuit.
- The trial deck run without signoff's .spiceinit (which sets `ngbehavior=hsa`) gave V_preset 1.084 V at ss_125c_1v71 against the 1.058 V of the line bench, and band 7 at 1053 MHz. The trial now copies that .spiceinit, and its schematic run repeats the line bench's 972.9 MHz.
- The finger widths of the first tiles were divided with Tcl's integer division, so the 13 µm stage source came out as two fingers of 6 µm, and LVS found 12 µm against 13 µm (2 µm against 3 µm for the mux enables). The widths are now divided as doubles.
- Magic stores a gate pad as pieces around its contact, so the first tile found no poly rectangle holding the contact's centre and stopped. The pad is now taken from the contact, grown by the kit's surround.
- Thin fingers with pads on opposite sides were first set 0.04 µm apart, so that the contacts of two kit cells partly overlapped, which Magic forbids between subcells. They are now bridged like a source and its switch, with their strips 0.4 µm apart, which also clears mcon.2 (the contact columns of a bridged pair were 0.19 µm apart at 0.36 µm).
- The via stacks of the VP and VN joins came within 0.14 µm of the rails in metal2, and the ends of the joins enclosed the via3 of the branch links by 0.01 µm (via3.5). The rails now stand 0.29 µm beyond the bars, and each link lands on a metal3 pad 0.5 µm wide.
- When the strips lost their metal1, the drops of SELB and SELD from the select inverters lost their contact, and LVS found both nets open. Each drop now has its own mcon.
- LINE first ran in metal3 along the VSS rail and came within 0.04 µm of the SELB track (met3.2). SELB and SELD now run in metal4, so LINE rises straight from the regenerator.
- With three source fingers a side (a resized copy), the stack bar lay at the far end of the sources, across their VDD ties, and LVS found PS shorted to VDD. The bar now lies at half the height of the shorter fingers.
- With four fingers (the regenerator at twice today's width), the LINE via over the output join left a metal1 notch (met1.2). The via's metal1 now reaches down to the join.
