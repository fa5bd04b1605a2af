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

Figures from `signoff run signoff/annularclock.toml`. Every figure here is from schematic-level transistor netlists (kit devices with junction areas and estimated wire loads); nothing is extracted yet, and the model is not written yet.

RESULTS_TABLE

What has not been run or built is listed in signoff/pending, which CI prints on every run.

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
