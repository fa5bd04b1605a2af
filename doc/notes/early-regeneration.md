# Slow arbiter at the slow corner

The early bench at ss_125c_1v71 took 801 ps from the later input edge to the decision, with the inputs 2 ps apart, while the arbiter was two cross-coupled NAND3 stacks (input, cross-coupled device and enable in series, standard-threshold NMOS). Taking the enable out of the stacks (NAND2) only brought it to 741 ps. In that run the two arbiter outputs sat near 0.85 V for about 200 ps before they parted, because at 1.71 V and 125 °C a standard-threshold pull-down has little gain at that level, and the set stack of the hold latch (two 0.42 um NMOS in series) took another 200 ps to flip it.

The arbiter's pull-downs are now LVT, the set stack is 0.84 um, and the EARLY driver is smaller, so the latch node carries less. The decision at ss_125c_1v71 now takes 479 ps, and 336 ps at tt_27c_1v80.
