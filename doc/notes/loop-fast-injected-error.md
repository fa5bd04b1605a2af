# Injected-cycle error at the fast corner

In the whole run of commit 4c5e213 the loop bench read an injected-cycle error of 20.39 ps at ff_m40c_1v89 after the trim write (29.53 ps before it), against 6.58 ps at tt_27c_1v80 and 4.16 ps at ss_125c_1v71. The trim code there is 21, from the pump bench's search at the loop's lock point (band 4, ICP 2, 0.941 V), where the pump bench puts the injected-cycle error at −0.43 ps.

## Both benches measure the same path

We read the waveforms of the loop bench's folder at ff_m40c_1v89 in a clone at commit a16e643, run on 2026-12-23 (20.46 ps worst and −12.06 ps mean over the 16 cycles before the phase step, trim code 21). For each armed injection a short script took the error as the pump bench takes it: REFBD to MUX, less LINE to MUX in the free-running cycles (85.3 ps, 1.7 ps rms), less LINE's lead over REFBD at the mux. Over those 16 cycles this reads 1.4 ps less negative than the loop's own figure on average, with 0.5 ps rms between the two, so the paths agree. What differs is where the loop settles:

| Corner | LINE after REFBD at the mux, mean (ps) | Cycle to cycle rms (ps) | Range (ps) |
|---|---|---|---|
| tt_27c_1v80 | −0.5 | 3.4 | |
| ss_125c_1v71 | 0.2 | 1.1 | |
| ff_m40c_1v89 | 12.0 | 5.1 | 2.8 to 21.1 |

At tt and ss the loop locks where the pump bench's code puts LINE on REFBD. At ff it sits 12 ps off on average and wanders by 5 ps rms, and the worst of the 16 cycles sets the figure.

## Cause

The loop bench integrates at ngspice's default tolerances (reltol=1e-3, trtol=7) with KLU and device bypass. The pump's net charge in one comparison is a small difference of large switching charges, which is why the pump bench holds trtol=1 and reltol=1e-4 or tighter. We ran the pump bench's search at ff_m40c_1v89 outside signoff, on its deck with the loop's options, at the same lock point:

| Options | Charge at one code against LINE | Code 16 | Code found |
|---|---|---|---|
| pump bench (trtol=1, reltol=1e-4) | follows LINE | −10.29 ps | 21, −0.43 ps |
| loop bench (KLU, bypass, defaults) | −30.0 fC at LINE 100 ps apart, no balance | | none |
| loop bench without bypass | scatters by 3 to 11 ps of LINE | +5.54 ps | 15, +4.70 ps (code 14 read −18.08 ps) |

So at the fast corner the transistor loop balances its pump on its own integration error, which is about 10 ps of skew on average and several picoseconds from one comparison to the next. A charge error of that size, filtered by a first-order loop with a ≈ 0.2, gives the 5 ps rms wander seen above.

## What follows

The pump bench's code stays, because it is the code that the schematic's devices need. The fix is in the loop bench, whose transient must integrate the pump's charge at the pump bench's tolerances (the note on the model's lock voltage and gain puts that at about four times the CPU time). That script is not changed here, so the loop was not rerun, and the row stays in signoff/pending.
