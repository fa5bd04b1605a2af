# The loop's two runs in CI

With the recovery divider the whole transistor loop took 51.0 CPU minutes at tt_27c_1v80 (`signoff sim` on commit b074d98, note on the time of each bench), well over the 30 minutes a corner above which the specification lets two runs take its place. CI now runs those two, and the whole loop stays a make target, `make loop-whole CORNER=...`, which sets LOOP_RUN=whole for scripts/loop_bench.py.

## Settling run

The PFD, pump, loop capacitor, bias, reference buffer and the ring's control branch are the transistor cells, and the ring and divider are bench/behavioural/ac_ring_fitted.spice. That file holds the real-number model's ring equations on B-sources. PH counts the ring's half periods at the band's tuning curve for the stages' bias, which trails VCTRL through the mirror gate's lag. LINE's compared rise comes 2N half periods after MUX takes REFBD's edge, less LINE's own lead on MUX. The tuning table, the lag, LINE's lead and REFBD's delay to MUX are this corner's, from the model bench's decks on the same netlist. FB comes from the fitted LINE through the divider's AND gate, matched to FBREF's, and the PFD is held until the first injection.

The run keeps the whole loop's schedule: 80 reference cycles from VCTRL 30 mV fast with trim code 16, the searched code written after cycle 38, and a 100 ps reference step at cycle 70. It gives VCTRL's extremes, the three windows' drifts, the untrimmed injected-cycle error and the step comparison with the model. It fails if an arming would have been refused (ARMF after REFB's rise), because the fitted divider injects every REFBD edge, and if a compared edge came after the fitted ring's clear, which would hide a late ring.

## Ten transistor cycles

The start run finds the first arming with VCTRL at the model's lock voltage. A run with VCTRL held there gives the transistors' injected-cycle error over three compared cycles, of which the first is left out because it still carries the re-phase's wait at the mux. The transistors' own lock point is where that error equals the pump bench's static offset at the searched trim code, found with the model's S (the error grows by T_ref·S a volt). From there, with the trim code preset, the whole loop on transistors runs ten compared cycles after the re-phase at enable, with the reference stepped 100 ps late at the eighth.

The first seven compared cycles give lock_error_ps, inj_error_ps, inj_error_mean_ps, spur_dbc, power_mw and VCTRL in lock. count_errors counts the cycles in which MUX does not rise exactly N times between injected edges (row loop_count), and step_correction_ps is the error of the cycle after the step, in the sign that undoes the step (row loop_step_correction, at least 1 ps). A missing compared cycle fails the run, so a refused first arming fails it too.

## Failures on the way

- Braces in a B-source expression are replaced by their value without parentheses, so `x / {2 * f * t}` divided by 2 and multiplied by the rest. The fitted LINE never got past half the supply. The expressions now use the parameters by name inside parentheses.
- Clearing PH at REFBD's rise killed a compared edge still on its way through the stages. LINE then rose at the clear whenever the ring was late, so the PFD never saw a late edge and the loop settled at a = 0.067 against 0.23, with the step comparison at 168 %. The clear now ends where MUX takes REFBD's edge, and the run fails if a compared edge comes after its start.
- A clear timed from REFBD through ideal delay lines was 20 ps wide and the solver stepped over it, which left PH partly charged. The clear is now a PWL source whose times come from the reference source, so they are breakpoints, and REFBD's delay is measured first on the reference path alone.
- The first ten-cycle run started where the transistors' FB − FBREF equals the settling run's settled value (5.93 ps at tt_27c_1v80). That start was 0.7 mV low, the cycles drifted from 5.7 to 2.7 ps and the mean injected-cycle error read −5.13 ps. The fitted LINE edge is not the regenerator's, so the settled phase error does not carry over to the transistors to the picosecond. The start now comes from the pump bench's offset in injected-cycle terms, which the held run measures the same way.

## First figures

The two runs were first made by calling the bench's own functions on the loop bench folders of the whole-loop runs at each corner (netlist, model parameters, band, pump code and trim code of commits b074d98 and e9f630a), three corners at once on 8 cores, 2026-12-24. The whole loop's figures are those of commit e9f630a (note on the loop bench with the recovery divider).

| Figure | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 |
|---|---|---|---|
| Settling run: untrimmed, locked, step-base drift (ps) | 0.03, −0.09, 0.05 | 0.00, −0.00, 0.00 | 0.03, 0.00, −0.00 |
| Settling run: inj_error_untrimmed_ps (whole loop) | 14.19 (15.08) | 16.12 (21.60) | 7.79 (5.78) |
| Settling run: step_error_pct | 11.14 | 11.95 | 12.36 |
| Settling run: VCTRL lowest and highest (V) | 0.8807, 0.9117 | 0.9248, 0.9553 | 0.8428, 0.8742 |
| Own lock point less the model's (mV) | −0.3 | 2.3 | 0.1 |
| Ten cycles: lock_error_ps (whole loop) | 2.10 (1.72) | 5.17 (3.84) | 4.19 (1.48) |
| Ten cycles: inj_error_ps | 2.35 | 2.46 | 5.81 |
| Ten cycles: inj_error_mean_ps (whole loop) | −1.26 (−1.72) | 1.43 (0.29) | 1.13 (0.28) |
| Ten cycles: drift of the injected-cycle error (ps) | −0.24 | 1.57 | 0.20 |
| Ten cycles: spur_dbc (whole loop) | −55.43 (−53.27) | −45.72 (−44.45) | −53.04 (−57.22) |
| Ten cycles: power_mw (whole loop) | 4.299 (4.295) | 4.256 (4.255) | 4.594 (4.591) |
| Ten cycles: count_errors; step_correction_ps | 0; 15.62 | 0; 19.82 | 0; 20.74 |
| CPU seconds of the settling run; of the three transistor runs | 188; 585 | 136; 456 | 163; 616 |

The first compared cycle after the re-phase carries 1.0 to 4.4 ps more injected-cycle error than the next ones (held run), which sets inj_error_ps at ff_m40c_1v89. The fitted ring's injected-cycle error is not the transistors' to within a few picoseconds, so inj_error_untrimmed is reported from the settling run and the settled offset is read on transistors.

## The whole loop as a make target

`make loop-whole CORNER=tt_27c_1v80` on commit 1d77d21 (2026-12-24, beside the whole CI run) met every row of the specification and of our own that the whole loop measures, with the figures of commit e9f630a to the last digit: lock_error_ps 1.72, inj_error_ps 2.40, inj_error_mean_ps −1.72, spur_dbc −53.27, power_mw 4.295, step_error_pct 7.18. It took 2685.5 s of user time. Its rows loop_count and loop_step_correction read "not measured", because the whole loop did not print them, and `make` failed on that. The whole loop now prints both as well: on that run's waveforms, every one of the 31 settled cycles before the step counts 8 MUX edges and the correction after the step is 16.73 ps (read with the bench's own functions, the bench itself not rerun).
