# The transistor loop bench

scripts/loop_bench.py is run by signoff as the bench loop, once a corner. Every analog block is the transistor schematic that signoff hands it in `$SIGNOFF_NETLIST`, placed in the top level spice/annularclock.spice with its estimated wire loads. REF_IN and INJ_EN come from kit buffer cells (sky130_fd_sc_hd__buf_2), and CLK_OUT drives 200 fF.

The bench works in four steps, all at the corner's own models and supply:

1. The ring runs free in the whole top level with VCTRL forced and injection off. Each band is read at 1.05 V, and the lowest band at or above 800 MHz is taken, as the band search would take it.
2. That band is swept from 0.55 to 1.25 V. The lock voltage is interpolated at 800 MHz, and the slope there gives S. ICP is chosen for a = T_ref·S·I_cp/C = 0.17 with the 1.6 pF loop capacitor.
3. The pump bench's own trim search (bench/pump.sp) is run on the same netlist, and its best code is kept.
4. The closed loop runs for 80 reference cycles at N = 8, starting with VCTRL 30 mV above its lock value and TRIM = 16. INJ_EN rises 0.3 ns after the second REFB edge, as the controller's flop would give it. TRIM is written to the searched code after cycle 48.

The figures are read from the waveforms by scripts/edges.py, scripts/spectrum.py and scripts/power.py. lock_error_ps is the largest |FB − FBREF| over the last 16 reference cycles, and the bench fails if fewer than 16 armed injections fall there. inj_error_untrimmed_ps is the worst injected-cycle period error over the 16 cycles before the trim write, and inj_error_ps the same over the last 16 cycles. spur_dbc comes from CLK_OUT over the last 16 reference periods, and power_mw from the supply current over the same window.

The reference runs at a fixed phase, so the first armed comparison lands wherever the free-running ring happens to be. At the typical corner that was 1.1 to 3 ns early, far more than the 200 ps start error the bench is meant to apply. An attempt to set the first error to 200 ps by moving the reference train did not hold, because moving it changes which ring cycle arms first and how long UP pumps before that. The bench prints the first error as start_error_ps.

## CPU time

CPU_TIME_TABLE
