# Pump bench time

The pump bench finds, for each trim code, where LINE must sit against REFBD for the pump's net charge over one comparison to be zero, and reads the injected-cycle error there. At the corners it measures 14 of the 32 codes and fills in the rest (rows trim_step, trim_range_high and trim_range_low), and under mismatch and at the lock point of N = 4 it searches for the change of sign as the controller's calibration does (rows pump_offset_mismatch and trim_search_n4). The architecture gives it 2 CPU minutes a corner and 1 a sample. In the whole run of commit 4c5e213, which still measured all 32 codes, the corners took 5.14, 4.04 and 5.29 minutes.

## How a code is measured

Every code starts from its own operating point and runs one comparison: REFBD's edge, the LINE edge that the injection replaces through the band's stages at the lock voltage, the arming pulse on PFDRST and SEL before it from the divider's own cells (note on the pump bench on the divider's cells), and the PFD and pump after them. The run stops 1 ns after REFBD. The first run at code 16 sits where LINE and REFBD coincide, the second 20 ps later, and their secant gives the charge slope. Every other code starts at the balance extrapolated from the two nearest measured codes (from one code, a step of 0.85 % of the reset pulse is assumed), and one run is enough when its Newton correction is under 0.5 ps (0.2 ps at code 16). The sweep at the corners runs at reltol=3e-5 and the searches at 1e-4 (note on the scatter of the pump bench's charge, note on the pump bench on the divider's cells). Otherwise the code gets a secant of its own. A calibration run before each lock point measures REFBD's edge and the LINE delays, so the first guess needs no assumed delay (note on the pump search at the lock point of N = 4).

We tried one transient with the code changed between reference cycles first. The up mirror's gate settles with a time constant of about 9 ns, so the first comparison after a change still carried a fifth of the step and the second 7 % of it (tt_27c_1v80, code 16 to 17, charge 1.52, 1.40, 1.33 and 1.34 × 10⁻¹⁶ C in the four cycles after the change). Three cycles a code would have cost more than a fresh operating point, which costs 0.1 s.

The cuts came from runs outside signoff on the deck of the run folder, at tt_27c_1v80:

| Cut | Time points a run | Effect on the balance |
|---|---|---|
| the old deck (three ring cycles, 11 ns, reference fall included) | about 1170 | |
| one ring cycle before the edge, stop 1.3 ns after REFBD | about 730 | |
| the same, stop 1 ns after REFBD | about 640 | |
| no LINE fall after the compared edge | about 610 | 0.01 to 0.09 ps, no trend over 8 codes |
| no ring cycle before the edge | about 390 | 0.05 to 0.10 ps, the same at codes 16, 17 and 18 |

The ring cycle before the edge changes LINE's edge only, which every code sees alike, so the steps and the range do not move with it. The run cannot stop much earlier than 1 ns after REFBD: at code 0 UP ends 0.74 ns after REFBD at tt_27c_1v80 and 0.90 ns at ss_125c_1v71, and a stop at 0.8 ns moved code 0 by 0.5 ps at tt. After 1 ns the charge still drifts by 11 to 15 aC up to 2.2 ns at ss, but that tail is nearly the same at every code (4 aC more at code 0 than at code 16), so it moves the offsets together by about 0.3 ps and the steps by less than 0.01 ps. LINE's delay through the mux, which the injected-cycle error needs, now comes from the calibration run. trtol stays 1: trtol=2 moved the step between codes 17 and 18 by 0.07 ps and the default moved it by 1.3 ps.

## Codes of the sweep

Every code already took a single run, so the lever left was the number of codes. Each side of code 16 follows a smooth curve in its number of units, with small steps at the carries where one unit takes over from the smaller ones. scripts/pump_post.py fits a cubic to six codes on each side (0, 1, 7, 8, 14, 15 and 16, 17, 23, 24, 30, 31) and fills in the codes between them, while the measured codes keep their own offsets. The ends, the joint at code 16 and the two largest carries are therefore adjacent measured pairs, which is where the largest step has been found at every corner so far. Codes 11 and 20 are measured but left out of the fit, and the post script prints no figure when either is more than 0.3 ps off the cubic, so the bench fails. The carries alone leave up to 0.17 ps between the cubic and the full sweeps below.

The search (the mismatch samples, the lock point of N = 4 and the loop bench's trim code) now steps to where the line through the last two codes crosses zero, inside the bracket found so far, instead of bisecting. At the lock point of N = 4 it measured codes 16, 21 and 22 and chose 22, as the bisection over 16, 24, 20, 22 and 21 did.

The cubic was checked against full sweeps of all 32 codes, run with the bench of commit 3b1a599 and the same pump (`signoff sim signoff/annularclock.toml pump --corner CORNER --samples 0`, 2026-12-23). Each corner's 14-code run below was made with the same pump:

| Corner | Largest difference at a measured code (ps) | At a filled-in code (ps) | Of a step (ps) | trim_step, full and 14 codes | trim_range_low | trim_range_high | Check codes off the cubic |
|---|---|---|---|---|---|---|---|
| tt_27c_1v80 | 0.023 | 0.060 | 0.076 | 2.565 at 16 to 17, 2.543 at 16 to 17 | −39.52, −39.52 | +35.73, +35.74 | −0.068 ps (code 20) |
| ss_125c_1v71 | 0.019 | 0.123 | 0.081 | 3.274 at 30 to 31, 3.261 at 23 to 24 | −47.28, −47.28 | +47.62, +47.61 | −0.031 ps (code 11) |
| ff_m40c_1v89 | 0.043 | 0.154 | 0.114 | 2.303 at 0 to 1, 2.312 at 0 to 1 | −34.51, −34.49 | +29.30, +29.30 | −0.121 ps (code 20) |

A measured code differs from its value in the full sweep only by the single run's Newton error, which depends on where its guess put LINE (0.02 to 0.04 ps). The rows moved by no more than that, and the trim code of each corner was the same (24, 21 and 21). The fast corner's 14-code run measured its codes in an earlier order (16, 17, 15, 14, 23, 24, 30, 31, 8, 7, 1, 0, 20, 11), which took two runs more than the order now in the bench at that corner.

## CPU time

All from `/usr/bin/time -v signoff sim signoff/annularclock.toml pump --corner CORNER --samples 0` (user plus system time) on 2026-12-23, on the eight cores shared with other work. The same run costs more when the machine is busier, so each column gives the load average of its runs.

| Corner | All 32 codes, pump of commit 3b1a599 (load 3) | 14 codes, the same pump (load 3 to 4) | 14 codes, pump as committed (load 8 to 9) | Transient runs, 32 codes and 14 |
|---|---|---|---|---|
| tt_27c_1v80, with the lock point of N = 4 | 2.81 min | 1.58 min | 2.14 min | 42 and 22 |
| ss_125c_1v71 | 2.31 min | 1.21 min | 1.48 min | 35 and 18 |
| ff_m40c_1v89 | 4.26 min | 1.98 min | 2.28 min | 35 and 19 |

The 14-code run at ff in the second column used the earlier order. With the pump as committed, ss and ff also took 2.15 and 2.54 min at a load of 5.5 to 7, so the same run can differ by 1.5 times on this machine. Every code of the 14 took one run, except code 16 (three) and one or two whose guess was more than 0.5 ps off, and at tt the lock point of N = 4 took six runs at reltol=1e-4. A run at reltol=1e-5 costs about 2.3 times one at 1e-4, and the fast corner's runs cost about half as much again as the slow corner's.

The typical corner with its 8 mismatch samples took 257 s in all (`signoff sim signoff/annularclock.toml pump --corner tt_27c_1v80 -j 2`, load 5 to 8), which leaves about 16 s a sample after the corner's own 128 s. The samples' searches took two to four codes each.

The bench now takes about half the time of the full sweep in the same conditions. In the whole run of commit 4c5e213, with eight benches at once, the full sweep took 1.8, 1.7 and 1.2 times what it took here at load 3, so the corners will most likely still read over 2 minutes there, and signoff/pending keeps the row until a whole run shows them.
