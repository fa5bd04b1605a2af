# Loop bench at the slow and cold crossing

The loop bench is run outside CI at the slow and cold crossing (ss, −40 °C, 1.71 V, resistors and capacitors low) with `signoff sim signoff/crossings/crossings.toml loop --corner ss_m40c_1v71_rclow`. signoff/crossings/crossings.toml adds that corner to the signoff configuration and is not run by CI.

## The stalled inject deck

The first run, on commit 4c5e213, chose band 6 for the model's inject deck and then ran that deck for more than 30 CPU minutes without finishing. Its log held only the kit's warnings of a negative Eta0 at this temperature.

Run alone at the crossing, the deck never reached its transient. With MUX held at 0 V by its `.ic`, the operating point failed in every method that ngspice tries: dynamic gmin stepping stopped near 6e-5 S, true gmin stepping near 1.4e-5 S, and source stepping at 20 % of the supply, where the cold slow devices carry almost no current. ngspice then falls back to a transient of its own to find the operating point, and that transient is 10 us long by default. With the ring running inside it, the time step stays at a few picoseconds, so the deck would have needed on the order of a million steps. The circuit itself does nothing wrong here. Without the `.ic` the same circuit finds its (metastable) operating point by true gmin stepping in 8 s, and the ring runs normally once started.

The benches now set that fallback to 10 ns at a 10 ps step (`optran 1 1 1 10p 10n 0` in every deck of the model and loop benches). It is used only when the three usual methods have failed, so the signoff corners, where source stepping or gmin stepping succeeds, take the same path as before. At the crossing the fallback finished, and the branch's mirrors had settled by its end: the loaded ring in band 6 at 1.05 V ran at 1165 ps in its first period and 1171 ps from then on, against 1138 ps for the lighter ring deck. The inject deck now also runs with KLU (note on the CPU time of the model bench), and with KLU its operating point at the crossing is found by true gmin stepping, as the loop bench's own decks found theirs throughout, so the fallback is no longer reached there.

## The inject deck's first arming

With the operating point found, the bench got through the inject deck at the crossing (2.3 CPU minutes for the whole `signoff sim` up to there, on commit c9275df) but found no armed injection in it. The reference was then running from 1 ns, 0.3 ns longer than eight ring periods, and injection came on 1.3 ns after one reference period. SEL arms only if REFB is low at the arming LINE fall, and the ring drifts against the reference by only 0.3 ns a cycle, so a ring whose arming fell inside REFB's high half stays refused for up to 16 cycles. At the crossing every arming until the reference stopped was refused. The signoff corners passed only because their ring happened to start at another phase.

The deck now holds the reference low after a pre-pulse, so the first arming after INJ_EN is always accepted, pauses the transient there (`stop when`), and starts the reference train at once, 0.3 ns longer than eight loaded periods, for four edges before it stops. Each later injection restarts the ring from REFBD, so the injections that are measured (the last one) see the same 0.3 ns wait as before. The whole deck is now one transient with one operating point, which also made it cheaper (note on the model bench's CPU time).

## The loop at the crossing

The loop bench ran to its end at the crossing twice, once on commit 5c996cc (the inject deck in two transients, without KLU) and once on commit a005240 (the deck as it is now). Both ran `signoff sim signoff/crossings/crossings.toml loop --corner ss_m40c_1v71_rclow` on a machine shared with other work. The circuits were those of 4c5e213 in both, and they will still change after these runs.

| Figure | 5c996cc | a005240 |
|---|---|---|
| Band at N = 8 (as the search keeps it at V_preset, 0.992 V) | 7 | 7 |
| ICP from the reset table; trim code from the pump bench's search | 3; 23 | 3; 23 |
| Lock VCTRL of the transistors, of the model (V) | 0.7578, 0.7548 | 0.7577, 0.7549 |
| VCTRL, lowest to highest over the run (V) | 0.7544 to 0.7867 | 0.7542 to 0.7870 |
| Start error; armed injections | −211.3 ps; 71 | −211.4 ps; 71 |
| Phase error in lock, last 16 cycles (ps) | 3.20 | 2.52 |
| Injected-cycle error after trim, before trim (ps) | 2.04, 23.16 | 2.27, 22.68 |
| Reference spur (dBc); power (mW) | −47.87; 3.418 | −48.02; 3.418 |
| Model against transistors after the 100 ps step (%) | 69.42 | 55.13 |
| CPU minutes (the bench's own figure; user plus system from `/usr/bin/time -v`) | 14.8; 14.9 | 13.1; 13.1 |

So the loop finds its band at N = 8 and locks at this crossing, with every row of the loop met except model_agreement. The first correction after the phase step is where the two differ: in the run of a005240 the transistors gave 14.7, 25.2, 22.8, 11.3 and 3.6 ps in the five cycles after the stepped edge, and the model 28.6, 25.2, 16.3, 10.2 and 6.3 ps. We have not traced this. One figure of the inject deck stands out at this crossing: the arming pulse on PFDRST is 39.9 ps wide (pfdrst_width_ps), against 204.7 ps at tt_27c_1v80. That is a property of the divider's PFDRST pulse generator in the cold slow corner (ac_divider), and the model takes it as measured.

## The start lost at the crossing

On a later tree the loop deck's DC operating point failed at this crossing in gmin and source stepping, ngspice's transient operating point dropped the `.ic` on VCTRL, and VCTRL started at 0.24 V instead of 0.95 V. The ring then ran about 3.2 ns late, VCTRL swung from 0.08 to 1.41 V, and the bench stopped with 3 armed injections in the 10 cycles before the trim write.

VCTRL is now held at its start by a source behind a switch that opens 0.5 ns into the run, so the operating point is found with VCTRL pinned whichever method succeeds. The bench prints VCTRL at the first time point and stops when it lies more than 5 mV from the intended start (row loop_start_vctrl at the signoff corners).

`signoff sim signoff/crossings/crossings.toml loop --corner ss_m40c_1v71_rclow` on commit b49874e (2026-12-24, on 8 cores beside the three signoff corners of the same bench, three pump-bench runs and the model bench):

| Figure | b49874e |
|---|---|
| Band at N = 8; ICP; trim code | 6; 4; 28 |
| VCTRL at the start, error (V; mV) | 0.9516; −0.02 |
| Lock VCTRL of the transistors, of the model (V) | 0.9205, 0.9225 |
| VCTRL, lowest to highest over the run (V) | 0.9160 to 0.9530 |
| Start error; armed injections | −212.5 ps; 77 |
| Phase error in lock, last 16 cycles (ps) | 6.64 |
| Injected-cycle error after trim (window mean), before trim (ps) | 3.90 (1.92), 27.47 |
| Drift of the untrimmed, locked and step-base windows (ps) | 0.98, −1.96, 1.67 |
| Scatter about the fit, same windows (ps) | 2.50, 1.48, 1.29 |
| Fitted a, same windows | 0.472, 1.077, 1.089 |
| Reference spur (dBc); power (mW) | −54.94; 3.861 |
| Model against transistors after the 100 ps step (%) | 30.75 |
| CPU minutes (the bench's own figure) | 26.4 |

So the start holds and the loop finds band 6 at N = 8 and locks here. Band 6 takes ICP code 4 from the controller's table, chosen for a ≈ 0.2 at ss_125c_1v71, but the cold ring's gain is 1.03 per volt against 0.69 there and IREF is higher at this crossing (iref_spread in signoff/pending), so the fits give a of about 1 after the trim write. Such a loop follows each cycle's error instead of averaging it, and its scatter is 1.3 to 2.5 ps against 0.3 to 1.0 at the signoff corners. The locked and step-base windows then drift by −1.96 and 1.67 ps, outside the ±1 ps that their rows hold at the signoff corners, and the step comparison reads 30.75 % against 20. These rows are not judged at the crossings in CI. They stand with the crossing in signoff/pending until the crossings are run for every block.
