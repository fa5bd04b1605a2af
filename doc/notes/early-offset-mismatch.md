# Sign detector offset at the fast corner and under mismatch

In the whole run of commit 4c5e213 the detector missed two rows. At ff_m40c_1v89 its flip point sat at LINE 2.58 ps after REFBD, so the sign case at +2 ps read EARLY (early_sign 1). Mismatch sample 6 at tt_27c_1v80 flipped at 3.67 ps against the 3 ps of early_offset, with the other seven from -0.84 to +1.28 ps.

## Cause

The systematic part came from the edges. At ff_m40c_1v89 LINE rises in 59.6 ps (20 to 80 %) and REFBD in 43.6 ps, and the first stage had a 2 um LVT pull-down with a static threshold of about 0.72 V. A stage that switches below mid-supply sees the slower edge first, so LINE was read as early. At tt_27c_1v80 the two edges are 60.7 and 50.1 ps and the same stage gave only 0.49 ps.

For the mismatch part we took the sample deck with its mismatch off (mismatch_factor 0), moved the gate of one device at a time by three sigma of its Vt (from the kit's matching constants, 3.36 mV um for nfet_01v8, 5.46 for nfet_01v8_lvt and 5.86 for pfet_01v8), and found the flip point again. These runs were made outside signoff on copies of its tt_27c_1v80 decks, so they are design aids and no row reads them. Each figure below is the shift per sigma, good to about 0.05 ps.

| Device | Old detector (ps per sigma) | New detector (ps per sigma) |
|---|---|---|
| First stage pull-down, LINE / REFBD | 0.59 / 0.41 (LVT 2/0.15) | 0.29 / 0.25 (standard 2.5/0.15) |
| Second stage PMOS | 0.55 / 0.54 (1/0.15) | 0.21 / 0.21 (3/0.15) |
| Third stage NMOS | 0.34 / 0.29 | removed |
| Fourth stage PMOS | 0.25 / 0.25 | removed |
| Arbiter input NMOS | 0.21 / 0.21 | 0.21 / 0.21 |
| Arbiter cross-coupled NMOS | 0.21 / 0.17 | 0.21 / 0.21 |
| Root sum of squares, every device tried | 1.27 | 0.64 |

The four-stage taper in front of the arbiter held more than half of the variance. Each of its stages adds a delay whose mismatch is its Vt spread over the slope of its input edge, and the 1 um devices of the middle stages had the largest spread. The old root sum of squares agrees with the spread of the old samples (about 1.4 ps).

## Fix

The first stage now has a standard-Vt 2.5/0.15 um pull-down. Its matching constant is 0.6 of the LVT device's, its higher threshold lifts the switching point towards mid-supply, where the fast corner's unequal edges matter less, and 2.5 um keeps each input at about 4.3 fF. The taper is cut to two stages, so the second stage (3 um PMOS, 0.42 um NMOS) drives the arbiter and the window stacks directly. The arbiter is unchanged. The input load stays matched on the two edges because both halves are still exact copies.

With `signoff sim signoff/annularclock.toml early --corner tt_27c_1v80 --samples 8` and `--corner ss_125c_1v71,ff_m40c_1v89 --samples 0` on 2026-12-23:

| Figure | Row | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|---|
| early_offset_ps, before | early_offset_corner | 0.49 | 0.62 | 2.58 |
| early_offset_ps, now | early_offset_corner | -0.94 | 1.38 | -0.90 |
| sign_errors, before and now | early_sign | 0, 0 | 0, 0 | 1, 0 |
| decide_ps, before and now | early_decision | 344, 323 | 464, 390 | 248, 248 |
| cin_line_ff, now | early_load_line | 4.28 | 4.21 | 4.38 |
| cin_refbd_ff, now | early_load_refbd | 4.27 | 4.20 | 4.37 |
| 8 mismatch samples, before | early_offset | -0.84 to 3.67 | | |
| 8 mismatch samples, now | early_offset | -2.27 to 0.24 | | |

The input charge is matched within 0.01 fF at every corner, and early_unresolved and early_hold_clear stay at 0. Note that the samples' draws are not comparable before and after, because the detector's device list changed.

The slow corner is now the closest to the 2 ps of early_sign, at 1.38 ps. There REFBD has the slower edge (60.6 ps against LINE's 58.8 ps), so a stage that switches just above mid-supply reads REFBD as late. Other sizings made it worse and were dropped. With a 2 um first stage, a 4 um arbiter pull-down (behind a 4/1 um second stage) gave 2.20 ps there, and so did a 2 um second-stage NMOS. With the present first stage, a 0.3 um long second-stage NMOS or a 4 um second-stage PMOS gave 1.64 ps. A change of LINE's edge from the ring will move these figures, so the corners are worth rerunning after it.

## Load on the ring and the reference path

The wider first stage adds about 0.8 fF to each input. The line bench at ss_125c_1v71 (`signoff sim signoff/annularclock.toml line --corner ss_125c_1v71`) now gives band 7 at V_preset as 952.2 MHz, against 953.4 MHz in the whole run of commit 4c5e213 and the 950 MHz of top_band_preset. The pump bench at ff_m40c_1v89 gave a trim step of 2.33 ps and a range of -34.54 to +29.29 ps, against 2.30 ps and -34.5 to +29.3 ps in that whole run. The divider and buffer benches still stand a kit inv_1 in for the detector's inputs, which is now about 0.8 fF lighter than the detector.

The loop bench (`signoff sim signoff/annularclock.toml loop --corner CORNER`) moved more than that load would explain. Run from a copy of commit 3b1a599 at ff_m40c_1v89 it repeats the whole run of commit 4c5e213 exactly, so the change comes with the new detector.

| Loop figure | tt_27c_1v80, old / new | ff_m40c_1v89, old / new |
|---|---|---|
| Phase error in lock (ps) | 6.41 / 7.13 | 21.52 / 14.89 |
| Injected-cycle error after trim (ps) | 6.58 / 7.81 | 20.39 / 14.05 |
| Injected-cycle error before trim (ps) | 22.86 / 20.72 | 29.53 / 29.80 |
| Spur (dBc) | -48.97 / -48.60 | -41.50 / -41.57 |
| Model against transistors (%) | 20.44 / 28.42 | 38.0 / 23.51 |

Band, pump code and trim code stayed at 5, 2 and 24 at tt_27c_1v80 and 4, 2 and 21 at ff_m40c_1v89. By our estimate an extra 0.8 fF on LINE and REFBD moves their edges by about a picosecond, not the 6.6 ps seen in the phase error at ff_m40c_1v89, so we read these shifts as the loop bench's own sensitivity (its locked window still drifts) rather than as a property of the detector. The old tt figures are from the whole run and were not run again.

## Crossings

The early bench was also run once at two crossings, with `--at` on a corner of the configuration. Only temperature and supply were changed, so the resistors and capacitors stay at that corner's own setting (high at ss, low at ff), which differs from the slow and cold crossing of the design review. Because the bench picks its lock point by supply, the fast crossing ran the ring in band 7 at 0.70 V (1175 MHz).

| Crossing | Command | early_offset_ps | sign_errors | decide_ps |
|---|---|---|---|---|
| ss, -40 C, 1.71 V, resistors and capacitors high | `--corner ss_125c_1v71 --at temp=-40` | 1.46 | 0 | 406 |
| ff, 125 C, 1.71 V, resistors and capacitors low | `--corner ff_m40c_1v89 --at temp=125 --at vdd=1.71` | 1.28 | 0 | 271 |

The decision, hold, unresolved and load rows were met at both crossings as well.
