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

The figures below come from one whole run of `signoff run signoff/annularclock.toml` on 2026-12-24, through .ci/run on a clean clone of commit 1d77d21 (named "the whole run" below). Each figure of the tables below was checked against the values of the whole run of commit 17d29bb, the same circuits and CI benches, and each came out the same to the printed digit. Every transistor figure is from schematic netlists of kit transistors, with junction areas and estimated wire loads. The drawn delay line is not yet in these benches (see Layout below). Only SIGNOFF PASS is signed off: this tree ends SIGNOFF OPEN, and each row it misses stands in signoff/pending with its reason.

| Row | Limit | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | Source |
|---|---|---|---|---|---|
| Lowest frequency of band 0 (MHz) | at most 400 | 254.7 | 220.2 | 311.8 | line bench |
| Highest frequency of band 7 (MHz) | at least 800 | 1353.4 | 1028.1 | 1771.5 | line bench |
| Least overlap of adjacent bands (%) | at least 10 | 33.3 | 27.6 | 34.9 | line bench |
| Lock from reset, N = 4 to 8 (us) | at most 8 | 4.22 at most | 4.19 at most | 4.20 at most | model bench |
| Closed-loop bandwidth, worst of N = 4 to 8 (MHz) | 1 to 10 | 2.35 | 4.09 | 3.27 | model bench |
| Phase error in lock (ps) | at most 50 | 2.45 | 6.08 | 4.97 | loop bench, ten transistor cycles |
| Injected-cycle error after trim (ps) | at most 20 | 2.43 | 3.11 | 6.77 | loop bench, ten transistor cycles |
| Injected-cycle error before trim (ps) | reported | 14.19 | 16.12 | 7.98 | loop bench, settling run |
| Reference spur (dBc) | at most −35 | −55.65 | −45.83 | −53.07 | loop bench, ten transistor cycles, schematic line; fails at ss_125c_1v71 with the drawn line |
| Power in lock (mW) | at most 8 at typical | 4.299 | | | loop bench, ten transistor cycles |
| Model against the loop after a 100 ps phase step (%) | at most 20 | 11.01 | 11.95 | 12.44 | loop bench, settling run |
| Static offset after the trim search, 8 mismatch samples (ps) | at most 20 | 6.73 worst | | | pump bench |
| Output duty cycle, 10 mismatch samples (%) | 45 to 55 (stretch) | 51.75 worst | | | buffer bench |
| Logic bench failures; outputs unknown after reset | 0; 0 | 0; 0 | | | logic bench (RTL and model, no corner) |
| Random jitter; ripple jitter; flow rows | | not run | not run | not run | no jitter budget, ripple bench or flow yet |

The whole transistor loop takes over 30 CPU minutes a corner with the recovery divider (51.0 at tt_27c_1v80), so the loop bench makes the specification's two runs in its place (doc/notes/loop-two-runs.md). The settling run keeps the PFD, pump, loop capacitor, bias and reference buffer on transistors, with the ring and divider fitted to the model bench's decks at the corner. It starts from the preset codes with VCTRL 30 mV fast, runs 80 reference cycles, writes the searched trim code after cycle 38 and takes a 100 ps reference phase step at cycle 70. The ten transistor cycles start at the transistors' own lock point, where their injected-cycle error with VCTRL held equals the pump bench's static offset at the searched code, and take the same step at the eighth compared cycle. Every figure in the tables names the run it comes from. The band search chose band 5 at the typical corner, band 6 at the slow one and band 4 at the fast one, with pump codes 2, 4 and 2 from the controller's table. The loop bench took 19.6, 18.4 and 22.2 CPU minutes at the three corners with the other benches sharing the cores, and the whole run took 160.9 CPU minutes and 34.6 minutes of wall time, with one whole-loop run of ours beside it. The whole run of commit 17d29bb, with nothing else of ours running, took 150.0 CPU minutes and 30.4 minutes of wall time, and its loop bench 17.9, 16.8 and 20.6. The time of every bench is in doc/notes/bench-cpu-time.md.

The whole transistor loop stays a make target (`make loop-whole CORNER=...`). On commit e9f630a it met every row at the three corners (doc/notes/loop-recovery-divider.md).

Rows of our own, from the architecture's budgets and the design review (the whole run):

| Row | Limit | tt_27c_1v80 | ss_125c_1v71 | ff_m40c_1v89 | Bench |
|---|---|---|---|---|---|
| Band 7 at V_preset (MHz) | at least 950 at ss | | 972.9 | | line |
| Band 0 at V_preset (MHz) | at most 500 at ff | | | 485.1 | line |
| Largest step between adjacent bands | at most 1.19 | 1.167 | 1.155 | 1.178 | line |
| Stage bias settling after a VCTRL step (ns) | at most 1.5 | 1.07 | 1.35 | 0.85 | branch |
| Branch headroom at 0.55 and 1.25 V (mV) | at least 0 | 145.8 | 11.7 | 258.1 | branch |
| Band step sigma, 8 mismatch samples (%) | at most 0.62 | 0.414 | | | branch |
| Ring lag behind VCTRL (ns) | at most 1.5 | 1.069 | 1.417 | 0.865 | model |
| Model lock VCTRL less the transistors' own (mV) | −10 to 10 | −0.75 | −2.28 | −1.31 | loop, ten cycles |
| Loop VCTRL, lowest to highest (V) | 0.55 to 1.25 | 0.881 to 0.912 | 0.925 to 0.955 | 0.843 to 0.874 | loop, settling run |
| VCTRL at the start less the intended start (mV) | ±5 | −0.05 | 0.05 | −0.04 | loop, settling run |
| Drift of the untrimmed, locked and step-base windows (ps) | ±1 each | 0.03, −0.08, 0.08 | 0.00, 0.00, 0.00 | 0.27, 0.05, −0.05 | loop, settling run |
| Mean injected-cycle error after trim (ps) | ±3 | −0.99 | 1.71 | 1.43 | loop, ten cycles |
| Cycles without exactly N MUX edges; correction after the step (ps) | 0; at least 1 | 0; 15.71 | 0; 19.15 | 0; 19.41 | loop, ten cycles |
| REFB to REFBD (ns) | at most 0.5 | 0.384 | 0.458 | 0.328 | buffer |
| Largest trim step (ps) | at most 3 | 2.63 | 2.89 | 2.59 | pump |
| Trim range (ps) | −30 and +30 | −39.1 to +36.2 | −44.1 to +37.4 | −34.5 to +36.1 | pump |
| Trim code found at the lock point of N = 4 | 0 to 31 | 23 | | | pump |
| Select delay, LINE falling to SEL (ps) | at most 250 | 168.8 | 221.7 | 134.8 | divider |
| FB against FBREF skew (ps) | at most 5 | 1.25 | −2.74 | 3.13 | divider |
| Narrowest MUX pulse (ps) | at least 300 | 421.1 | 579.4 | 373.1 | divider |
| REFB edge margin at the arming (ps) | at least 40 | 77.9 | 42.4 | 92.5 | divider |
| Arming pulse near 1 GHz (ps) | at least 200 at ss | | 217.5 | | divider |
| UP at a refused arming less the ring's lateness, against a normal comparison (ps) | at least −10, at most 10 | −1.88 | 5.49 | −5.12 | divider |
| Pump pulses in the re-phase after it; MUX edges counted from REFBD | 0; 8 | 0; 8 | 0; 8 | 0; 8 | divider |
| DN or compared armings after a ring over half a period late; re-phases | 0; 1 | 0; 1 | 0; 1 | 0; 1 | divider |
| Stale UP still set when the arming pulse ends | 0 | 0 | 0 | 0 | divider |
| Sign detector offset (ps) | ±3 | −0.93 | 1.34 | −0.80 | early |
| Sign detector offset, 8 mismatch samples (ps) | ±3 | −2.26 to +0.50 | | | early |
| Wrong signs at ±2 ps | 0 | 0 | 0 | 0 | early |
| Model cases not relocked; model assertions | 0; 0 | 0; 0 | 0; 0 | 0; 0 | model |
| Lock kept through one dropped reference pulse | 0 losses | 0 | 0 | 0 | model |

The model's divider and the transistor divider both make the compare-only and re-phase armings of the architecture, and a dropped reference pulse in lock no longer clears locked.

Outside CI, the whole loop was also run at N = 4 at typical (`LOOP_N=4 signoff sim` on commit 8c62400), where it locks with 8.22 ps of phase error but settles at −3.41 ps of mean injected-cycle error (doc/notes/loop-n4-trim.md), and at the slow and cold crossing (`signoff sim` on commit b49874e), where it starts on its VCTRL, finds band 6 at N = 8 and locks with 6.64 ps (doc/notes/loop-slow-cold-crossing.md).

The settling run at the typical corner below, and the tuning curves in doc/plots/tuning.png, were drawn by scripts/plots.py from the loop and line bench folders of the whole run. VCTRL starts 30 mV fast and settles in about 20 reference cycles, and the trim write and the phase step show as small steps.

![Lock at the typical corner](doc/plots/lock.png)

## Layout

The delay line (ac_ring) is drawn by layout/ac_ring.tcl in batch Magic from the kit's own device cells, with the wires drawn by hand, and `make layout` builds it into build/layout/. The mux, stages and regenerator stand in abutted stage tiles in a ring folded in two rows, and the branch and decode keep their channel of tracks (Drawing the delay line, The line). Its analog configuration, signoff/ac_ring.toml, runs DRC, LVS and extraction and the ring bench on the extracted line. On the tree of commit 53e0810 (`signoff run signoff/ac_ring.toml`) DRC and LVS pass, the layout fault is caught, and the top of band 7 at VCTRL = 1.25 V reads 1297.0, 989.9 and 1694.7 MHz at tt_27c_1v80, ss_125c_1v71 and ff_m40c_1v89 against 800. The drawn line runs at 0.92 of the schematic with estimated wire loads in the top band at ss, which keeps both band limits at today's sizes (Extraction ratio of the drawn delay line, Stage tiles). In the whole run of commit ac7fe04 (.ci/run on a clean clone) the analog configuration ended SIGNOFF PASS. The loop's configuration still simulates the schematic. What a whole run with the extracted ring in every bench gave is in signoff/pending under layout_ring.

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
make loop-whole # the whole transistor loop at one corner, about 50 CPU minutes, outside CI
```

`make lock-tt` runs the loop and line benches together and draws the plots even when a row misses. It prints each bench's rows, lists the rows that missed, and fails only when a bench left no waveforms or tuning table behind. `CORNER=ss_125c_1v71 make lock-tt` runs another corner.

`make behavioural` runs the closed loop on the behavioural stand-ins. `CORNER=ss_125c_1v71 make loop-whole` runs the whole loop at another corner.
