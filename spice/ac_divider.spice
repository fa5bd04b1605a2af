* ac_divider: TSPC modulo-N counter of MUX, injection select, timeout and REFB watchdog

.subckt ac_divider MUX LINE REFB NSEL2 NSEL1 NSEL0 INJ_EN SEL FB FBREF PFDRST DIV REFLOST VDD VSS

* input buffers
xmuxn MUX MUXN VDD VSS ac_divider_inv
xclk MUXN CLK VDD VSS ac_divider_invx4
xlinen LINE LINEN VDD VSS ac_divider_invx2
xlinei LINEN LINEI VDD VSS ac_divider_inv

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
xtc Q2 Q1 Q0 TC VDD VSS ac_divider_nor3
xtcn TC TCN VDD VSS ac_divider_inv
xdec1 Q1 Q0 Q1N Q0N DEC1N VDD VSS ac_divider_aoi22
xany Q1N Q0N ANY10 VDD VSS ac_divider_nand2
xnone Q1 Q0 NONE10 VDD VSS ac_divider_nor2
xdec2 Q2 ANY10 Q2N NONE10 DEC2N VDD VSS ac_divider_aoi22
xd0 TC NSEL0 Q0 D0 VDD VSS ac_divider_aoi21
xd1 TC KN1 DEC1N D1 VDD VSS ac_divider_aoi21
xd2 TC KN2 DEC2N D2 VDD VSS ac_divider_aoi21

* wrap flag and divided output, high in the two states after the wrap
xwrap CLK TC WRAP WRAPN VDD VSS ac_divider_tspc
xdivd TCN WRAPN DIVD VDD VSS ac_divider_nand2
xdiv CLK DIVD DIVQ DIVQN VDD VSS ac_divider_tspc
xdivo DIVQN DIV VDD VSS ac_divider_invx4

* INJ_EN retimed on the LINE fall of the first state after the wrap
xcken LINEI WRAPN CKEN VDD VSS ac_divider_nor2
xenr INJ_EN CKEN VDD ENR ENRN VDD VSS ac_divider_dffr

* REFB watchdog, clocked on the DIV fall two ring cycles after the wrap
* It counts only after the first arming, because until then the ring runs free and DIV slips against REFB.
xrefd1 REFB REFD1 VDD VSS ac_divider_delay
xrefd2 REFD1 REFD VDD VSS ac_divider_delay
xrefn REFB REFN VDD VSS ac_divider_invx2
xrefp REFN REFD REFP VDD VSS ac_divider_nor2
xactive VDD SEL INJ_EN ACTIVE ACTIVEN VDD VSS ac_divider_dffr
xw1rn REFP ACTIVEN W1RN VDD VSS ac_divider_nor2
xw1 VDD DIVQN W1RN W1 W1N VDD VSS ac_divider_dffr
xlostd W1N LOSTN LOSTD VDD VSS ac_divider_nand2
xlost LOSTD DIVQN INJ_EN LOST LOSTN VDD VSS ac_divider_dffr
xlosto LOSTN REFLOST VDD VSS ac_divider_invx4

* arming flag, registered so that it is ready long before LINE falls in the last state
xarmen Q0 ENR LOSTN ARMEN VDD VSS ac_divider_nand3
xarmd Q2 Q1 ARMEN ARMD VDD VSS ac_divider_nor3
xarm CLK ARMD ARM ARMN VDD VSS ac_divider_tspc

* SEL set on the LINE fall if REFB is low, cleared by LINE and REFB high or by the timeout
xsetn LINEN REFN ARM SETN VDD VSS ac_divider_nand3
xclrn LINE REFB TIMEOUT CLRN VDD VSS ac_divider_aoi21
xsel SETN CLRN SEL SELN VDD VSS ac_divider_latch

* SEL timeout, started by LINE rising while SEL is high
xtimen SEL LINEI TIMEN VDD VSS ac_divider_nand2
xtimea TIMEN TIMEA VDD VSS ac_divider_inv
xtimeout TIMEA TIMEOUT VDD VSS ac_divider_timeout

* PFD reset, held while disabled, pulsed at each arming
xhold ENR LOSTN HOLD VDD VSS ac_divider_nand2
xholdn HOLD HOLDN VDD VSS ac_divider_inv
xlined LINE LINED VDD VSS ac_divider_delay
xpulsen ARM REFN LINED PULSEN VDD VSS ac_divider_nand3
xpfdrst LINE PULSEN HOLDN PFDRST VDD VSS ac_divider_oai21

* matched gates into the PFD
xfb LINE SEL FB VDD VSS ac_divider_and2
xfbref REFB VDD FBREF VDD VSS ac_divider_and2

* wire loads, 0.15 fF/um
* 20 um
cw_muxn MUXN VSS 3f
* 60 um, clock to six flops
cw_clk CLK VSS 9f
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
cw_tc TC VSS 4.5f
* 30 um
cw_tcn TCN VSS 4.5f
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
* 10 um
cw_refd1 REFD1 VSS 1.5f
* 20 um
cw_refd REFD VSS 3f
* 20 um
cw_refn REFN VSS 3f
* 10 um
cw_refp REFP VSS 1.5f
* 20 um
cw_w1rn W1RN VSS 3f
* 10 um
cw_active ACTIVE VSS 1.5f
* 10 um
cw_activen ACTIVEN VSS 1.5f
* 10 um
cw_w1 W1 VSS 1.5f
* 10 um
cw_w1n W1N VSS 1.5f
* 10 um
cw_lostd LOSTD VSS 1.5f
* 10 um
cw_lost LOST VSS 1.5f
* 30 um
cw_lostn LOSTN VSS 4.5f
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
* 10 um
cw_seln SELN VSS 1.5f
* 10 um
cw_timen TIMEN VSS 1.5f
* 10 um
cw_timea TIMEA VSS 1.5f
* 30 um
cw_timeout TIMEOUT VSS 4.5f
* 20 um
cw_lined LINED VSS 3f
* 10 um
cw_pulsen PULSEN VSS 1.5f
* 10 um
cw_hold HOLD VSS 1.5f
* 20 um
cw_holdn HOLDN VSS 3f
.ends
