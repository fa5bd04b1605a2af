# Trim preset from the pump testbench

The first pump testbench drove the PFD from kit inverters, held VCTRL at 1.0 V at every corner and ran the pump at ICP = 3. At tt_27c_1v80 it found the detector's inputs balanced with FB 10.4 ps ahead of REF at code 16 and picked code 20, while the loop settled at 1.05 V with FB 11.4 ps after FBREF, so the preset made the injected-cycle error worse (9.5 ps before the trim write, 17.2 ps after). At ff_m40c_1v89 it picked an end code and the loop missed the 20 ps limit.

## Cause

The offset depends on where VCTRL sits against VPRESET. The pump steers its currents into VPRESET while UP and DN are low, so the steering nodes (mostly the drain of the 80-unit up source) jump by VPRESET − VCTRL at every pulse, and that charge lands on VCTRL. It is a fixed charge per cycle, so its share of the offset goes as 1/I_cp. We measured it with the testbench below at code 16, changing only the held VCTRL:

| Corner | Band, ICP | VCTRL (V) | FB − FBREF at balance (ps) | Injected-cycle error at balance (ps) |
|---|---|---|---|---|
| tt_27c_1v80 | 5, 3 | 1.00 | −11.2 | +14.4 |
| tt_27c_1v80 | 5, 3 | 1.05 | +7.7 | −4.3 |
| ff_m40c_1v89 | 4, 2 | 0.97 | −52.3 | +54.9 |
| ff_m40c_1v89 | 4, 2 | 1.05 | −12.7 | +15.4 |

Both corners give the same 15 fF when the change is turned into charge (19 ps at 40 µA for 50 mV, 40 ps at 30 µA for 80 mV). At 1.0 V the new path gives −11.2 ps against the old testbench's −10.4 ps, so the inverter edges of the old testbench cost only about 1 ps. The hold voltage was most of the error. The rest of the difference between the two columns is the mux, whose REFBD path is 4 to 9 ps faster than its LINE path.

## Fix

bench/pump.sp now measures the path that the loop closes. REFBD comes from ac_refbuf, and LINE from the band's starved stages at the lock voltage through the regenerator, driven by three ring cycles at 800 MHz around each reference edge. Both edges go into ac_ring_mux with its loads and into the matched ac_divider_and2 gates with the divider's other gates on LINE and REFBD. The PFD and the pump run at the loop's ICP with VCTRL held at its lock voltage, and an arming pulse on PFDRST comes before every comparison. For each code the testbench finds the LINE position where the net charge of one reference period is zero, and reads the injected-cycle error there from the MUX edges (the injected period against the 1.25 ns of the ring). The preset code is the one with the smallest error.

Band, ICP and lock voltage are those of the first loop at each signoff corner (5, 3, 1.05 V at tt; 7, 7, 1.00 V at ss; 4, 2, 0.97 V at ff), picked by the supply in the deck's first `.param` line. The loop bench replaces that line with its own values.

## Results

From `signoff sim signoff/annularclock.toml pump` at each corner, schematic with wire loads, no mismatch, with the pump whose dummy node was still VPRESET (the figures of the present pump are in the note on the trim step and the dummy node):

| Corner | Error at code 16 (ps) | Code | Error at code (ps) | Range (ps) | Largest step (ps) | Reset delay (ps) | CPU (min) |
|---|---|---|---|---|---|---|---|
| tt_27c_1v80 | −4.3 | 18 | +0.8 | −45.7 to +41.1 | 3.39 | 197 | 3.0 |
| ss_125c_1v71 | +5.1 | 14 | −1.6 | −47.7 to +55.4 | 4.20 | 236 | 2.6 |
| ff_m40c_1v89 | +54.9 | 0 | +20.2 | −34.6 to +47.0 | 3.50 | 176 | 3.6 |

The fast corner's offset is beyond the trim's reach, because its lock voltage is 80 mV below VPRESET and its pump current is the lowest. The steps are not yet linear (see the note on the trim and VPRESET).

## Check in the loop

The loop bench (`signoff sim signoff/annularclock.toml loop --corner tt_27c_1v80`, old divider, N = 8) was run twice with this testbench's code. With the VPRESET dummy node it took code 18, and the injected-cycle error went from 9.51 ps (mean −9.23 ps) before the trim write to 1.69 ps (mean −0.85 ps) after it, in 14.5 CPU minutes. With the buffered dummy node it took code 25, and the error went from 28.02 ps (mean −24.89 ps) to 2.07 ps (mean −2.0 ps), in 12.0 CPU minutes. The other corners were not run in the loop.
