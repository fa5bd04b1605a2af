# Pump search at the lock point of N = 4

The loop bench, run outside CI at N = 4 and tt_27c_1v80, chose band 1 and locked at 0.944 V. The pump bench's search at that lock point stopped with `measure wdn: out of interval`, so there was no preset code for N = 4.

## Cause

The bench placed the LINE source 450 ps ahead of where it wanted LINE, a delay taken from band 5 at 1.05 V. Through band 1 at 0.944 V the five starved stages take about 1.16 ns, so LINE rose about 0.7 ns late, after SEL had fallen. FB never rose, DN was never set, and the measure of its width had nothing to find. Its ring cycles were also 1.25 ns apart at every N, which the slow band only just passes.

## Fix

Each lock point now starts with a calibration run with SEL low. It measures REFBD's edge, the delays from the LINE source to LINE's rise and fall, and LINE through the mux. The reference moves later when a slow band would need the LINE source before the start, and the arming pulse on PFDRST and SEL's rise follow LINE's fall half a ring period (10 ns/N) before the compared edge, as the divider gives them. Every run then measures where LINE actually landed, and the next run is placed from that. A code that has not balanced within 8 runs stops the bench with an error, so the rows fail instead of printing a wrong code.

The lock point of N = 4 (band 1, ICP 2 from the controller's table, 0.944 V) sits in the bench's `.param` line next to the loop's lock point of N = 8, and the typical corner searches both. The row trim_search_n4 fails when that search finds no change of sign (the bench prints -1) or cannot run.

## Results

`signoff sim signoff/annularclock.toml pump --corner tt_27c_1v80 --samples 0` on 2026-12-23, with the first loop's pump, gave an offset of −18.6 ps at code 16 and code 24 with 0.02 ps at the lock point of N = 4. LINE trailed its source by 1.16 ns there, against 0.61 ns in band 6 at 0.862 V.

Two lock points at the ends of the tuning range were searched at tt_27c_1v80 outside signoff, on the deck of the run folder of commit 42154c1 with its `.param` line edited and search_only set. Band 0 at 0.60 V with N = 4 (LINE 1.91 ns after its source) found code 15 with 1.89 ps, and band 7 at 1.25 V with N = 8 found code 28 with 0.28 ps.
