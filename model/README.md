# Real-number model

The model holds one SystemVerilog module for each block of annularclock (ac_refbuf_model to ac_early_model). Edges are events and the analog quantities are reals: the ring's half period comes from its tuning table at the band and at the stages' bias voltage, which follows VCTRL through the branch's first-order lag, and VCTRL integrates the pump current on the loop capacitor, or relaxes towards V_preset through the PRESET switch. ac_model_core wires the blocks as the top level does, and ac_model_top adds ac_controller around it. Two testbenches drive them: ac_model_bench runs ac_model_top from reset, optionally with a start away from lock and one band's pump code written (`+start_v`, `+icp_band`, `+icp_code`), or with a dropped reference pulse, a stopped reference or a new n after lock, and ac_model_step runs ac_model_core at a given band and pump code, started near its lock point, with a reference phase step. The model runs in Icarus Verilog 13 (`iverilog -g2012`).

```
iverilog -g2012 -I model -I rtl -s ac_model_bench -o build/model.vvp model/*.sv rtl/*.sv
vvp -n build/model.vvp +params=tests/cases/model_first_typical.txt +n=8 +stop_us=10
```

scripts/model_bench.py measures the blocks at a corner, writes the parameter file and runs the model (bench model). tests/cases/model_first_typical.txt is a first typical set written by hand, with ring_lag_ns, c_vctrl_pf and the pump's charge per comparison added from model bench runs at tt_27c_1v80.

The divider model compares only in a phased cycle, one that an injection ending on REFBD started. In such a cycle a ring found late at the arming check (REFB already high) has its own next edge compared with the mux left alone, and a ring over half a reference period late is not compared at all. Every other cycle holds the PFD and re-phases the ring to REFBD at a counted LINE fall in REFB's low half. ARMED is set only by an arming that compares. The note on compare-only and re-phase armings describes the rule and its results.

## Parameters

The file named by `+params=FILE` holds one `name value` a line, with `#` comments. Every name below must appear exactly once, and a line of any other form stops the run.

| Name | Unit | Meaning | Measured by |
|---|---|---|---|
| tune_v0 to tune_v7 | V | VCTRL points of the tuning table, rising | set by the bench (0.55 to 1.25 V) |
| tune_bB_vK_mhz | MHz | ring frequency in band B at tune_vK, at the loop bench's largest time step of 20 ps | ring running free, VCTRL forced, plus the whole load's delay from the loaded ring |
| ring_lag_ns | ns | time constant with which the ring's period follows a 20 mV step of VCTRL, in the band and at the VCTRL of lock at N = 8 | ring running free, VCTRL stepped |
| line_mux_bB_ps | ps | LINE rising to MUX rising in band B at V_preset | ring running free |
| ref_mux_ps | ps | REFBD rising to MUX rising through the selected mux | injection run at N = 8 |
| refb_delay_ps, refbd_delay_ps | ps | REF_IN rising to REFB and to REFBD rising | injection run |
| sel_delay_ps | ps | LINE falling to SEL rising at an arming | injection run |
| sel_clear_ps | ps | the later of LINE and REFBD rising to SEL falling | injection run |
| pfdrst_start_ps, pfdrst_width_ps | ps | LINE falling to the arming pulse on PFDRST, and its width | injection run |
| fb_delay_bB_ps | ps | LINE rising to FB rising in band B at V_preset, through the divider's own FB gate cell | ring running free |
| fbref_delay_ps | ps | REFBD rising to FBREF rising | injection run |
| sel_timeout_ns | ns | LINE rising to SEL falling with the reference stopped | reference-stop run |
| pfd_reset_ps | ps | reset pulse of the PFD, the overlap of UP and DN | detector and pump run |
| wide_window_ps | ps | smallest skew of FB against REF that sets WIDE | detector run |
| icpC_ua | uA | pump DN current at ICP code C, VCTRL at 1.0 V | pump run |
| offset_trimT_ps | ps | FB minus REF at zero net pump charge, TRIM code T = 0, 8, 16, 24 and 31 | detector and pump run |
| iref_ua | uA | reference current of the bias | bias run |
| vpreset_v | V | V_preset | bias run |
| bias_start_ns | ns | EN rising to IREF within 5 % of its final value | bias run |
| preset_tau_ns | ns | time constant of VCTRL settling to V_preset through the PRESET switch | bias run |
| c_loop_pf | pF | loop capacitor | loop capacitor charged by a known current |
| c_vctrl_pf | pF | the whole VCTRL node: loop capacitor, the ring's control branch, the pump with its switches off and the wire, at the VCTRL of lock at N = 8 | 1 MHz AC current into VCTRL |
| pump_zero_ps | ps | FB minus FBREF at which one comparison leaves no net charge, TRIM 16, ICP 3, at the VCTRL of lock at N = 8, with FB and FBREF through the divider's gate cells and FB ended by SEL | gain run |
| pump_up_gain, pump_dn_gain | | charge per ps of UP, fitted from 10 ps before that zero to 30 ps after it, and of DN from 100 ps before the zero to the zero, each over icp3_ua | gain run |
| outbuf_delay_ps | ps | MUX rising to CLK_OUT rising into 200 fF | output buffer run |
| early_offset_ps | ps | LINE minus REFBD at the mux inputs at which the sign detector changes its decision, to within 1.25 ps | nine trials 2.5 ps apart, each on a ring just restarted by REFBD |

The pump model drives pump_up_gain times the DN current of the code while UP alone is on, and pump_dn_gain times it while DN alone is on. While both are on, it drives the current that makes a comparison at the zero-charge offset leave no charge. That offset is pump_zero_ps at TRIM 16 and moves with the code as offset_trimT_ps does (interpolated between the five measured codes). The gain run covers lone pulses of up to about 130 ps, so a lone UP or DN goes on at the DC current after 130 ps, as in a slow start. The loop capacitor model integrates on c_vctrl_pf. The divider model also takes the band, as a model-only input, because the FB gate's delay follows LINE's edge and that follows the band.

## Assertions

| Check | Where |
|---|---|
| VCTRL within 0.55 to 1.25 V once it has first come up to 0.55 V after EN | ac_model_core |
| no MUX pulse shorter than 300 ps | ac_ring_model |
| at most one FB rising edge between two REFB falling edges, in reference cycles where REFB missed no edge | ac_model_core |
| NSEL at most 4, so that N is 4 to 8 | ac_model_core |

Assertions print `ERROR:` lines through `$error` and the run goes on, so that the benches can count them. A missing or garbled parameter stops the run with `$fatal`.
