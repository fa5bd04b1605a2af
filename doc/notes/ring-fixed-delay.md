# Fixed delay of the ring

At the slow corner band 7 did not reach the 825 MHz that the band search needs at N = 8. The five stages were not the problem. The mux, the regenerator and the loads on MUX and LINE took as much of the half period as three stages, and they do not tune with VCTRL.

## Breakdown before the change

We placed the ring of commit 245ef20 with the loop's whole load (the reference buffer, the whole divider with injection off at N = 8, the sign detector, the PFD, the output buffer into 200 fF and the top level's wire loads) in a scratch deck of the same blocks, at ss_125c_1v71, band 7 and V_preset (0.996 V). It ran at 789 MHz, 2 % above the 773 MHz of the design review, which came from another deck.

| Part of the half period (ps) | Before | After |
|---|---|---|
| Five stages (mux output to stage 5) | 358 | 365 |
| Regenerator (stage 5 to LINE) | 137 (two inverters) | 64 (one inverter) |
| Mux (LINE to the mux output) | 139 (tristate 99, output inverter 40) | 88 (tristate only) |
| Fixed delay, regenerator and mux | 276 | 152 |
| Half period | 633 | 517 |
| Band 7 at V_preset (MHz) | 789 | 967 |

The "after" column is printed by the line bench (`signoff sim signoff/annularclock.toml line --corner ss_125c_1v71`, figures b7_*_ps). Each figure is the mean of a rising and a falling traverse, at 50 % of the supply.

## What changed

The ring now has seven inversions. The mux is one tristate inverter a side, so its output (MUXB) has the opposite polarity to LINE and REFB and drives stage 1 directly. The regenerator is one inverter (10/5 µm). The MUX port is taken from MUXB through a 1/0.5 µm inverter inside the mux leaf, so the counter, the output buffer and their 60 µm of wire are no longer on the ring. MUX and LINE keep their polarity against REFB: a rising REFBD or LINE still gives a rising MUX, and LINE still falls half a period after MUX rises. LINE is still the node where the ring's own edge enters the mux, so the sign detector and the FB gate see exactly what the mux sees.

The stages are larger. The switches are 6/3 µm and the sources are 13 µm (PMOS, LVT, 0.5 µm) and 5.2 µm (NMOS, 0.3 µm), about the size of their mirror diodes (12.75 and 5.1 µm). With less fixed delay the stages must carry more of the period, and band 0 at the fast corner sets the ceiling on stage current.

## Results

The line bench now loads MUX and LINE as the loop does and takes V_preset from the bias block. Schematic, estimated wire loads.

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| V_preset (V) | 1.048 | 0.996 | 1.101 |
| Band 0 at 0.55 V (MHz) | 216.2 | 189.9 | 261.0 |
| Band 0 at V_preset (MHz) | 379.7 | 313.7 | 479.0 |
| Band 7 at V_preset (MHz) | 1260.5 | 967.1 | 1666.2 |
| Band 7 at 1.25 V (MHz) | 1367.8 | 1040.8 | 1788.9 |
| Least overlap (%) | 28.2 | 22.5 | 29.9 |
| Largest step at V_preset | 1.223 | 1.187 | 1.241 |
| Least tuning, V_preset down to 0.55 V | 1.400 | 1.293 | 1.475 |
| Least tuning, V_preset up to 1.25 V | 1.085 | 1.076 | 1.074 |
| LINE rise and fall, band 7 at V_preset (ps) | 50, 42 | 62, 55 | 41, 32 |
| REFBD rise (ps) | 67 | 79 | 59 |
| Ring and branch in band 7 at V_preset (mW) | 2.28 | 1.71 | 3.14 |

Two budgets are still missed. The largest step at tt_27c_1v80 and ff_m40c_1v89 is band 6 to band 7 (1.223 and 1.241), and band 4 to band 5 at the fast corner is 1.202. The legs step by 1.2 to 1.5 in current (10 to 60 units), which the old ring compressed to 1.15 to 1.19 with its fixed delay. The faster ring follows the current more closely, so the legs need steps nearer 1.19. Band 7 tunes ×1.293 down from V_preset at the slow corner, against ×1.30 (it was ×1.23 before). Both are in signoff/pending.

## Failures met on the way

- Buffering MUX off the ring alone gained nothing (791 against 789 MHz). The old output inverter drove its 33 fF in about 40 ps. The time was in the tristate (99 ps) and the two regenerator inverters.
- Seven inversions with the old stages gave 827 MHz. The larger regenerator input slowed stage 5 by about 50 ps.
- Putting the tristate's data devices next to its output gained about 40 MHz, but then REFBD couples straight into MUXB while the ring runs free, once a reference cycle at a fixed ring phase, and the ring's own LINE edge couples into MUXB in the injected cycle. Either would shift edges that the loop cannot see, so we kept the data devices at the rails.
- Tristates of 8/4 µm raised REFBD's load and slowed its edge, which moved the divider bench's FB against FBREF skew to −5.1 ps at ss_125c_1v71 (limit 5 ps), so they went back to 6/3 µm for 8 MHz less.
- A regenerator of 8/6 µm, with a strong LVT NMOS, matched LINE's rise to REFBD's better and gained 5 MHz, but the divider bench at ss_125c_1v71 then stopped in its post with no PFDRST rise at an arming. We kept 10/5 µm, which that bench passes.
- Stage current trades band 7 at the slow corner against band 0 at the fast corner. Band 0 is fully starved and follows the source current one for one, while band 7 gains less. Wider switches improve the ratio, because they add load that band 0 pays for in full and band 7 partly recovers in drive. With the final sizes the ratio is 967/479 = 2.02, against the 1.9 that the two limits need.
- The line bench with the whole divider in it took 423 CPU seconds at ss_125c_1v71, because the divider costs about four times the rest of the deck even with injection off. A deck may place only listed cells, so the bench carries copies of the divider's input gates at the sizes of its leaves. On band 7 at the slow corner, with 8/4 µm tristates, the copies gave 974.7 MHz where the whole divider gave 975.2 MHz.
- With three points a band the 0.55 V run must be long enough for a period 1.5 times the one before it (band 7 at the fast corner tunes ×1.48), or its measure fails and voids the run.

## Injection timing

The divider bench at ss_125c_1v71 (`signoff sim signoff/annularclock.toml divider --corner ss_125c_1v71`) gives a select delay of 244.2 ps (limit 250, 224.5 ps before), a narrowest MUX pulse of 578.7 ps, an FB against FBREF skew of −4.83 ps (limit ±5, +1.05 ps before), and REFBD margins of 169.2 and 311.7 ps. The skew moved because LINE's rise (62 ps in the line bench) is now sharper than REFBD's (79 ps). The select delay grew because the single regenerator passes more of stage 5's slow edge on to LINE's fall in band 5, where that bench runs. Both are close to their limits. At tt_27c_1v80 and ff_m40c_1v89 the same bench gives select delays of 175.3 and 137.7 ps, narrowest MUX pulses of 458.5 and 342.0 ps and skews of −2.74 and −1.80 ps, and every row of the divider bench holds at all three corners.

In the starved bands LINE's edges are slower than before. Band 0 at ff_m40c_1v89 and V_preset gives a LINE rise and fall of 106 and 84 ps in a scratch deck with the whole divider, against about 60 ps for REFBD, which may add offset at N = 4 that the sign detector does not see.

## CPU time

The line bench took 45, 67 and 85 CPU seconds at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89 (user plus system, `/usr/bin/time -v`, with other benches sharing the machine), against about 94 seconds at ss_125c_1v71 for the old bench with lighter loads and eight points a band.
