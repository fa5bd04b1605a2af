# annularclock

annularclock is a multiplying DLL on SKY130 at 1.8 V that clocks a wide memory PHY. It multiplies a 100 MHz reference by N = 4 to 8, giving 400 to 800 MHz. A five-stage current-starved delay line is closed into a ring by an injection mux, and once every N ring cycles the reference edge replaces the ring's edge, so the ring's jitter cannot accumulate past one reference period.

```
REF_IN ─► ac_refbuf ─► REFB ──────────────┬──────────────► FBREF ─► ac_pfd ─► UP/DN ─► ac_cpump ─► VCTRL
                                          │                                    ▲                 │
                 ┌────────────────────────┴─────┐                               │ ICP, TRIM,      ▼
                 │ ac_ring: mux ─► 5 starved     │◄───────── VCTRL ─────────────┘ PRESET       ac_loopcap
                 │ stages ─► regenerator ─► LINE │                                               (MIM)
                 └──────┬───────────▲────────────┘     ac_bias ─► IREF, VPRESET ─► ac_cpump
                        │ MUX, LINE │ SEL
                        ▼           │
                 ac_divider: TSPC count of MUX, select logic, FB = LINE·SEL, PFDRST, DIV, REFLOST
                        │
                 MUX ─► ac_outbuf ─► CLK_OUT (200 fF)
```

The PFD compares the reference edge with the ring edge that the injection replaced, so it sees the period error of the last N ring cycles, e = N·T_vco − T_ref. The tuning loop is first order and one MIM capacitor with no resistor is a stable filter. Each reference cycle the error shrinks by (1 − a), with a = T_ref·S·I_cp/C, where S is the ring's fractional tuning slope at the lock point.

## Results

The transistor figures below come from whole runs of `signoff run signoff/annularclock.toml` on 2026-12-22 (through .ci/run on a clean clone), at its three corners, made before the divider, pump, sign detector and controller of the current tree were merged. The loop rows of that table are from the earlier loop bench and are to be replaced by the figures of a whole run of this tree. Every figure is from schematic netlists of kit transistors, with junction areas and estimated wire loads. No layout is drawn or extracted yet.

| Row | Limit | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | Run |
|---|---|---|---|---|---|
| Lowest frequency of band 0 (MHz) | at most 400 | 238.9 | 210.9 | 284.5 | line bench, schematic |
| Highest frequency of band 7 (MHz) | at least 800 | 1162.9 | 871.9 | 1524.3 | line bench, schematic |
| Least overlap of adjacent bands (%) | at least 10 | 22.6 | 17.7 | 24.4 | line bench, schematic |
| Phase error in lock, last 16 cycles (ps) | at most 50 | 18.3 | 14.1 | 21.2 | loop bench, schematic |
| Injected-cycle error after trim (ps) | at most 20 | 17.2 | 16.4 | 21.8 (missed) | loop bench, schematic |
| Injected-cycle error before trim (ps) | reported | 9.5 | 11.9 | 34.4 | loop bench, schematic |
| Reference spur (dBc) | at most −35 | −39.2 | −41.8 | −38.8 | loop bench, schematic |
| Power in lock (mW) | at most 8 at typical | 3.14 | | | loop bench, schematic |
| Static offset after trim search, 8 mismatch samples (ps) | at most 20 | 0.93 worst | | | pump bench, schematic |
| Output duty cycle, 10 mismatch samples (%) | 45 to 55 (stretch) | 50.4 to 51.8 | | | buffer bench, schematic |
| Lock time from reset, N = 4 to 8 (us) | at most 8 | 4.21 to 4.29 | cal_fail at N = 8 | | model bench, `signoff sim` at tt_27c_1v80 on 2026-12-22 (ss from the bench's own earlier run) |
| Closed-loop bandwidth, N = 4 to 8 (MHz) | 1 to 10 | 2.26 to 2.82 | | | model bench, `signoff sim` at tt_27c_1v80 on 2026-12-22 |
| Random jitter, model agreement | | not run | not run | not run | no jitter budget yet; the loop bench's step comparison has not been read back from a whole run |
| Period jitter with supply ripple (ps) | at most 15 (stretch) | not run | not run | not run | no ripple bench yet |

Rows of our own, from the architecture's budgets and the design review:

| Row | Limit | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | Run |
|---|---|---|---|---|---|
| VPRESET settling, 64 cycles after EN (mV) | at most 3 | 0.0 | 0.0 | 0.0 | bias bench |
| REFB rise and fall into its loads (ps) | at most 100 | 51 / 50 | 64 / 67 | 42 / 40 | buffer bench |
| Largest trim step (ps) | at most 3 | 3.2 (missed) | 3.9 (missed) | 2.8 | pump bench |
| Trim range (ps) | ±30 | −43 to +39 | −53 to +52 | −36 to +31 | pump bench |
| UP left after the arming pulse (V) | at most 0.2 | 0.0 | 0.0 | 0.0 | pfd bench |
| DN minus UP for a ring 200 ps fast after a stale UP (ps) | at least 150 | 208 | 210 | 208 | pfd bench |
| Select delay, LINE falling to SEL (ps) | at most 250 | 165 | 220 | 128 | divider bench |
| SEL timeout (ns) | 3 to 6 | 4.70 | 6.81 (missed) | 3.31 | divider bench |
| FB against FBREF skew (ps) | at most 5 | 6.3 (missed) | 8.1 (missed) | 2.3 | divider bench |
| Narrowest MUX pulse (ps) | at least 300 | 602 | 750 | 482 | divider bench |

The loop bench picked band 5 at the typical corner, band 7 at the slow one and band 4 at the fast one, and locked at VCTRL of 1.05, 1.00 and 0.97 V. Two whole runs were made, with the same circuits, and they gave the same figures wherever both finished. Two runs did not finish in either. The slow-corner divider run failed to converge in the first (fixed with `.option rshunt`) and reached its 25-minute time-out in the second. Its figures above come from the divider bench run on its own. The fast-corner loop reached its 50-minute time-out in the second run, so its figures come from the first. Both time-outs have since been raised (divider 60 minutes, loop 110 minutes), and no whole run has been made since.

The lock transient at the typical corner (doc/plots/lock.png) starts with VCTRL 30 mV above its lock value and the first armed injection 3 ns early. VCTRL first jumps by 0.15 V, because UP pumps from the PFD's release until the first arming, and the error then shrinks by about 13 % a reference cycle (a = 0.16 from the measured slope). The tuning curves of the eight bands are in doc/plots/tuning.png.

![Lock at the typical corner](doc/plots/lock.png)

What has not been run or built is listed in signoff/pending, which CI prints on every run. The design review and the cases it covers are in doc/design_review.rst, and each design failure met so far has a note in doc/notes/.

## Blocks

| Block | Kind | Source |
|---|---|---|
| ac_refbuf | two inverters | xschem/ac_refbuf.sch |
| ac_ring | five starved stages, band mirrors, injection mux, LINE regenerator | spice/ac_ring.spice over xschem/ac_ring_*.sch |
| ac_divider | TSPC counter modulo N, select logic, SEL timeout, REFB watchdog | spice/ac_divider.spice over xschem/ac_divider_*.sch |
| ac_pfd | tri-state PFD with a resistive reset delay and a held WIDE flag | xschem/ac_pfd.sch |
| ac_cpump | current-steering pump with its dummy branch, ICP and TRIM decode, PRESET switch | xschem/ac_cpump.sch |
| ac_loopcap | one cap_mim_m3_1, 28 by 28 um (1.6 pF) | xschem/ac_loopcap.sch |
| ac_bias | res_high_po beta multiplier with start-up, IREF and VPRESET | xschem/ac_bias.sch |
| ac_outbuf | tapered inverter chain into 200 fF | xschem/ac_outbuf.sch |

The top level with its wire loads is spice/annularclock.spice. Benches are bench/*.sp, and the loop bench is scripts/loop_bench.py. The behavioural stand-ins under bench/behavioural/ were used to close the loop before the transistor blocks existed, and no signoff row uses them.

## Tools

The project needs the machine's `signoff` command, which is its sign-off. Only a `SIGNOFF PASS` verdict is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. It also needs ngspice, xschem and the sky130A PDK under `$PDK_ROOT`.

## Commands

```
make lock-tt    # the locked loop and the tuning curves at tt_27c_1v80, with doc/plots/*.png
make test       # the tests, as CI runs them: pytest, then signoff run on every configuration
```

`make behavioural` runs the closed loop on the behavioural stand-ins.
