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

The figures below come from one whole run of `signoff run signoff/annularclock.toml` on 2026-12-23, through .ci/run on a clean clone of commit 4c5e213 (named "the whole run" below). Every transistor figure is from schematic netlists of kit transistors, with junction areas and estimated wire loads. No layout is drawn or extracted yet. Only SIGNOFF PASS is signed off: this tree ends SIGNOFF OPEN, and each row it misses stands in signoff/pending with its reason.

| Row | Limit | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | Source |
|---|---|---|---|---|---|
| Lowest frequency of band 0 (MHz) | at most 400 | 216.5 | 187.5 | 265.6 | line bench |
| Highest frequency of band 7 (MHz) | at least 800 | 1356.2 | 1031.3 | 1780.2 | line bench |
| Least overlap of adjacent bands (%) | at least 10 | 28.1 | 23.1 | 29.1 | line bench |
| Lock from reset, N = 4 to 8 (us) | at most 8 | 4.16 to 4.31 | 4.19 to 4.33 | 4.19 to 4.27 | model bench |
| Closed-loop bandwidth, N = 4 to 8 (MHz) | 1 to 10 | 2.13 to 3.93 | 2.74 to 3.59 | 2.19 to 3.70 | model bench |
| Phase error in lock, last 16 cycles (ps) | at most 50 | 6.41 | 6.62 | 21.52 | loop bench |
| Injected-cycle error after trim (ps) | at most 20 | 6.58 | 4.16 | 20.39 (missed) | loop bench |
| Injected-cycle error before trim (ps) | reported | 22.86 | 15.30 | 29.53 | loop bench |
| Reference spur (dBc) | at most −35 | −48.97 | −50.01 | −41.50 | loop bench |
| Power in lock (mW) | at most 8 at typical | 3.839 | | | loop bench |
| Model against transistors after a 100 ps phase step (%) | at most 20 | 20.44 (missed) | 20.81 (missed) | 38.0 (missed) | loop bench |
| Static offset after the trim search, 8 mismatch samples (ps) | at most 20 | 3.82 worst | | | pump bench |
| Output duty cycle, 10 mismatch samples (%) | 45 to 55 (stretch) | 50.4 to 51.8 | | | buffer bench |
| Logic bench failures; outputs unknown after reset | 0; 0 | 0; 0 | | | logic bench (RTL and model, no corner) |
| Random jitter; ripple jitter; flow rows | | not run | not run | not run | no jitter budget, ripple bench or flow yet |

The loop now locks on transistors at all three corners. The ring has seven inversions (one tristate inverter a side in the mux and a one-inverter regenerator), so band 7 at V_preset reaches 953 MHz at ss_125c_1v71 under the loop's whole load and the band search finds band 7 at N = 8 there. The branch's band legs are thermometer-coded and switched at their gates, so the ring follows VCTRL with a lag of 1.02, 1.97 and 0.80 ns at the three corners (7.2 to 7.5 ns before). The model now locks within 3.7 mV of the transistors at every corner. Its step response still differs from theirs by more than 20 %, and signoff/pending gives the reason.

Rows of our own, from the architecture's budgets and the design review (the whole run):

| Row | Limit | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | Bench |
|---|---|---|---|---|---|
| Band 7 at V_preset (MHz) | at least 950 at ss | | 953.4 | | line |
| Band 0 at V_preset (MHz) | at most 500 at ff | | | 480.5 | line |
| Largest step between adjacent bands | at most 1.19 | 1.220 (missed) | 1.191 (missed) | 1.235 (missed) | line |
| Stage bias settling after a VCTRL step (ns) | at most 1.5 | 1.18 | 1.59 (missed) | 0.91 | branch |
| Branch headroom at 0.55 and 1.25 V (mV) | at least 0 | 136.6 | 2.6 | 248.2 | branch |
| Band step sigma, 8 mismatch samples (%) | at most 0.62 | 0.373 | | | branch |
| Ring lag behind VCTRL (ns) | at most 1.5 | 1.017 | 1.966 (missed) | 0.799 | model |
| Model lock VCTRL less the transistors' (mV) | −10 to 10 | −1.53 | −3.65 | −1.48 | loop |
| Loop VCTRL, lowest to highest (V) | 0.55 to 1.25 | 0.960 to 1.005 | 0.698 to 0.730 | 0.941 to 0.984 | loop |
| VPRESET settling, 64 cycles after EN (mV) | at most 3 | 0.0 | 0.0 | 0.0 | bias |
| REFB rise / fall into its loads (ps) | at most 100 | 54 / 52 | 67 / 69 | 44 / 41 | buffer |
| REFB to REFBD (ns) | at most 0.5 | 0.384 | 0.458 | 0.328 | buffer |
| Largest trim step (ps) | at most 3 | 2.57 | 3.27 (missed) | 2.30 | pump |
| Trim range (ps) | −30 and +30 | −39.5 to +35.7 | −47.3 to +47.6 | −34.5 to +29.3 (missed) | pump |
| Trim code found at the lock point of N = 4 | 0 to 31 | 22 | | | pump |
| Select delay, LINE falling to SEL (ps) | at most 250 | 171.9 | 230.7 | 137.3 | divider |
| FB against FBREF skew (ps) | at most 5 | 1.14 | −2.20 | 3.42 | divider |
| Narrowest MUX pulse (ps) | at least 300 | 421.8 | 564.2 | 379.4 | divider |
| Stale UP still set when the arming pulse ends | 0 | 1 (missed) | 1 (missed) | 1 (missed) | divider |
| Sign detector offset (ps) | ±3 | 0.49 | 0.62 | 2.58 | early |
| Sign detector offset, 8 mismatch samples (ps) | ±3 | −0.84 to +3.67 (missed) | | | early |
| Wrong signs at ±2 ps | 0 | 0 | 0 | 1 (missed) | early |
| Model cases not relocked; model assertions | 0; 0 | 0; 5 (missed) | 0; 2 (missed) | 0; 3 (missed) | model |

The loop bench starts from the preset codes with VCTRL 30 mV fast and a 200 ps phase error (−199.2, −206.0 and −209.8 ps at the three corners), settles, measures the untrimmed and trimmed injected-cycle errors around the trim write, and then takes a 100 ps reference phase step. It chose band 5 and ICP 2 at the typical corner, band 7 and ICP 3 at the slow one and band 4 and ICP 2 at the fast one, locking at VCTRL of 0.961, 0.696 and 0.942 V with trim codes 24, 21 and 21 from the pump's search. It took 16.1, 15.1 and 17.9 CPU minutes with the other benches sharing the cores. The time of every bench is in doc/notes/bench-cpu-time.md.

The lock transient at the typical corner below, and the tuning curves in doc/plots/tuning.png, were drawn by scripts/plots.py from the loop and line bench folders of the whole run. VCTRL starts 30 mV fast and settles in about 15 reference cycles, and the trim write and the phase step show as small steps.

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
make lock-tt    # the locked loop and the tuning curves at tt_27c_1v80 side by side, with doc/plots/*.png
make test       # the tests, as CI runs them: pytest, then signoff run on every configuration
```

`make lock-tt` runs the loop and line benches together and draws the plots even when a row misses. It prints each bench's rows, lists the rows that missed, and fails only when a bench left no waveforms or tuning table behind. `CORNER=ss_125c_1v71 make lock-tt` runs another corner.

`make behavioural` runs the closed loop on the behavioural stand-ins.
