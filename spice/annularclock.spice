* annularclock top level, transistor blocks with estimated wire loads

.subckt annularclock REF_IN CLK_OUT EN INJ_EN LOCKED PRESET BAND2 BAND1 BAND0 NSEL2 NSEL1 NSEL0
+ ICP2 ICP1 ICP0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 REFB DIV REFLOST ARMEDQ WIDEQ EARLYQ VCTRL VDD VSS

xrefbuf REF_IN REFB REFBD VDD VSS ac_refbuf
xring MUX LINE VCTRL BAND2 BAND1 BAND0 REFBD SEL VDD VSS ac_ring
xearly LINE REFBD SEL WCLR EARLY VDD VSS ac_early
xdivider MUX LINE REFB REFBD NSEL2 NSEL1 NSEL0 INJ_EN LOCKED WIDE EARLY SEL FB FBREF PFDRST WCLR DIV
+ REFLOST ARMEDQ WIDEQ EARLYQ VDD VSS ac_divider
xpfd FBREF FB PFDRST UP UPB DN DNB WIDE WCLR VDD VSS ac_pfd
xcpump UP UPB DN DNB ICP2 ICP1 ICP0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PRESET IREF VPRESET VCTRL VDD VSS ac_cpump
xloopcap VCTRL VSS ac_loopcap
xbias EN IREF VPRESET VDD VSS ac_bias
xoutbuf MUX CLK_OUT VDD VSS ac_outbuf

* wire loads, 0.15 fF/um of met1 and met2 with vias
* 120 um: refbuf to the divider's arming check and the controller's clock pin
cw_refb REFB VSS 18f
* 120 um: refbuf to the mux, FBREF and the detector, drawn beside LINE
cw_refbd REFBD VSS 18f
* 60 um: mux to divider and output buffer
cw_mux MUX VSS 9f
* 40 um: regenerator to divider
cw_line LINE VSS 6f
* 40 um: divider back to the mux
cw_sel SEL VSS 6f
* 30 um
cw_fb FB VSS 4.5f
* 30 um, matched to FB
cw_fbref FBREF VSS 4.5f
* 30 um
cw_pfdrst PFDRST VSS 4.5f
* 40 um: divider to the PFD and the detector
cw_wclr WCLR VSS 6f
* 30 um
cw_wide WIDE VSS 4.5f
* 30 um
cw_early EARLY VSS 4.5f
* 100 um each: held flags to the controller
cw_armedq ARMEDQ VSS 15f
cw_wideq WIDEQ VSS 15f
cw_earlyq EARLYQ VSS 15f
* 30 um
cw_up UP VSS 4.5f
* 30 um
cw_upb UPB VSS 4.5f
* 30 um
cw_dn DN VSS 4.5f
* 30 um
cw_dnb DNB VSS 4.5f
* 60 um: pump, cap and the ring's control branch
cw_vctrl VCTRL VSS 9f
* 40 um
cw_iref IREF VSS 6f
* 40 um
cw_vpreset VPRESET VSS 6f
* 100 um towards the PHY's clock entry, added to its 200 fF
cw_clk_out CLK_OUT VSS 15f
.ends
