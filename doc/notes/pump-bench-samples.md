# Pump bench time under mismatch

In the whole run of 2026-12-22 (clean clone of commit 61826c0), all eleven pump runs were stopped by their 10-minute time-out: three corners and eight mismatch samples. Every trim row and pump_offset_mismatch were left without a value. The deck runs code 16 twice and then every other code, 33 transients in all. On its own, with a few other benches running, the typical corner took 7.5 minutes. With eight benches at once it went past 10.

The mismatch row needs only the offset after the trim search, not the whole sweep. The deck now reads the samples' own switch from the header through `.csparam search_only = {MC_MM_SWITCH}`. Under mismatch it runs code 16 and then walks away from it towards the change of sign, as the controller's calibration does, stopping at the first code past it. Codes that are not run keep an offset of 1e6 ps, so they are never the best. The range and step figures are printed only from the full sweep at the corners. The loop bench runs the same deck with search_only set to 1, because it needs only the code.

With `signoff sim ... pump --corner tt_27c_1v80 --samples 2`, the corner took 503 s and the two samples 287 and 232 s, all with other benches running. pump_offset_mismatch read 0.06 and 0.33 ps. The loop bench's search at tt_27c_1v80 took 2 minutes 44 seconds (8 codes, code 22 as before) instead of about 7.5 minutes. The pump bench's time-out is now 20 minutes.

The bench was rebuilt later around one comparison a run from each code's own operating point, and its samples search over the codes by secant steps (note on the pump bench time). The figures above belong to the old deck.
