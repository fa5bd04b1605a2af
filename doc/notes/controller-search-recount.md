# cal_fail from a recount at the threshold

The band search ends with one more count of the chosen band, and the first version set cal_fail whenever that count was under 66 or over 80. In the first typical parameter set, band 5 runs at 820.7 MHz at V_preset, which is 65.7 DIV edges in 64 reference cycles at N = 8. A count window catches 65 or 66 edges depending on where the DIV edges fall against REFB. In the closed-loop case lock8, after the reference had been stopped for 200 ns, the search counted 66 for band 5 and chose it, then the recount gave 65. cal_fail was set and injection stayed off, with a band that was 2.6 % fast and usable.

The search only ever leaves a band below 7 as its result after that band has counted 66 or more, because the upper bound of the search moves only onto a passing band. Band 7 is never counted by the three halvings, so the recount is its first count. The recount now fails the search only if it counts over 80, or if no count of the search, the recount included, reached 66. The unit testbench keeps a case with band 4 at 64.6 edges, which must give band 5, and the closed loop checks every chosen band against the counts that the parameter set predicts, to within one edge.
