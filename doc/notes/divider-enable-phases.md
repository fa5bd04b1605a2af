# INJ_EN dropped near lock

The divider bench used to raise INJ_EN once at the start, with REFB not yet running, and drop it only after its last case. Design review R6 asks for the enable to be toggled at several phases against a running REFB. The main run now ends with five reference edges with the ring 3 % fast, so that each arming waits about 150 ps for REFBD as close to lock. INJ_EN drops four times, in the cycle after the last late-reference case and the three after it. It falls at 0.14, 0.39, 0.64 and 0.93 of the reference period after REFB and rises at 0.27, 0.52, 0.77 and 1.07, so its eight edges lie at eight phases across the period (the post script prints the first and last as enable_phase_min and enable_phase_max). The controller drives INJ_EN from REFB, so a real enable comes at one phase of REFB but at any phase of the ring before the first injection. The drops are placed against REFB, and the ring, which runs free while its armings are dropped, drifts through them at 0.3 ns a cycle.

Because the rise is retimed at the first LINE fall after the wrap, only the first fall in a count cycle acts at once. The first three drops fall after that retiming point and before the arming flag is registered, so each cancels the next injection and the ring runs free. The fourth falls 0.72 ns before REFB, while SEL is armed and waiting, so that injection goes ahead with the PFD held. Its rise comes 0.72 ns after REFB, before the retiming point, so the next arming is made and its end releases the PFD. The arming after that finds no REFB and times out with the PFD free, which is the case of the row pfdrst_at_timeout.

The cases fold into the existing rows: mux_no_runt over every MUX pulse of the run, no_false_reflost over every REFLOST edge, and pfd_held over every release of the PFD. No release came before the end of an armed injection, no REFLOST rose and the narrowest MUX pulse of the run came from the late-reference cases, at every corner. Only the first drop finds the PFD free (it holds it from then on), and PFDRST rises 0.85, 1.10 and 0.64 ns after that INJ_EN fall at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89, through ENR's and the release flop's clears (`signoff sim signoff/annularclock.toml divider` on 2026-12-23). No comparison is under way at that phase, but a drop during one would be cut short only that late.

Adding the drops showed that at ff_m40c_1v89 the first arming and the one after it both wait nearly the SEL timeout (3.23 ns there) and leave the PFD held. The normal arming was therefore moved from the third to the fourth reference edge, the third and fourth coming with the ring 3 % fast.
