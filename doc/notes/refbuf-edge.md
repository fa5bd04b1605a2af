# REFB edge of the first ac_refbuf

The first ac_refbuf had an output stage of 4 µm PMOS and 2 µm NMOS. Into 60 fF it gave a REFB rise of 116 ps at tt, which misses the 100 ps target before the slow corner is even considered. The output stage is now 10 µm PMOS and 4 µm NMOS (two fingers each), and the first stage is 2 µm and 1 µm, so REF_IN still sees about 4.5 fF. REFB now has 20 to 80 % edges of 51 ps at tt and 67 ps at ss, 125 °C, 1.71 V.
