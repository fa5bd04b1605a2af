# Held-flag capture slowed the counter

The first decode of the half count (three NAND3 terms on Q2, Q1, Q0, Q0N and NONE10, then a NAND3 into a TSPC flop) hung its gates on the counter's own nets. At ss_125c_1v71 with the counter clocked at 1.2 GHz and N = 6, the state after 4 came out as 7 instead of 3, so the count cycled through 5, 4, 7 and 6 and DIV stopped. The path from Q0 through ANY10 and DEC2N to D2 had no margin left for the extra load.

HALF now comes from a shift register of four TSPC flops on WRAP, and one NAND2 for each group of N picks the stage that is high floor(N/2) states after the wrap: two for N = 4 and 5, three for N = 6 and 7, four for N = 8. Only the clock net gains load. In a scratch deck of the counter alone at ss_125c_1v71 and 1.2 GHz it again counts 4, 5, 6, 7 and 8.
