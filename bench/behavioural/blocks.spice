* Behavioural stand-ins for the annularclock blocks, same ports as the transistor cells

.include luts.spice

.subckt ac_refbuf IN OUT VDD VSS
bdrive drive VSS v = V(VDD) * (0.5 + 0.5 * tanh(30 * (V(IN) - V(VDD) / 2)))
rout drive OUT 1k
cout OUT VSS 30f
.ends

* Stage conductance g0 * 1.19^band * (VCTRL - 0.3 V), each starved stage 10 fF
.subckt ac_ring MUX LINE VCTRL BAND2 BAND1 BAND0 REFB SEL VDD VSS
bband band VSS v = 4 * u(V(BAND2) - 0.9) + 2 * u(V(BAND1) - 0.9) + u(V(BAND0) - 0.9)
bgain gain VSS v = 40u * pow(1.19, V(band)) * max(V(VCTRL) - 0.3, 0.05)

bmux drive VSS v = (0.5 + 0.5 * tanh(30 * (V(SEL) - 0.9))) * V(REFB) + (0.5 - 0.5 * tanh(30 * (V(SEL) - 0.9))) * V(LINE)
rmux drive MUX 1k
cmux MUX VSS 20f

bs1 VSS s1 i = V(gain) * (V(VDD) * (0.5 - 0.5 * tanh(30 * (V(MUX) - 0.9))) - V(s1))
cs1 s1 VSS 10f
bs2 VSS s2 i = V(gain) * (V(VDD) * (0.5 - 0.5 * tanh(30 * (V(s1) - 0.9))) - V(s2))
cs2 s2 VSS 10f
bs3 VSS s3 i = V(gain) * (V(VDD) * (0.5 - 0.5 * tanh(30 * (V(s2) - 0.9))) - V(s3))
cs3 s3 VSS 10f
bs4 VSS s4 i = V(gain) * (V(VDD) * (0.5 - 0.5 * tanh(30 * (V(s3) - 0.9))) - V(s4))
cs4 s4 VSS 10f
bs5 VSS s5 i = V(gain) * (V(VDD) * (0.5 - 0.5 * tanh(30 * (V(s4) - 0.9))) - V(s5))
cs5 s5 VSS 10f

bregen1 drive1 VSS v = V(VDD) * (0.5 - 0.5 * tanh(30 * (V(s5) - 0.9)))
rregen1 drive1 mid 1k
cregen1 mid VSS 15f
bregen2 drive2 VSS v = V(VDD) * (0.5 - 0.5 * tanh(30 * (V(mid) - 0.9)))
rregen2 drive2 LINE 1k
cregen2 LINE VSS 15f
.ends

.subckt ac_divider MUX LINE REFB NSEL2 NSEL1 NSEL0 INJ_EN SEL FB FBREF PFDRST DIV REFLOST VDD VSS
aadc [MUX LINE REFB NSEL2 NSEL1 NSEL0 INJ_EN VDD] [dmux dline drefb dn2 dn1 dn0 dinj dhigh] adc1

* count of MUX rising edges, modulo N
aq0 dnext0 dmux NULL NULL dq0 NULL dff1
aq1 dnext1 dmux NULL NULL dq1 NULL dff1
aq2 dnext2 dmux NULL NULL dq2 NULL dff1
anext0 [dq0 dq1 dq2 dn0 dn1 dn2] dnext0 lut_next0
anext1 [dq0 dq1 dq2 dn0 dn1 dn2] dnext1 lut_next1
anext2 [dq0 dq1 dq2 dn0 dn1 dn2] dnext2 lut_next2
alast [dq0 dq1 dq2 dn0 dn1 dn2] dlast lut_last
astate0 [dq0 dq1 dq2] dstate0 lut_state0
alinen dline dlinen inv1

* INJ_EN retimed in state 0 while SEL is low
aretime [dstate0 dsel dinj den] dretime lut_retime
aen dretime dlinen NULL NULL den NULL dff1

* arming on LINE falling in state N-1, release on LINE and REFB high or timeout
aarm [dlast drefb den dlost] darm lut_arm
asel darm dlinen NULL dselreset dsel NULL dff1
alinerefb [dline drefb] dlinerefb and1
alinesel [dline dsel] dlinesel and1
atimeout dlinesel dtimeout timeout1
aselreset [dlinerefb dtimeout] dselreset or1

* PFD inputs through matched gates, PFD reset
afb [dline dsel] dfb and1
afbref [drefb dhigh] dfbref and1
asellate dsel dsellate pulse1
apfdrst [den dlost dsel dsellate] dpfdrst lut_pfdrst

* REFB watchdog on DIV
awatchreset [drefb dinj] dwatchreset lut_watchreset
aw0 dhigh dstate0 NULL dwatchreset dw0 NULL dff1
aw1 dw0 dstate0 NULL dwatchreset dlost NULL dff1

adac [dsel dfb dfbref dpfdrst dstate0 dlost] [SEL FB FBREF PFDRST DIV REFLOST] dac1

.model adc1 adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)
.model dac1 dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.model dff1 d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=10p fall_delay=10p ic=0)
.model inv1 d_inverter(rise_delay=10p fall_delay=10p)
.model and1 d_and(rise_delay=20p fall_delay=20p)
.model or1 d_or(rise_delay=20p fall_delay=20p)
.model timeout1 d_buffer(rise_delay=4n fall_delay=4n)
.model pulse1 d_buffer(rise_delay=200p fall_delay=10p)
.ends

.subckt ac_pfd REF FB RST UP UPB DN DNB WIDE WCLR VDD VSS
aadc [REF FB RST WCLR VDD] [dref dfb drst dwclr dhigh] adc2
aup dhigh dref NULL dreset dup dupb dff2
adn dhigh dfb NULL dreset ddn ddnb dff2
aboth [dup ddn] dboth and2
abothlate dboth dbothlate late2
areset [dbothlate drst] dreset or2

* WIDE: UP or DN longer than the reset delay and the 50 ps window
auplate dup duplate window2
adnlate ddn ddnlate window2
aupwide [dup duplate] dupwide and2
adnwide [ddn ddnlate] ddnwide and2
awideset [dupwide ddnwide] dwideset or2
alow dhigh dlow inv2
awide dlow dlow dwideset dwclr dwide NULL dff2

adac [dup dupb ddn ddnb dwide] [UP UPB DN DNB WIDE] dac2

.model adc2 adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)
.model dac2 dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.model dff2 d_dff(clk_delay=40p set_delay=20p reset_delay=40p rise_delay=10p fall_delay=10p ic=0)
.model and2 d_and(rise_delay=20p fall_delay=20p)
.model or2 d_or(rise_delay=20p fall_delay=20p)
.model inv2 d_inverter(rise_delay=10p fall_delay=10p)
.model late2 d_buffer(rise_delay=100p fall_delay=10p)
.model window2 d_buffer(rise_delay=230p fall_delay=10p)
.ends

* I_cp = 10 uA (ICP + 1), up current trimmed by 1.25 % a code about 16
.subckt ac_cpump UP UPB DN DNB ICP2 ICP1 ICP0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PRESET IREF VPRESET VCTRL VDD VSS
bicp icp VSS v = 10u * (1 + 4 * u(V(ICP2) - 0.9) + 2 * u(V(ICP1) - 0.9) + u(V(ICP0) - 0.9))
btrim trim VSS v = 16 * u(V(TRIM4) - 0.9) + 8 * u(V(TRIM3) - 0.9) + 4 * u(V(TRIM2) - 0.9) + 2 * u(V(TRIM1) - 0.9) + u(V(TRIM0) - 0.9)
bon on VSS v = 0.5 - 0.5 * tanh(30 * (V(PRESET) - 0.9))
bpump VSS VCTRL i = V(on) * V(icp) * ((1 + (V(trim) - 16) / 80) * (0.5 + 0.5 * tanh(30 * (V(UP) - 0.9))) - (0.5 + 0.5 * tanh(30 * (V(DN) - 0.9))))
bpreset VSS VCTRL i = (1 - V(on)) * (V(VPRESET) - V(VCTRL)) / 2k
rdiode IREF VSS 50k
.ends

.subckt ac_loopcap VCTRL VSS
c1 VCTRL VSS 2p
.ends

.subckt ac_bias EN IREF VPRESET VDD VSS
bon on VSS v = 0.5 + 0.5 * tanh(30 * (V(EN) - 0.9))
biref VDD IREF i = 10u * V(on)
bpreset drive VSS v = 1.05 * V(on)
rpreset drive VPRESET 5k
.ends

.subckt ac_outbuf IN OUT VDD VSS
bdrive drive VSS v = V(VDD) * (0.5 + 0.5 * tanh(30 * (V(IN) - V(VDD) / 2)))
rout drive OUT 200
.ends
