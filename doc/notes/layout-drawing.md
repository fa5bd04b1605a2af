# Drawing the delay line

layout/ac_ring.tcl draws ac_ring in batch Magic from the kit's own device cells, placed with `magic::gencell`. The devices stand in two bands. The delay line's band has its PMOS (mux, stage sources and switches, regenerator) above a channel and its NMOS below it. The branch's band has the NMOS (VCTRL device, degeneration and fixed resistors, mirror diodes, leg switches, decode) above its channel and the PMOS (band legs, VP diode, pull-ups, decode) below. Every terminal that is not on its row's rail drops in metal2 to a metal3 track of its net, and VP, VN and the nodes between each stage's source and switch run on tracks between the line's rows and their rails, so that the line's channel holds only the switching nets. The band legs are split in halves mirrored about the branch diode, so every leg has its centroid at the diode's. Dummies of a stage switch's size stand at both ends of the line's rows, and dummies of the widest leg at both ends of the leg array. The two fixed resistors of the branch (50.3 µm each) are folded by the kit's cell into five segments, which keeps the branch's NMOS row close to the height of its degeneration resistors. VP and VN go from one band to the other in metal4 on the left, and VDD in metal3 on the right.

`make layout` builds build/layout/ac_ring.gds and the ring's netlist without its estimated wire loads (build/layout/ac_ring*.spice), which is what signoff/ac_ring.toml compares the drawing with. The sizes are the table at the top of the script, so a resize is an edit of that table. The script stops with an error when two drops of different nets would touch, before anything reaches the rule check.

The PNG of the drawing, doc/plots/ac_ring_layout.png, is made from the GDS by `$PYTHON_EXE scripts/layout_plot.py build/layout/ac_ring.gds ac_ring doc/plots/ac_ring_layout.png`.

## Failures met on the way

- VP and VN were shorted. The first cross-band links were metal3, and each net's track ran to its own link past the other's, so LVS (`signoff run signoff/ac_ring.toml --only drc,lvs`) found no vp or vn in the layout, only one net with both. The links are now metal4 with a via3 at each track.
- A second `make layout` drew over the first. Magic's `load ac_ring -force` reads an ac_ring.mag that is already in the folder, so the new drawing was painted on top of the old one and the area came out at 32,348 µm² instead of 17,150 µm², with tap, well and HVI rule failures in Magic's deck. The target now empties build/layout first.
- The via3 of those links was painted as `m4contact`, which the kit's Magic technology does not know, and nothing was drawn. It is painted as `via3`.
- The dummies put rail ties within 0.28 µm of the wide metal2 rail (met2.3a), and two drops of one net put their via2 cuts 0.2 µm apart or less (via2.2). Ties that close are now merged into one block, and a drop next to another of its net shares that one's via2.
- The folded resistors came out of the kit's cell with bare end contacts (no local interconnect or metal1 over them), so both were left open and LVS found three resistors against two. Their ends now get the contact stack of the straight cell. Magic then extracted 49.11 µm against 50.3 µm for five segments of 9.75 µm, more than the 1 % that LVS allows, so the segments now add up to 0.36 µm less than the resistor's length, as measured, and extract at 50.31 µm.
- The line part's extracted ports changed order when VP and VN moved beside the rails, and the first trial instance kept the old order, so the ring never started (every frequency read 0). layout/line_trial.sh now takes the order from the extracted subcircuit.
- The trial deck run without signoff's .spiceinit (which sets `ngbehavior=hsa`) gave V_preset 1.084 V at ss_125c_1v71 against the 1.058 V of the line bench, and band 7 at 1053 MHz. The trial now copies that .spiceinit, and its schematic run repeats the line bench's 972.9 MHz.
