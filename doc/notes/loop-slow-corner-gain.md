# Loop gain at the slow corner

At ss_125c_1v71 the search keeps band 6 at N = 8, and with ICP code 2, as every band had, the transistor loop settled with a = 0.12 from its start and 0.16 after the trim write (fits to the per-cycle errors of the run of commit 1bbd61b). At that gain a 30 ps move needs about 26 cycles to fall under 1 ps, so the loop bench read its windows while they were still moving (note on the loop bench, settled windows). Lengthening the schedule alone would have cost 28 to 46 CPU minutes a corner.

Band 6 is kept at no N at typical and only at N = 8 at the slow corner, so its pump code is free. scripts/model_bench.py now takes that band's code from the slow corner's own lock point, for a = 0.22 in the model, and rtl/ac_icp_reset.svh was regenerated with it (`--icp-table` with `--slow`). Band 6 now takes code 4. The model's loop_gain_n8 at ss_125c_1v71 reads 0.229, and the transistor loop's fits give 0.216 from the start and 0.252 after the write (signoff sim loop on commit b49874e).

The model bench was rerun at every corner on commit b49874e (`signoff sim signoff/annularclock.toml model --corner X`, 2026-12-24) for the rows that the code moves, over N = 4 to 8:

| Corner | lock_time (us) | bandwidth (MHz) | loop_gain_n8 |
|---|---|---|---|
| tt_27c_1v80 | 4.208 to 4.275 | 2.41 to 2.956 | 0.1405 |
| ss_125c_1v71 | 4.19 to 4.328 | 2.226 to 4.139 | 0.229 |
| ff_m40c_1v89 | 4.208 to 4.258 | 2.271 to 3.621 | 0.195 |

Both rows are met at every corner. The highest bandwidth, 4.139 MHz, is that of band 6 at the slow corner, well inside the 10 MHz limit. At the slow and cold crossing the same code gives a of about 1 (note on the loop bench at the slow and cold crossing), still inside the stable range of a first-order sampled loop (a < 2).
