# Trim step and the dummy node

The pump steers its up and down currents into a dummy node while UP and DN are low. That node was VPRESET, whose source has about 10 kΩ, so it carried the trim's imbalance. At ss_125c_1v71 (ICP = 7) the operating point gave VPRESET = 0.92 V at code 0 and 1.08 V at code 31. The steering nodes jump by the dummy node's distance from VCTRL at every pulse, and with their 15 fF (see the note on the trim preset) each code moved the offset by about 1 ps more than the trim itself. The pump testbench found steps of 2.3 to 4.2 ps at ss and 2.5 to 3.4 ps at tt_27c_1v80, with a range of −48 to +55 ps at ss, and +55 ps of offset at code 16 at ff_m40c_1v89, where the lock voltage is 80 mV below VPRESET.

## Fix

The dummy switches now go to their own node, VDUM, held at VCTRL by a five-transistor buffer (NMOS pair of 16/0.5 µm, PMOS mirror, 120 µA tail mirrored from IREF) with 0.8 pF of MIM on its output. VPRESET now only serves PRESET. The buffer leaves VDUM about 26 mV below VCTRL at code 0 at ss, where it must source the whole imbalance, so the steps still shrink at the lowest codes there.

With the dummy node fixed the step is close to the UP pulse's current-time over the unit count, and its spread over corners is that of the reset delay. With the PFD's reset resistor at 7 µm the steps were 2.2 ps at ss and 1.5 ps at ff, which is 1.5 to 1 and leaves no unit count that meets both 3 ps at ss and 30 ps of range at ff. The resistor is now 16 µm long, so the poly RC, which is slower when cold, sets more of the delay. The up diode and source are 110 units, so a trim unit is 1/110 of I_cp.

The code order was reversed at the same time. Codes above 16 add up-source units and codes below 16 add up-diode units, so a higher code gives more up current and the loop settles with the ring's edge earlier, as the controller's calibration expects.

## Results

From `signoff sim signoff/annularclock.toml pump --samples 0` at each corner, schematic with wire loads:

| Corner | Reset delay (ps) | Largest step (ps) | Range (ps) | Error at code 16 (ps) | Code | Error at code (ps) |
|---|---|---|---|---|---|---|
| tt_27c_1v80 | 317 | 3.06 | −46.1 to +36.7 | −22.8 | 25 | +0.7 |
| ss_125c_1v71 | 362 | 2.90 | −38.3 to +40.5 | −11.7 | 20 | +0.6 |
| ff_m40c_1v89 | 263 | 2.95 | −41.3 to +29.9 | −13.0 | 22 | +0.6 |

The largest step at tt misses 3 ps by one step of 3.06 ps, against about 2.9 ps for its neighbours, and the positive range at ff misses 30 ps by 0.05 ps. Both rows stay open. The steps below code 16 are about 15 % larger than those above it at tt, because at code 16 FB arrives 26 ps after FBREF and the source-side codes only reach the linear side of the detector after code 25. The reset delay is now longer than the 150 to 225 ps first planned for the PFD, which costs some extra pump noise and no dead zone.
