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

The figures below come from one whole run of `signoff run signoff/annularclock.toml` on 2026-12-22, through .ci/run on a clean clone of commit be36df6 (named "the whole run" below). Every transistor figure is from schematic netlists of kit transistors, with junction areas and estimated wire loads. No layout is drawn or extracted yet. Only SIGNOFF PASS is signed off: this tree ends SIGNOFF OPEN, and each row it misses stands in signoff/pending with its reason.

| Row | Limit | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | Source |
|---|---|---|---|---|---|
| Lowest frequency of band 0 (MHz) | at most 400 | 238.4 | 211.5 | 283.3 | line bench |
| Highest frequency of band 7 (MHz) | at least 800 | 1162.9 | 871.9 | 1524.3 | line bench |
| Least overlap of adjacent bands (%) | at least 10 | 22.6 | 17.7 | 24.3 | line bench |
| Lock from reset, N = 4 to 8 (us) | at most 8 | 4.21 to 4.28 | 4.21 to 4.32 at N = 4 to 7; cal_fail at N = 8 (missed) | 4.19 to 4.29 | model bench |
| Closed-loop bandwidth, N = 4 to 8 (MHz) | 1 to 10 | 2.17 to 2.99 | 1.22 to 2.04 at N = 4 to 7; 0 at N = 8 (missed) | 1.94 to 3.40 | model bench |
| Phase error in lock, last 16 cycles (ps) | at most 50 | 6.68 | not measured | 14.56 | loop bench |
| Injected-cycle error after trim (ps) | at most 20 | 7.12 | not measured | 13.39 | loop bench |
| Injected-cycle error before trim (ps) | reported | 15.01 | not measured | 24.01 | loop bench |
| Reference spur (dBc) | at most −35 | −42.67 | not measured | −43.54 | loop bench |
| Power in lock (mW) | at most 8 at typical | 3.632 | | | loop bench |
| Model against transistors after a 100 ps phase step (%) | at most 20 | 24.12 (missed) | not measured | 29.76 (missed) | loop bench |
| Static offset after the trim search, 8 mismatch samples (ps) | at most 20 | 9.82 worst | | | pump bench |
| Output duty cycle, 10 mismatch samples (%) | 45 to 55 (stretch) | 50.4 to 51.8 | | | buffer bench |
| Logic bench failures; outputs unknown after reset | 0; 0 | 0; 0 | | | logic bench (RTL and model, no corner) |
| Random jitter; ripple jitter; flow rows | | not run | not run | not run | no jitter budget, ripple bench or flow yet |

At ss_125c_1v71 the band search finds no band counting 66 at N = 8 (band 7 gives about 770 MHz at V_preset under full load), so the model reports cal_fail there and the loop bench stops before its closed loop. This is finding F1 of the design review, to be fixed with the drawn line. The model's bandwidth is read from the decay of its step response after its peak. The model's ring follows VCTRL through the lag of the branch's mirror gate, which the model bench measures at each corner: 7.18, 7.48 and 5.67 ns.

Rows of our own, from the architecture's budgets and the design review (the whole run):

| Row | Limit | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | Bench |
|---|---|---|---|---|---|
| VPRESET settling, 64 cycles after EN (mV) | at most 3 | 0.0 | 0.0 | 0.0 | bias |
| REFB rise / fall into its loads (ps) | at most 100 | 54 / 52 | 67 / 70 | 44 / 41 | buffer |
| REFB to REFBD (ns) | at most 0.5 | 0.361 | 0.468 | 0.274 | buffer |
| Largest trim step (ps) | at most 3 | 2.99 | 3.53 (missed) | 2.59 | pump |
| Trim range (ps) | −30 and +30 | −44.8 to +35.0 | −52.4 to +43.4 | −34.3 to +27.8 (missed) | pump |
| UP left after the arming pulse (V) | at most 0.2 | 0.0 | 0.0 | 0.0 | pfd |
| DN minus UP for a ring 200 ps fast after a stale UP (ps) | at least 150 | 205.8 | 206.1 | 205.9 | pfd |
| Select delay, LINE falling to SEL (ps) | at most 250 | 168.7 | 224.5 | 131.8 | divider |
| SEL timeout (ns) | 3 to 6 | 4.40 | 5.83 | 3.23 | divider |
| FB against FBREF skew (ps) | at most 5 | 0.35 | 1.05 | −1.36 | divider |
| Narrowest MUX pulse (ps) | at least 300 | 481.9 | 508.9 | 347.0 | divider |
| SEL timeout to PFDRST, with the PFD free (ps) | at most 300 | 126.7 | 167.8 | 112.7 | divider |
| False REFLOST; early PFD releases; held-flag errors | 0 | 0; 0; 0 | 0; 0; 0 | 0; 0; 0 | divider |
| Sign detector offset, 8 mismatch samples (ps) | ±3 | −1.81 to +2.75 | | | early |
| Model cases not relocked; model assertions | 0; 0 | 0; 2 (missed) | 0; 2 (missed) | 0; 1 (missed) | model |
| Loop VCTRL, lowest to highest (V) | 0.55 to 1.25 | 0.860 to 0.925 | not measured | 0.981 to 1.035 | loop |

The loop bench starts from the preset codes with VCTRL 30 mV fast and a 200 ps phase error (−201.1 ps at tt_27c_1v80, −200.4 ps at ff_m40c_1v89), settles, measures the untrimmed and trimmed injected-cycle errors around the trim write, and then takes a 100 ps reference phase step. It chose band 6 and ICP 3 at the typical corner and band 4 and ICP 2 at the fast one, locking at VCTRL of 0.862 and 0.985 V, with trim codes 22 and 24 from the pump's search. It took 35.4 and 38.0 CPU minutes with the other benches sharing the cores, against 20, and the whole run took longer than the 30 minutes it is given. Both are listed in signoff/pending.

The lock transient at the typical corner below, and the tuning curves in doc/plots/tuning.png, were drawn by scripts/plots.py from the loop and line bench folders of the whole run. VCTRL starts 30 mV fast and settles in about 15 reference cycles; the trim write at cycle 32 and the phase step at cycle 60 show as small steps.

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
