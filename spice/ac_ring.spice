* annularclock delay line, injection mux and LINE regenerator

.subckt ac_ring MUX LINE VCTRL BAND2 BAND1 BAND0 REFB SEL VDD VSS

* band decode and VCTRL branch
xdecode BAND2 BAND1 BAND0 SELB7 SELB6 SELB5 SELB4 SELB3 SELB2 SELB1 SELB0 VDD VSS ac_ring_decode
xbranch VCTRL SELB7 SELB6 SELB5 SELB4 SELB3 SELB2 SELB1 SELB0 VP VN VDD VSS ac_ring_branch

* injection mux, inverting into stage 1, with MUX buffered off the ring
xmux LINE REFB SEL MUXB MUX VDD VSS ac_ring_mux

* five starved stages
xstage1 MUXB S1 VP VN VDD VSS ac_ring_stage
xstage2 S1 S2 VP VN VDD VSS ac_ring_stage
xstage3 S2 S3 VP VN VDD VSS ac_ring_stage
xstage4 S3 S4 VP VN VDD VSS ac_ring_stage
xstage5 S4 S5 VP VN VDD VSS ac_ring_stage

* regenerator, one inversion, so the loop has seven with the mux
xregen S5 LINE VDD VSS ac_ring_regen

* wire loads, 0.15 fF/um
* 20 um: mux output to stage 1
cw_muxb MUXB VSS 3f
* 10 um
cw_s1 S1 VSS 1.5f
* 10 um
cw_s2 S2 VSS 1.5f
* 10 um
cw_s3 S3 VSS 1.5f
* 10 um
cw_s4 S4 VSS 1.5f
* 10 um
cw_s5 S5 VSS 1.5f
* 20 um: regenerator back to the mux
cw_line LINE VSS 3f
* 80 um: branch to the five stages
cw_vp VP VSS 12f
* 80 um
cw_vn VN VSS 12f
* 15 um each: decoder to the segment switches. SELB0 is tied low in the decoder and
* goes nowhere, because segment 0 is always on.
cw_selb1 SELB1 VSS 2.25f
cw_selb2 SELB2 VSS 2.25f
cw_selb3 SELB3 VSS 2.25f
cw_selb4 SELB4 VSS 2.25f
cw_selb5 SELB5 VSS 2.25f
cw_selb6 SELB6 VSS 2.25f
cw_selb7 SELB7 VSS 2.25f
.ends
