# Pump testbench after REFBD

When the reference buffer gained its delayed output, the pump testbench was moved onto it (REFBD to the mux, FBREF and ac_early, REFB to an inverter load). Its own SEL and PFDRST sources stayed where they were, timed for the old buffer output. REFBD now comes about 0.35 ns later at tt_27c_1v80 and 0.46 ns later at ss_125c_1v71, so the injected LINE edge reached the FB gate after SEL had fallen. FB never rose, the measures of FB against FBREF and of the DN pulse found nothing, and the bench gave no figures at tt_27c_1v80 and ss_125c_1v71.

The reference source now rises 0.35 ns earlier (3.65 ns), so REFBD lands near 4 ns as before, and SEL falls at 4.6 ns, about 0.2 ns after REFBD at the slow corner, close to where the divider clears it. With that, `signoff sim ... pump` gave these figures, without mismatch samples:

| Corner | Untrimmed offset | Code | Trimmed offset | Largest step | Reset delay |
|---|---|---|---|---|---|
| tt_27c_1v80 | -19.8 ps | 25 | 0.96 ps | 2.99 ps | 309 ps |
| ss_125c_1v71 | -10.7 ps | 20 | 1.20 ps | 3.53 ps | 360 ps |
| ff_m40c_1v89 | -9.7 ps | 21 | 0.21 ps | 2.70 ps | 254 ps |

The ff_m40c_1v89 run was made before SEL was moved (its REFBD is early enough for the old edge). The ss_125c_1v71 step still misses 3 ps, and the top of the range at ff_m40c_1v89 is 27.7 ps against 30 ps.
