* ac_divider: TSPC modulo-N counter of MUX, injection select, PFD reset, loss of reference and held flags

.subckt ac_divider MUX LINE REFB REFBD NSEL2 NSEL1 NSEL0 INJ_EN LOCKED WIDE EARLY SEL FB FBREF PFDRST
+ WCLR DIV REFLOST ARMEDQ WIDEQ EARLYQ VDD VSS

* input buffers
xmuxn MUX MUXN VDD VSS ac_divider_inv
xclk MUXN CLK VDD VSS ac_divider_invx4
xlinen LINE LINEN VDD VSS ac_divider_invx2
xlinei LINEN LINEI VDD VSS ac_divider_inv
* its own inverter, so that the flops of the check sample REFB about when SEL's set gate does
xlinef LINE LINEF VDD VSS ac_divider_inv

* terminal count K = N - 1 = NSEL + 3, held as its complement KN
* KN0 is NSEL0 itself
xnsel0n NSEL0 NSEL0N VDD VSS ac_divider_inv
xnsel1n NSEL1 NSEL1N VDD VSS ac_divider_inv
xnsel2n NSEL2 NSEL2N VDD VSS ac_divider_inv
xkn1 NSEL1 NSEL0 NSEL1N NSEL0N KN1 VDD VSS ac_divider_aoi22
xcarry NSEL1N NSEL0N CARRY VDD VSS ac_divider_nand2
xcarryn NSEL1 NSEL0 CARRYN VDD VSS ac_divider_nor2
xkn2 NSEL2 CARRYN NSEL2N CARRY KN2 VDD VSS ac_divider_aoi22

* down counter from K to 0, the MUX edge after 0 reloads K and is the injected one
xq0 CLK D0 Q0 Q0N VDD VSS ac_divider_tspc
xq1 CLK D1 Q1 Q1N VDD VSS ac_divider_tspc
xq2 CLK D2 Q2 Q2N VDD VSS ac_divider_tspc

* TCL is the terminal count, or a re-phase arming: that comes in any state, so while its SEL is high
* the injected edge loads K as the wrap does, with the count's own terms masked. A normal arming is in
* state 0 already. The reload is a fourth input of the terminal-count gate, because an inverter and a
* NAND2 after it stopped the counter at 1.2 GHz at ss_125c_1v71.
xreloadn SELB FREEN RELOADN VDD VSS ac_divider_nand2
xtcl Q2 Q1 Q0 RELOADN TCL VDD VSS ac_divider_oai31
xtcln TCL TCLN VDD VSS ac_divider_inv
xdec1 Q1 Q0 Q1N Q0N DEC1N VDD VSS ac_divider_aoi22
xany Q1N Q0N ANY10 VDD VSS ac_divider_nand2
xnone Q1 Q0 NONE10 VDD VSS ac_divider_nor2
xdec2 Q2 ANY10 Q2N NONE10 DEC2N VDD VSS ac_divider_aoi22
xd0 TCL NSEL0 Q0 RELOADN D0 VDD VSS ac_divider_aoi22
xd1 TCL KN1 DEC1N RELOADN D1 VDD VSS ac_divider_aoi22
xd2 TCL KN2 DEC2N RELOADN D2 VDD VSS ac_divider_aoi22

* wrap flag and divided output, high in the two states after the wrap
xwrap CLK TCL WRAP WRAPN VDD VSS ac_divider_tspc
xdivd TCLN WRAPN DIVD VDD VSS ac_divider_nand2
xdiv CLK DIVD DIVQ DIVQN VDD VSS ac_divider_tspc
xdivo DIVQN DIV VDD VSS ac_divider_invx4

* INJ_EN retimed on the LINE fall of the first state after the wrap, cleared at once when it falls
xcken LINEI WRAPN CKEN VDD VSS ac_divider_nor2
xenr INJ_EN CKEN INJ_EN ENR ENRN VDD VSS ac_divider_dffr

* reference low on both taps, the condition for arming
* REFBD must be low as well, or a REFB that fell just before LINE would leave the mux switching to a high REFBD.
xreflow REFB REFBD REFLOW VDD VSS ac_divider_nor2

* check flag, registered on the LINE rise just before the MUX edge that enters the last state
* LINE leads MUX by the mux and its buffer, so ARM is ready half a ring period before the arming LINE
* fall. Clocked from MUX, it came through the buffer, the clock driver and a TSPC stage and rose at
* about that fall at the slow corner, which cut the arming pulse to a runt.
* Only a phased cycle (FREE set, the PFD released by an injection that ended on REFBD) is checked.
xarmen Q0 FREE VDD ARMEN VDD VSS ac_divider_nand3
xarmd Q2 Q1 ARMEN ARMD VDD VSS ac_divider_nor3
xarm LINEI ARMD ARM ARMN VDD VSS ac_divider_tspc

* REFB seen since the last injection, held clear while SEL is high
xseen VDD REFB SELI SEEN SEENN VDD VSS ac_divider_dffr

* outcome of the check at the LINE fall: normal arming with both taps low and no REFB rise since the
* injection, compare only with REFB high, and otherwise the ring is over half a period late
xnormn REFLOW SEENN NORMN VDD VSS ac_divider_nand2
xrefbn REFB REFBN VDD VSS ac_divider_inv
xcmpd ARM REFB CMPD VDD VSS ac_divider_and2
xlatechk ARM REFBN NORMN LATECHKN VDD VSS ac_divider_nand3

* Compare only: FB passes the ring's own next LINE rise and closes at the LINE fall after it, where
* the PFD is held and the cycle becomes unphased. A late check holds it at its own fall.
* A REFB edge just after the check's LINE fall can reach this flop and still let SETN through, so
* an arming that SEL has taken clears it. In the loop at tt_27c_1v80 both acted together and every
* cycle of a ring about 0.2 ns late pumped down.
xcmprn HOLD SELB CMPRN VDD VSS ac_divider_nor2
xcompare CMPD LINEF CMPRN COMPARE COMPAREN VDD VSS ac_divider_dffr
xunphd LATECHKN COMPAREN UNPHD VDD VSS ac_divider_nand2
xunph UNPHD LINEF HOLDN UNPH UNPHN VDD VSS ac_divider_dffr
xselc SELI COMPAREN SELC VDD VSS ac_divider_nand2

* re-phase: LINE falls counted from REFB's fall (or a timeout), armed at the second for N = 4 to 6
* and the third for N = 7 and 8 in an unphased cycle, so that the wait for REFBD stays under the
* shortest timeout. After a timeout it arms one fall later. At the third fall after a dropped pulse
* the wait at ff_m40c_1v89 was 3.47 ns against a timeout of 3.26 ns, which raised REFLOST.
xk3n NSEL1 NSEL0 NSEL2 K3N VDD VSS ac_divider_aoi21
xk3 K3N K3 VDD VSS ac_divider_inv
* Held clear while the divider is held as well, so that no re-phase arming survives from before
* enable. Left free there, RARM could set SEL at the operating point against the timeout, and
* the loop deck's operating point failed in every method at tt_27c_1v80 and ss_125c_1v71.
xfallrn REFB TIMEOUT HOLD FALLRN VDD VSS ac_divider_nor3
xfall1 VDD LINEF FALLRN FALL1 FALL1N VDD VSS ac_divider_dffr
xfall2 FALL1 LINEF FALLRN FALL2 FALL2N VDD VSS ac_divider_dffr
xfall3 FALL2 LINEF FALLRN FALL3 FALL3N VDD VSS ac_divider_dffr
xafter VDD TIMEOUT REFBN AFTER AFTERN VDD VSS ac_divider_dffr
xgsel FALL1 K3N FALL2 K3 GSELN VDD VSS ac_divider_aoi22
xgsel3 FALL2 K3N FALL3 K3 GSEL3N VDD VSS ac_divider_aoi22
xgselt GSELN AFTERN GSEL3N AFTER GSELT VDD VSS ac_divider_aoi22
xgseltn GSELT GSELTN VDD VSS ac_divider_inv
xrarmd GSELTN FREE HOLD RARMD VDD VSS ac_divider_nor3
* Cleared with the count of falls, or a flag left set while the ring waited at the mux would arm
* again at the first LINE fall after a timeout.
xrarm RARMD LINEI FALLRN RARM RARMN VDD VSS ac_divider_dffr

* SEL set on the LINE fall by a normal or a re-phase arming, cleared by LINE and REFBD high or by the
* timeout
xarmokn ARM SEENN RARM ARMOKN VDD VSS ac_divider_aoi21
xarmok ARMOKN ARMOK VDD VSS ac_divider_inv
xsetn LINEN REFLOW ARMOK SETN VDD VSS ac_divider_nand3
xclrn LINE REFBD TIMEOUT CLRN VDD VSS ac_divider_aoi21
xsel SETN CLRN SEL SELN VDD VSS ac_divider_latch
xseli SEL SELI VDD VSS ac_divider_inv
* a copy of SEL for the select and re-phase gates, so that they do not load the latch
xselb SELI SELB VDD VSS ac_divider_inv

* SEL timeout, started by LINE rising while SEL is high
xtimen SEL LINEI TIMEN VDD VSS ac_divider_nand2
xtimea TIMEN TIMEA VDD VSS ac_divider_inv
xtimeout TIMEA TIMEOUT VDD VSS ac_divider_timeout

* arming pulse on PFDRST, from the LINE fall to the fall of the delayed LINE, at normal armings only
* Once SEL is set the pulse ignores REFB, so a reference edge just after the arming cannot cut it short.
xlined LINE LINED VDD VSS ac_divider_delay
xpulsex NORMN SELI PULSEX VDD VSS ac_divider_nand2
xpulsen ARM PULSEX LINED PULSEN VDD VSS ac_divider_nand3
xpulse LINE PULSEN PULSE VDD VSS ac_divider_nor2

* Once locked, a compared cycle whose REFBD has not come by the time LINEW rises is ended by holding
* the PFD, so a dropped reference pulse costs one short DN rather than a whole timeout of it. The hold
* reaches PFDRST through its own input of the PFDRST gate at once and is kept by the release flop.
* Through a NOR2 on FREEN in front of the old gate it slowed the release and the timeout's reset by
* 80 to 170 ps at ss_125c_1v71. LINEW trails LINE by two
* inverters of its own, which leaves about 100 ps of lead in lock before a comparison is bounded.
* Taken from LINEN they would load the select path.
xlinewn LINE LINEWN VDD VSS ac_divider_inv
xlinew LINEWN LINEW VDD VSS ac_divider_inv
xboundn LINEW SELB LOCKED BOUNDN VDD VSS ac_divider_nand3
xbound BOUNDN REFBD BOUND VDD VSS ac_divider_nor2
xendn UNPH BOUND ENDN VDD VSS ac_divider_nor2
xend ENDN PHASEEND VDD VSS ac_divider_inv

* PFD held in reset while disabled or lost, from a timeout on, and in every unphased cycle. It is
* released by the fall of SEL at the end of an injection that did not time out, so the next cycle is
* phased and compared. A timeout resets the flop before SEL falls and holds it until SELN has risen,
* so it stays held.
xhold ENR LOSTN HOLD VDD VSS ac_divider_nand2
xholdn HOLD HOLDN VDD VSS ac_divider_inv
xfreern HOLD TIMEOUT PHASEEND FREERN VDD VSS ac_divider_nor3
xfree VDD SELN FREERN FREE FREEN VDD VSS ac_divider_dffr
* The timeout holds the PFD through the same input, ahead of the release flop. Through the flop alone
* PFDRST followed the timeout's SEL fall by 389 ps at ss_125c_1v71, against 300.
xboundi BOUND TIMEOUT BOUNDI VDD VSS ac_divider_nor2
xpfdrst LINE PULSEN FREE BOUNDI PFDRST VDD VSS ac_divider_oai211

* timeout count, cleared while REFB is high, two timeouts raise REFLOST
xt1rn REFB HOLD T1RN VDD VSS ac_divider_nor2
xt1 VDD TIMEOUT T1RN T1 T1N VDD VSS ac_divider_dffr
xt2 T1 TIMEOUT ENR T2 T2N VDD VSS ac_divider_dffr

* REFB watchdog, clocked on the DIV fall and cleared while the reference is low
* Two DIV edges inside one high phase of REFB mean that it is stuck high.
xw1rn REFLOW HOLD W1RN VDD VSS ac_divider_nor2
xw1 VDD DIVQN W1RN W1 W1N VDD VSS ac_divider_dffr
xlostd W1N LOSTQN LOSTD VDD VSS ac_divider_nand2
xlost LOSTD DIVQN ENR LOST LOSTQN VDD VSS ac_divider_dffr

* REFLOST, latched until the retimed INJ_EN falls
xlostn LOST T2 LOSTN VDD VSS ac_divider_nor2
xlosto LOSTN REFLOST VDD VSS ac_divider_invx4

* armed flag, set by a normal arming's SEL (the PFD free) and cleared by WCLR
xarmset SELB FREE ARMSETN VDD VSS ac_divider_nand2
xarmed ARMSETN ARMEDB ARMED VDD VSS ac_divider_nand2
xarmedb ARMED WCLRN ARMEDB VDD VSS ac_divider_nand2

* half count: HALF is high floor(N / 2) states after the wrap, taken from a shift register on WRAP
* so that nothing more loads the counter's own nets
xh1 CLK WRAP H1 H1N VDD VSS ac_divider_tspc
xh2 CLK H1 H2 H2N VDD VSS ac_divider_tspc
xh3 CLK H2 H3 H3N VDD VSS ac_divider_tspc
xh4 CLK H3 H4 H4N VDD VSS ac_divider_tspc
xn45 NSEL2 NSEL1 N45 VDD VSS ac_divider_nor2
xn67 NSEL1N NSEL2 N67 VDD VSS ac_divider_nor2
xhalf2 H2 N45 HALF2N VDD VSS ac_divider_nand2
xhalf3 H3 N67 HALF3N VDD VSS ac_divider_nand2
xhalf4 H4 NSEL2 HALF4N VDD VSS ac_divider_nand2
xhalf HALF2N HALF3N HALF4N HALF VDD VSS ac_divider_nand3

* held flags, copied at the start of state M, then WCLR clears their sources
xarmedq ARMED HALF VDD ARMEDQ ARMEDQN VDD VSS ac_divider_dffr
xwideq WIDE HALF VDD WIDEQ WIDEQN VDD VSS ac_divider_dffr
xearlyq EARLY HALF VDD EARLYQ EARLYQN VDD VSS ac_divider_dffr
xhalfdly HALF HALFDLY VDD VSS ac_divider_delay
xwclrn HALF HALFDLY WCLRN VDD VSS ac_divider_nand2
xwclr WCLRN WCLR VDD VSS ac_divider_invx2

* matched gates into the PFD
xfb LINE SELC FB VDD VSS ac_divider_and2
xfbref REFBD VDD FBREF VDD VSS ac_divider_and2

* wire loads, 0.15 fF/um
* 20 um
cw_muxn MUXN VSS 3f
* 90 um, clock to ten flops
cw_clk CLK VSS 13.5f
* 20 um
cw_linen LINEN VSS 3f
* 30 um
cw_linei LINEI VSS 4.5f
* 10 um
cw_nsel0n NSEL0N VSS 1.5f
* 10 um
cw_nsel1n NSEL1N VSS 1.5f
* 10 um
cw_nsel2n NSEL2N VSS 1.5f
* 10 um
cw_kn1 KN1 VSS 1.5f
* 10 um
cw_kn2 KN2 VSS 1.5f
* 10 um
cw_carry CARRY VSS 1.5f
* 10 um
cw_carryn CARRYN VSS 1.5f
* 10 um
cw_d0 D0 VSS 1.5f
* 10 um
cw_d1 D1 VSS 1.5f
* 10 um
cw_d2 D2 VSS 1.5f
* 30 um
cw_q0 Q0 VSS 4.5f
* 20 um
cw_q0n Q0N VSS 3f
* 30 um
cw_q1 Q1 VSS 4.5f
* 20 um
cw_q1n Q1N VSS 3f
* 20 um
cw_q2 Q2 VSS 3f
* 20 um
cw_q2n Q2N VSS 3f
* 30 um
cw_tcl TCL VSS 4.5f
* 30 um
cw_tcln TCLN VSS 4.5f
* 10 um
cw_dec1n DEC1N VSS 1.5f
* 10 um
cw_any10 ANY10 VSS 1.5f
* 10 um
cw_none10 NONE10 VSS 1.5f
* 10 um
cw_dec2n DEC2N VSS 1.5f
* 10 um
cw_wrap WRAP VSS 1.5f
* 20 um
cw_wrapn WRAPN VSS 3f
* 10 um
cw_divd DIVD VSS 1.5f
* 10 um
cw_divq DIVQ VSS 1.5f
* 30 um
cw_divqn DIVQN VSS 4.5f
* 20 um
cw_cken CKEN VSS 3f
* 30 um
cw_enr ENR VSS 4.5f
* 10 um
cw_enrn ENRN VSS 1.5f
* 30 um
cw_reflow REFLOW VSS 4.5f
* 10 um
cw_armen ARMEN VSS 1.5f
* 10 um
cw_armd ARMD VSS 1.5f
* 20 um
cw_arm ARM VSS 3f
* 10 um
cw_armn ARMN VSS 1.5f
* 10 um
cw_setn SETN VSS 1.5f
* 20 um
cw_clrn CLRN VSS 3f
* 20 um, to the latch and the release flop
cw_seln SELN VSS 3f
* 20 um
cw_seli SELI VSS 3f
* 10 um
cw_timen TIMEN VSS 1.5f
* 10 um
cw_timea TIMEA VSS 1.5f
* 40 um
cw_timeout TIMEOUT VSS 6f
* 20 um
cw_lined LINED VSS 3f
* 10 um
cw_pulsex PULSEX VSS 1.5f
* 20 um
cw_pulsen PULSEN VSS 3f
* 10 um
cw_pulse PULSE VSS 1.5f
* 10 um
cw_hold HOLD VSS 1.5f
* 10 um
cw_freern FREERN VSS 1.5f
* 20 um
cw_free FREE VSS 3f
* 10 um
cw_freen FREEN VSS 1.5f
* 20 um
cw_t1rn T1RN VSS 3f
* 10 um
cw_t1 T1 VSS 1.5f
* 10 um
cw_t1n T1N VSS 1.5f
* 10 um
cw_t2 T2 VSS 1.5f
* 10 um
cw_t2n T2N VSS 1.5f
* 20 um
cw_w1rn W1RN VSS 3f
* 10 um
cw_w1 W1 VSS 1.5f
* 10 um
cw_w1n W1N VSS 1.5f
* 10 um
cw_lostd LOSTD VSS 1.5f
* 10 um
cw_lost LOST VSS 1.5f
* 10 um
cw_lostqn LOSTQN VSS 1.5f
* 30 um
cw_lostn LOSTN VSS 4.5f
* 20 um
cw_armed ARMED VSS 3f
* 10 um
cw_armedb ARMEDB VSS 1.5f
* 10 um
cw_h1 H1 VSS 1.5f
* 10 um
cw_h2 H2 VSS 1.5f
* 10 um
cw_h3 H3 VSS 1.5f
* 10 um
cw_h4 H4 VSS 1.5f
* 10 um
cw_n45 N45 VSS 1.5f
* 10 um
cw_n67 N67 VSS 1.5f
* 10 um
cw_half2n HALF2N VSS 1.5f
* 10 um
cw_half3n HALF3N VSS 1.5f
* 10 um
cw_half4n HALF4N VSS 1.5f
* 40 um, clock of the held flags
cw_half HALF VSS 6f
* 10 um
cw_halfdly HALFDLY VSS 1.5f
* 20 um
cw_wclrn WCLRN VSS 3f
* 10 um
cw_armedqn ARMEDQN VSS 1.5f
* 10 um
cw_wideqn WIDEQN VSS 1.5f
* 10 um
cw_earlyqn EARLYQN VSS 1.5f
* 30 um, to the fall-clocked flops
cw_linef LINEF VSS 4.5f
* 10 um each, select and re-phase logic
cw_reloadn RELOADN VSS 1.5f
cw_seen SEEN VSS 1.5f
cw_seenn SEENN VSS 1.5f
cw_normn NORMN VSS 1.5f
cw_refbn REFBN VSS 1.5f
cw_cmpd CMPD VSS 1.5f
cw_latechkn LATECHKN VSS 1.5f
cw_cmprn CMPRN VSS 1.5f
cw_compare COMPARE VSS 1.5f
cw_comparen COMPAREN VSS 1.5f
cw_unphd UNPHD VSS 1.5f
cw_unph UNPH VSS 1.5f
cw_unphn UNPHN VSS 1.5f
cw_selc SELC VSS 1.5f
cw_k3n K3N VSS 1.5f
cw_k3 K3 VSS 1.5f
cw_fallrn FALLRN VSS 1.5f
cw_fall1 FALL1 VSS 1.5f
cw_fall1n FALL1N VSS 1.5f
cw_fall2 FALL2 VSS 1.5f
cw_fall2n FALL2N VSS 1.5f
cw_gseln GSELN VSS 1.5f
cw_fall3 FALL3 VSS 1.5f
cw_fall3n FALL3N VSS 1.5f
cw_after AFTER VSS 1.5f
cw_aftern AFTERN VSS 1.5f
cw_gsel3n GSEL3N VSS 1.5f
cw_gselt GSELT VSS 1.5f
cw_gseltn GSELTN VSS 1.5f
cw_rarmd RARMD VSS 1.5f
cw_rarm RARM VSS 1.5f
cw_rarmn RARMN VSS 1.5f
cw_armokn ARMOKN VSS 1.5f
cw_armok ARMOK VSS 1.5f
cw_boundn BOUNDN VSS 1.5f
cw_bound BOUND VSS 1.5f
cw_endn ENDN VSS 1.5f
cw_phaseend PHASEEND VSS 1.5f
cw_holdn HOLDN VSS 1.5f
cw_armsetn ARMSETN VSS 1.5f
cw_boundi BOUNDI VSS 1.5f
cw_linewn LINEWN VSS 1.5f
cw_linew LINEW VSS 1.5f
cw_selb SELB VSS 3f
.ends
