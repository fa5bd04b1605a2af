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

The figures below come from one whole run of `signoff run signoff/annularclock.toml` on 2026-12-24, through .ci/run on a clean clone of commit 8c62400 (named "the whole run" below). Every transistor figure is from schematic netlists of kit transistors, with junction areas and estimated wire loads. The drawn delay line is not yet in these benches (see Layout below). Only SIGNOFF PASS is signed off: this tree ends SIGNOFF OPEN, and each row it misses stands in signoff/pending with its reason.

| Row | Limit | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | Source |
|---|---|---|---|---|---|
| Lowest frequency of band 0 (MHz) | at most 400 | 254.7 | 220.2 | 311.8 | line bench |
| Highest frequency of band 7 (MHz) | at least 800 | 1353.4 | 1028.1 | 1771.5 | line bench |
| Least overlap of adjacent bands (%) | at least 10 | 33.3 | 27.6 | 34.9 | line bench |
| Lock from reset, N = 4 to 8 (us) | at most 8 | 4.28 at most | 4.33 at most | 4.26 at most | model bench |
| Closed-loop bandwidth, N = 4 to 8 (MHz) | 1 to 10 | 2.41 to 2.96 | 2.23 to 4.14 | 2.27 to 3.62 | model bench |
| Phase error in lock, last 16 cycles (ps) | at most 50 | 0.66 | 5.60 | 3.40 | loop bench |
| Injected-cycle error after trim (ps) | at most 20 | 1.28 | 1.87 | 2.14 | loop bench |
| Injected-cycle error before trim (ps) | reported | 22.77 | 21.71 | 19.43 | loop bench |
| Reference spur (dBc) | at most −35 | −55.28 | −46.38 | −56.91 | loop bench |
| Power in lock (mW) | at most 8 at typical | 3.969 | | | loop bench |
| Model against transistors after a 100 ps phase step (%) | at most 20 | 6.90 | 6.95 | 6.23 | loop bench |
| Static offset after the trim search, 8 mismatch samples (ps) | at most 20 | 1.21 worst | | | pump bench |
| Output duty cycle, 10 mismatch samples (%) | 45 to 55 (stretch) | 51.75 worst | | | buffer bench |
| Logic bench failures; outputs unknown after reset | 0; 0 | 0; 0 | | | logic bench (RTL and model, no corner) |
| Random jitter; ripple jitter; flow rows | | not run | not run | not run | no jitter budget, ripple bench or flow yet |

The loop locks on transistors at all three corners. The band search chose band 5 at the typical corner, band 6 at the slow one and band 4 at the fast one, with pump codes 2, 4 and 2 from the controller's table, and the loop locked at VCTRL of 0.876, 0.919 and 0.840 V with trim codes 25, 25 and 23 from the pump bench's search. The model locks within 2.1 mV of the transistors at every corner and follows their step response within 7 %.

The loop bench starts from the preset codes with VCTRL 30 mV fast (held there by a switch until 0.5 ns into the run) and a 200 ps phase error. It runs 76 reference cycles, writes the searched trim code after cycle 34 and takes a 100 ps reference phase step at cycle 66. Each window that it reads has settled, shown by a drift of its first four cycles against its last four of 0.5 ps or less, and the settled injected-cycle error after trim averages −0.80, +0.83 and −1.08 ps at the three corners (doc/notes/loop-bench.md). It took 22.4, 18.3 and 25.4 CPU minutes at the three corners with the other benches sharing the cores, and the whole run took 116.4 CPU minutes. The time of every bench is in doc/notes/bench-cpu-time.md.

Rows of our own, from the architecture's budgets and the design review (the whole run):

| Row | Limit | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | Bench |
|---|---|---|---|---|---|
| Band 7 at V_preset (MHz) | at least 950 at ss | | 972.9 | | line |
| Band 0 at V_preset (MHz) | at most 500 at ff | | | 485.1 | line |
| Largest step between adjacent bands | at most 1.19 | 1.167 | 1.155 | 1.178 | line |
| Stage bias settling after a VCTRL step (ns) | at most 1.5 | 1.07 | 1.35 | 0.85 | branch |
| Branch headroom at 0.55 and 1.25 V (mV) | at least 0 | 145.8 | 11.7 | 258.1 | branch |
| Band step sigma, 8 mismatch samples (%) | at most 0.62 | 0.414 | | | branch |
| Ring lag behind VCTRL (ns) | at most 1.5 | 1.064 | 1.423 | 0.858 | model |
| Model lock VCTRL less the transistors' (mV) | −10 to 10 | 0.46 | −2.04 | 0.72 | loop |
| Loop VCTRL, lowest to highest (V) | 0.55 to 1.25 | 0.873 to 0.906 | 0.915 to 0.947 | 0.837 to 0.870 | loop |
| VCTRL at the start less the intended start (mV) | ±5 | 0.02 | 0.00 | 0.01 | loop |
| Drift of the untrimmed, locked and step-base windows (ps) | ±1 each | −0.02, −0.17, 0.09 | −0.50, 0.06, −0.26 | −0.16, −0.05, 0.14 | loop |
| Settled mean injected-cycle error after trim (ps) | ±3 | −0.80 | 0.83 | −1.08 | loop |
| REFB to REFBD (ns) | at most 0.5 | 0.384 | 0.458 | 0.328 | buffer |
| Largest trim step (ps) | at most 3 | 2.64 | 2.89 | 2.61 | pump |
| Trim range (ps) | −30 and +30 | −39.7 to +36.2 | −44.5 to +37.0 | −36.7 to +34.4 | pump |
| Trim code found at the lock point of N = 4 | 0 to 31 | 26 | | | pump |
| Select delay, LINE falling to SEL (ps) | at most 250 | 171.7 | 222.9 | 137.5 | divider |
| FB against FBREF skew (ps) | at most 5 | 1.20 | −2.15 | 1.12 | divider |
| Narrowest MUX pulse (ps) | at least 300 | 418.8 | 563.0 | 382.2 | divider |
| REFB edge margin at the arming (ps) | at least 40 | 79.5 | 48.1 | 95.8 | divider |
| Arming pulse near 1 GHz (ps) | at least 200 at ss | | 265.0 | | divider |
| Stale UP still set when the arming pulse ends | 0 | 0 | 0 | 0 | divider |
| Sign detector offset (ps) | ±3 | −0.93 | 1.34 | −0.80 | early |
| Sign detector offset, 8 mismatch samples (ps) | ±3 | −2.26 to +0.50 | | | early |
| Wrong signs at ±2 ps | 0 | 0 | 0 | 0 | early |
| Model cases not relocked; model assertions | 0; 0 | 0; 0 | 0; 0 | 0; 0 | model |
| Lock kept through one dropped reference pulse | 0 losses | 1 (missed) | 1 (missed) | 1 (missed) | model |

The model's divider makes the compare-only and re-phase armings of the architecture. The transistor divider does not make them yet, and a dropped reference pulse in lock still clears locked (signoff/pending).

Outside CI, the loop bench was also run at N = 4 at typical (`LOOP_N=4 signoff sim` on commit 8c62400), where it locks with 8.22 ps of phase error but settles at −3.41 ps of mean injected-cycle error (doc/notes/loop-n4-trim.md), and at the slow and cold crossing (`signoff sim` on commit b49874e), where it starts on its VCTRL, finds band 6 at N = 8 and locks with 6.64 ps (doc/notes/loop-slow-cold-crossing.md).

The lock transient at the typical corner below, and the tuning curves in doc/plots/tuning.png, were drawn by scripts/plots.py from the loop and line bench folders of the whole run. VCTRL starts 30 mV fast and settles in about 20 reference cycles, and the trim write and the phase step show as small steps.

![Lock at the typical corner](doc/plots/lock.png)

## Layout

The delay line (ac_ring) is drawn by layout/ac_ring.tcl in batch Magic from the kit's own device cells, with the wires drawn by hand, and `make layout` builds it into build/layout/. Its analog configuration, signoff/ac_ring.toml, runs DRC, LVS and extraction and the ring bench on the extracted line. On commit 732bda5 DRC and LVS pass, and the top of band 7 at VCTRL = 1.25 V reads 964.7, 738.6 and 1261.4 MHz at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89 against 800 (`signoff run signoff/ac_ring.toml`), so the slow corner misses. The drawn line runs at 0.69 of the schematic with estimated wire loads, and it needs a resize before ac_ring gets its layout key in the loop's configuration, which still simulates the schematic (doc/notes/layout-extraction-ratio.md).

![ac_ring layout](doc/plots/ac_ring_layout.png)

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

The top level with its wire loads is spice/annularclock.spice. Benches are bench/*.sp, and the loop bench is scripts/loop_bench.py. The behavioural stand-ins in bench/behavioural/blocks.spice were used to close the loop before the transistor blocks existed, and no signoff row uses them. bench/behavioural/ac_ring_fitted.spice is the ring and divider of the loop bench's settling run, fitted at each corner.

## Tools

The project needs the machine's `signoff` command, which is its sign-off. Only a `SIGNOFF PASS` verdict is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. It also needs ngspice, xschem, Magic, Icarus Verilog, Yosys and the sky130A PDK under `$PDK_ROOT`.

## Commands

```
make lock-tt    # the locked loop and the tuning curves at tt_27c_1v80 side by side, with doc/plots/*.png
make test       # the tests, as CI runs them: pytest, then signoff run on every configuration
```

`make lock-tt` runs the loop and line benches together and draws the plots even when a row misses. It prints each bench's rows, lists the rows that missed, and fails only when a bench left no waveforms or tuning table behind. `CORNER=ss_125c_1v71 make lock-tt` runs another corner.

`make behavioural` runs the closed loop on the behavioural stand-ins.
