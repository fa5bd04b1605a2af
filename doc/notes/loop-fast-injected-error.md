# Injected-cycle error at the fast corner

In the whole run of commit 4c5e213 the loop bench read an injected-cycle error of 20.39 ps at ff_m40c_1v89 after the trim write (29.53 ps before it), against 6.58 ps at tt_27c_1v80 and 4.16 ps at ss_125c_1v71. The trim code there is 21, from the pump bench's search at the loop's lock point (band 4, ICP 2, 0.941 V), where the pump bench puts the injected-cycle error at −0.43 ps.

## Both benches measure the same path

We read the waveforms of the loop bench's folder at ff_m40c_1v89 in a clone at commit a16e643, run on 2026-12-23 (20.46 ps worst and −12.06 ps mean over the 16 cycles before the phase step, trim code 21). For each armed injection a short script took the error as the pump bench takes it: REFBD to MUX, less LINE to MUX in the free-running cycles (85.3 ps, 1.7 ps rms), less LINE's lead over REFBD at the mux. Over those 16 cycles this reads 1.4 ps less negative than the loop's own figure on average, with 0.5 ps rms between the two, so the paths agree. What differs is where the loop settles:

| Corner | LINE after REFBD at the mux, mean (ps) | Cycle to cycle rms (ps) | Range (ps) |
|---|---|---|---|
| tt_27c_1v80 | −0.5 | 3.4 | |
| ss_125c_1v71 | 0.2 | 1.1 | |
| ff_m40c_1v89 | 12.0 | 5.1 | 2.8 to 21.1 |

The tt and ss rows come from the same clone's loop folders. At tt and ss the loop locks where the pump bench's code puts LINE on REFBD. At ff it sits 12 ps off on average and wanders by 5 ps rms, and the worst of the 16 cycles sets the figure.

## Integration error in the loop

The loop bench integrates at ngspice's default tolerances (reltol=1e-3, trtol=7) with KLU and device bypass. The pump's net charge in one comparison is a small difference of large switching charges, which is why the pump bench holds trtol=1 and reltol=1e-4 or tighter. We ran the pump bench's search at ff_m40c_1v89 outside signoff, on its deck of commit 3b1a599 with the loop's options (and its maximum step of 20 ps), at the same lock point:

| Options | Charge at one code against LINE | Code 16 | Code found |
|---|---|---|---|
| pump bench (trtol=1, reltol=1e-4), the loop bench's own search in that folder | follows LINE | −10.29 ps | 21, −0.43 ps |
| loop bench (KLU, bypass, defaults) | −30 to −35 fC with LINE anywhere from −19 to +186 ps, no balance | | none |
| loop bench without bypass | scatters by 3 to 11 ps of LINE | +5.54 ps | 15, +4.70 ps (code 14 read −18.08 ps) |

The same deck at tt_27c_1v80 with the loop's options and no bypass read code 16 at −20.96 ps against −20.41 at the bench's tolerance, but codes 24 and 28 at −3.12 and +16.85 ps against −1.02 and +8.33, and code 26 found no balance in 14 runs. The error is there at every corner, and how far it moves the loop's lock depends on where it falls near the loop's own code.

So at the fast corner the transistor loop balances its pump partly on its own integration error, which moves each comparison by several picoseconds. A charge error of that size, filtered by a first-order loop with a ≈ 0.2, gives the 5 ps rms wander seen above.

## The loop with the resized trim units

Integrating the pump's charge at the pump bench's tolerances in the loop bench would cost about four times its CPU time (note on the model's lock voltage and gain), and that script is not changed here.

With the trim units of the fourth attempt (note on the trim attempts), `signoff sim signoff/annularclock.toml loop --corner ff_m40c_1v89` on commit e564d83 (2026-12-23, 13.8 CPU minutes with the cores shared) chose trim code 20, where the pump bench puts the error at −0.88 ps. The loop read 21.89 ps after the trim write (−15.49 ps mean) and 36.56 ps before it. LINE trailed REFBD at the mux by 14.7 ps on average over the 16 cycles before the phase step (2.8 ps rms, 9.8 to 20.6 ps), and the pump bench's way of reading the error again agreed with the loop's within 0.6 ps. The row stays in signoff/pending.

## The loop at tight tolerances

To test the cause, the loop deck of that run was rerun by hand with trtol=1 and reltol=1e-4, KLU without device bypass, trim code 20 from the start, and a stop at 380 ns (36 reference cycles). It took 1783 CPU seconds with the cores shared. The deck was made for this note and is not kept. The loop settled by cycle 20 and then held LINE 8.2 ps after REFBD at the mux (0.24 ps rms over cycles 20 to 35, FB 9.5 ps after FBREF), with an injected-cycle error of −8.7 ps on average and 8.9 ps at worst. So the wander and about half of the offset were the integration error, and at these tolerances the fast corner meets 20 ps with the pump bench's code.

About 8 ps remain between where the loop settles and where the pump bench balances the same code (FB 1.5 ps after FBREF). That is about 0.28 fC a reference cycle, or three trim codes. It is not charge after the bench's window: the search with each run stopped 9 ns after REFBD instead of 1 ns found code 20 again, at −0.86 ps against −0.88. Nor is it the arming: the bench holds PFDRST high from the start, while in the loop the PFD sits idle and PFDRST pulses at the arming, and a search with PFDRST released early, pulsed 60 to 280 ps after the arming and integrated from before the pulse found code 20 at −0.94 ps. These searches, and the one below, took about 20 CPU seconds each on the loop folder's pump deck and were not kept. The edges into the PFD are the same in both (FB and FBREF rise in 32.2 ps from 20 to 80 % in the bench and in the loop).

The difference is SEL's fall. FB is LINE gated by SEL, and the divider drops SEL once LINE and REFB are both high, 195 ps after REFBD at ff in the tight run (the model bench's sel_clear_ps reads 182, 254 and 349 ps at ff, tt and ss). The pump bench drops SEL from a source about 0.4 ns after REFBD. At ff the PFD's reset pulse (259 ps) is still running when the divider ends FB, and the PFD is sensitive to that: the same search with SEL's source moved 0.2 ns earlier (SEL falling 245 ps after REFBD) read code 16 at −16.11 ps instead of −9.77 and chose code 23 (+1.07 ps) instead of 20. That accounts for about 6 of the 8 ps, and the rest is likely the last 50 ps of SEL's timing. At tt and ss SEL falls near or after the end of the reset pulse (310 and 352 ps), which fits the loop agreeing with the bench there within 1.5 ps.

## Fix

The pump bench must end FB as the divider does, and its codes then need the loop at all three corners again. It now takes SEL, FB, FBREF and PFDRST from the divider's own cells, and its SEL falls 185 ps after REFBD at ff. That moved the fast corner's balance at code 16 by 7.5 ps and its code from 19 to 23 (note on the pump bench on the divider's cells, which also has the loop's figures with the new codes).

## A trial with the divider's own SEL latch

On 2026-12-23 the pump bench's SEL source was replaced in a working copy by the divider's own latch (ac_divider_latch), set by a pulse on SETN at the arming and cleared by the bench's AOI of LINE and REFBD, with the AOI's third input clearing it at the start, as the timeout does in the divider. `signoff sim signoff/annularclock.toml pump --corner ff_m40c_1v89` on that copy of commit f6eff31 read a trim step of 2.07 ps, but a trim range of only −22.1 to +25.8 ps (offsets of −27.0 ps at code 0, −4.9 ps at code 16 and +20.8 ps at code 31), against −34.1 to +34.3 ps with the source in the whole run of commit f6eff31. So a SEL that falls as the divider's does leaves less of the trim's charge in the comparison at the fast corner, and trim_range_high and trim_range_low may be flattered there by the bench. A rerun of that copy's deck with SEL's fall measured (ngspice by hand in a scratch folder, the same day) put it 131 to 146 ps after REFBD over the searched codes, while the divider in the loop dropped SEL about 195 ps after REFBD at ff_m40c_1v89 (the tight run above). The copy leaves SELN and the timeout gate off the latch and the divider's wire loads off SEL, CLRN and SELN, so its SEL falls about 50 ps early, and the loop's real trim range at ff lies between the two readings. The change was not kept, because the bench had to drop SEL within a few picoseconds of the divider first. With the divider's whole select path the fast corner reads −36.7 to +34.4 ps, so the range that the trial read was the trial's own.
