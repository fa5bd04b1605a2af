# Trim step and range, four attempts

The rows trim_step (3 ps or less) and trim_range_high (30 ps or more) are read by the pump bench from its codes at each corner (all 32 in the first three attempts, 14 and a cubic between them in the fourth). A diode code m (below 16) adds m up-diode units and cuts the up current to S/(D + m) of the down current, and a source code k (above 16) adds k up-source units for (S + k)/D. While REF leads at the balance (UP is the longer pulse), the offset moves by the DN pulse's effective width over S for each diode unit. While FB leads (DN is the longer pulse), it moves by the UP pulse's effective width over D for each source unit. Where a code sits on the other side, the steps shrink with the square of the current ratio. At code 16 REF leads by 11.9 to 18.7 ps at the three corners, so the first source codes are on the compressed side.

The PFD's reset delay, read as the mean width of UP and DN at code 16's balance, is 307.5, 352.0 and 257.6 ps at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89, a spread of 1.37 to 1. That is inside the 1.5 to 1 that the architecture asks for, so the PFD was left alone.

Every figure in the first table is from `signoff sim signoff/annularclock.toml pump --corner CORNER --samples 0` on 2026-12-23, with the bench that integrates the charge over the time points at reltol=1e-4 (note on the scatter of the pump bench's charge) and the lock points band 6, ICP 3, 0.862 V (tt), band 7, ICP 3, 1.00 V (ss) and band 4, ICP 2, 0.985 V (ff). Those of tt and ff are the loop bench's in the whole run of be36df6. The loop has no lock point at ss yet (its band search fails there), so ss keeps 1.00 V and takes ICP 3, the controller's table entry for band 7, where the bench used ICP 7 before. Steps are given as the mean of the diode side and of the source side, then the largest.

| Pump | Corner | Diode steps | Source steps | trim_step | trim_range_low | trim_range_high |
|---|---|---|---|---|---|---|
| first loop (D = S = 110) | tt | not kept | not kept | 2.69 | −40.50 | 34.77 |
| | ss | 3.02 | 2.77 | 3.27 | −48.34 | 41.54 |
| | ff | 2.24 | 1.87 | 2.58 | −35.90 | 27.98 |
| 1: D = 116, S = 122 | ss | 2.75 | 2.62 | 3.13 | −43.95 | 39.24 |
| | ff | 1.97 | 1.76 | 2.28 | −31.44 | 26.40 |
| 2: diode units 0.9 of 1/110 | ss | 2.84 | 2.77 | 3.07 | −45.43 | 41.54 |
| | ff | 2.17 | 1.87 | 2.44 | −34.64 | 28.04 |
| 3: diode units 0.88, source units 1.08 | tt | 2.39 | 2.41 | 2.53 | −38.17 | 36.19 |
| | ss | 2.81 | 2.90 | 3.11 | −44.87 | 43.49 |
| | ff | 2.16 | 1.92 | 2.43 | −34.50 | 28.76 |

The typical corner was run only for the first pump and the third attempt.

1. More base units, with six more in the up source than in the up diode, brought REF's lead at code 16 to 2.3 ps (ss) and 1.8 ps (ff), so every source code sits where FB leads. The source steps got smaller, not larger: at ff the UP pulse's effective width with FB leading works out at about 204 ps, against 240 ps for the DN pulse with REF leading.
2. Diode units of 0.9 of the old current took the diode side at ss from 3.02 to 2.84 ps, only 6 % instead of 10 %, and left the source side alone.
3. Source units 8 % stronger moved the source steps at ff by only 2.6 % (1.87 to 1.92 ps), while they moved those at ss by 4.7 %. Something other than the unit current sets the source steps at ff.

The diode side behaves as a current trim should, with a spread of 2.81/2.16 = 1.30 over the corners. The source side at ff does not: the offset moves less than the charge that a unit adds. To see why, the first loop's pump was run twice at code 16 (REF leading) and at code 28 (FB leading) at each corner, with LINE 4 ps apart near the balance, outside signoff on the deck of the run folder. The charge slope is given per ps of LINE and divided by the pump current at code 16, and the PFD's gain is the change of UP's width less DN's over the change of FB − FBREF:

| Corner | Code | FB − FBREF (ps) | Charge slope over pump current | PFD gain |
|---|---|---|---|---|
| tt_27c_1v80 | 16 | 9.4 to 13.5 | 1.23 | 1.15 |
| | 28 | −18.7 to −14.6 | 1.20 | 1.12 |
| ss_125c_1v71 | 16 | 17.7 to 21.7 | 1.17 | 1.13 |
| | 28 | −15.6 to −11.6 | 1.15 | 1.06 |
| ff_m40c_1v89 | 16 | 12.1 to 16.2 | 1.18 | 1.17 |
| | 28 | −12.0 to −8.1 | 1.29 | 1.18 |

Every step is the charge of one unit divided by this slope. The PFD stretches the skew it is given by 6 to 18 %, and with FB leading the pump adds 8 to 10 % more at every corner. The gain with FB leading is 1.06 at ss and 1.18 at ff, so the source steps spread by 11 % more over the corners than the unit charge does, which is the difference between the two sides. By this arithmetic, a PFD gain of 1.06 at ff as at ss would take the source steps at ff from 1.92 to about 2.14 ps, 32 ps over 15 codes, with the steps at ss unchanged. The largest step also reads about 0.2 to 0.3 ps high from the charge scatter that reltol=1e-4 leaves (note on the scatter of the pump bench's charge), which is most of the miss at ss.

The pump of the third attempt is the one now in xschem/ac_cpump.sch. After these attempts the sweep at the corners moved to reltol=1e-5 (note on the scatter of the pump bench's charge), and `signoff sim signoff/annularclock.toml pump --corner CORNER --samples 0` then gave, with the same pump:

| Corner | Diode steps | Source steps | trim_step | trim_range_low | trim_range_high |
|---|---|---|---|---|---|
| tt_27c_1v80 | 2.40 | 2.40 | 2.54 | −38.36 | 36.04 |
| ss_125c_1v71 | 2.82 | 2.89 | 2.97 | −45.04 | 43.41 |
| ff_m40c_1v89 | 2.17 | 1.92 | 2.33 | −34.74 | 28.82 |

trim_step then held at every corner, by 0.03 ps at ss. trim_range_high still missed at ff.

## Fourth attempt: units whose share follows the reset delay

The loop then moved the slow corner's lock point to band 7 at 0.696 V, where the same pump read 3.27 ps (whole run of commit 4c5e213). The steps at ss and the range at ff pull the unit size in opposite directions, so no single unit size can meet both. Instead we made the trim units a little different from the 2 um by 2 um fingers of the up mirror, so that their share of the up current moves over the corners the way the reset delay does.

The up mirror runs at about 0.27 uA a finger, close to weak inversion, where a narrower or shorter finger carries more current at the same gate voltage and the excess grows from ss to ff. We picked the sizes from DC operating points of the pump alone (the up current at every code, with UP held on into the lock voltage), scaling each corner's measured steps by the change in the DC step. These DC decks were made for this note and are not kept. The estimate was checked on an earlier try with 0.75 and 0.72 um fingers at L = 1.5 um on both sides, where it gave 3.25 ps, −48.5 and +43.2 ps at ss against 3.24, −48.71 and +43.43 ps from the bench. That try took the fast corner's range to +34.29 ps but its diode steps to 3.17 ps, and its carries grew, so the diode side went back to L = 2 um. The pump now has:

| Units | Before | Fourth attempt |
|---|---|---|
| source trim fingers | 2.16 by 2 um | 0.95 by 1.7 um |
| diode trim fingers | 1.76 by 2 um | 1.4 by 2 um |
| source unit, share of the up current at ss / tt / ff (DC) | 0.936 / 0.940 / 0.949 % | 0.784 / 0.915 / 1.059 % |
| diode unit, the same | 0.825 / 0.854 / 0.888 % | 0.737 / 0.795 / 0.858 % |

The source unit's share now rises by 1.35 from ss to ff, as the reset delay falls (352 to 259 ps). The fingers still come in 1, 2, 4 and 8 for the binary weights.

The figures are from `signoff sim signoff/annularclock.toml pump --corner CORNER` on 2026-12-23 with this pump and the bench as committed (the 14 codes of the note on the pump bench's time):

| Corner | trim_step | trim_range_low | trim_range_high | Before (whole run of commit 4c5e213) |
|---|---|---|---|---|
| tt_27c_1v80 | 2.52 | −36.87 | +35.06 | 2.57, −39.52, +35.73 |
| ss_125c_1v71 | 2.81 | −42.46 | +40.11 | 3.27, −47.28, +47.62 |
| ff_m40c_1v89 | 2.39 | −33.29 | +32.58 | 2.30, −34.51, +29.30 |

Both rows now hold at every corner. The margins are thin on two sides: the slow corner's largest step (23 to 24) is 0.19 ps under the limit, and the fast corner's low end is 3.3 ps past −30. The shorter and narrower fingers match worse than the mirror's own (1.6 and 2.8 um² a finger against 4), and the pump_offset_mismatch row and its samples are the check on that. Its 8 samples at tt_27c_1v80 read 0.0003 to 3.79 ps after the search (`signoff sim signoff/annularclock.toml pump --corner tt_27c_1v80 -j 2`), where the whole run of commit 4c5e213 read up to 3.82 ps. Samples 4 and 5 ran out of codes at 31, with 3.79 and 2.72 ps left.
