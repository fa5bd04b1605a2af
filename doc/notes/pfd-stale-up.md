# Loop pumped to the rail: the arming pulse did not reset the PFD

The second transistor loop at the typical corner ran VCTRL up to 1.78 V and stayed there, with the ring 2.2 ns early at every injection. UP, set by a reference edge while an injection was skipped, survived the divider's PFDRST pulse at the next arming. The early FB then set DN, the pair reset, and the reference edge 2.2 ns later set UP again, which held until the next FB. The detector stayed one edge out of step and pumped a fast ring faster, which is the failing case S1 of the design review.

The PFD's reset input had been sized as a static hold: a 0.42 um pull-up on each flop's inner node, driven from a minimum inverter. It needs about 300 ps to clear the node, and the arming pulse is 134 to 272 ps over the corners. The first loop run had locked only because its start happened not to skip an injection.

Both reset pull-ups are now 2.52 um, as strong as the flops' own clear, and the RST inverter is 3/1.5 um. The pfd bench repeats the case on its own: a reference edge with no FB, a 130 ps pulse on RST, then FB 200 ps ahead of REF. It holds UP after the pulse (row stale_up_cleared) and the DN-minus-UP width (row fast_ring_gives_dn). The fault pfd_weak_reset puts the minimum devices back and must fail the first row. Since the output NANDs on RSTB were added (note on the stale UP outlasting the arming pulse), it also puts their pull-ups at minimum width.
