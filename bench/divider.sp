divider: ac_divider on ac_ring, ac_refbuf and ac_pfd at N = 8, counter at 1.2 GHz

* 1 Tohm from every node to ground. Without it the run at 125 C stopped on a timestep failure once REFB stopped.
.option rshunt=1e12

* KLU and device bypass halve the CPU time of the two runs.
.option klu bypass=1

* ring bias, band 5 at the preset voltage for about 800 MHz
.param vctrl=1.05

* reference train from t0 with period pref until tstop
.param t0=3n pref=10n tstop=10p

* single reference pulses, one at 0.5 ns for the delay from source to REFB and five placed against the ring
.param s1=1 s2=1.1 s3=1.2 s4=1.3 s5=1.4

* reference stuck high from th on
.param th=47n

* INJ_EN rises at tg1, falls at tg2, and so on
.param tg1=2n tg2=45n tg3=49n tg4=4

* EARLY events
.param e1=1 e2=1.1 e3=1.2

* clock of the stand-alone counter, 1.2 GHz
.param pcount=0.8333n

vdd vdd 0 {vdd}
vctrl vctrl 0 {vctrl}

* reference through kit gates and ac_refbuf
vtrain train 0 pulse(0 {vdd} {t0} 50p 50p 5n {pref})
vwindow window 0 pwl(0 {vdd} {tstop} {vdd} {tstop+50p} 0)
vsingle single 0 pwl(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0 {s1} 0 {s1+50p} {vdd} {s1+5n} {vdd} {s1+5.05n} 0
+ {s2} 0 {s2+50p} {vdd} {s2+5n} {vdd} {s2+5.05n} 0 {s3} 0 {s3+50p} {vdd} {s3+5n} {vdd} {s3+5.05n} 0
+ {s4} 0 {s4+50p} {vdd} {s4+5n} {vdd} {s4+5.05n} 0 {s5} 0 {s5+50p} {vdd} {s5+5n} {vdd} {s5+5.05n} 0)
xgate train window 0 0 vdd vdd refgated sky130_fd_sc_hd__and2_1
xgatesingle single vdd 0 0 vdd vdd singlegated sky130_fd_sc_hd__and2_1
vhigh high 0 pwl(0 0 {th} 0 {th+50p} {vdd})
xgatehigh high vdd 0 0 vdd vdd highgated sky130_fd_sc_hd__and2_1
xmerge refgated singlegated highgated 0 0 vdd vdd ref_in sky130_fd_sc_hd__or3_1
xrefbuf ref_in refb refbd vdd 0 ac_refbuf

* enable from the controller
vinj injsrc 0 pwl(0 0 {tg1} 0 {tg1+50p} {vdd} {tg2} {vdd} {tg2+50p} 0 {tg3} 0 {tg3+50p} {vdd}
+ {tg4} {vdd} {tg4+50p} 0)
xinj injsrc 0 0 vdd vdd inj_en sky130_fd_sc_hd__buf_2

* ring at band 5, N = 8
xring mux line vctrl vdd 0 vdd refbd sel vdd 0 ac_ring
xdut mux line refb refbd vdd 0 0 inj_en wide early sel fb fbref pfdrst wclr div reflost armedq wideq earlyq
+ vdd 0 ac_divider
xpfd fbref fb pfdrst up upb dn dnb wide wclr vdd 0 ac_pfd

* ac_early is not drawn yet. A kit flop set at e1 to e3 and cleared by WCLR stands in for its EARLY,
* and kit inverters for its inputs.
vearly esrc 0 pwl(0 0 {e1} 0 {e1+50p} {vdd} {e1+200p} {vdd} {e1+250p} 0 {e2} 0 {e2+50p} {vdd}
+ {e2+200p} {vdd} {e2+250p} 0 {e3} 0 {e3+50p} {vdd} {e3+200p} {vdd} {e3+250p} 0)
xeclk esrc 0 0 vdd vdd eclk sky130_fd_sc_hd__buf_1
xwclrb wclr 0 0 vdd vdd wclrb sky130_fd_sc_hd__inv_1
xearly eclk vdd wclrb 0 0 vdd vdd early sky130_fd_sc_hd__dfrtp_1
xearlyline line 0 0 vdd vdd nc_eline sky130_fd_sc_hd__inv_1
xearlyref refbd 0 0 vdd vdd nc_eref sky130_fd_sc_hd__inv_1
xearlysel sel 0 0 vdd vdd nc_esel sky130_fd_sc_hd__inv_1

* output buffer on MUX
xmuxload mux 0 0 vdd vdd nc_mux sky130_fd_sc_hd__inv_4

* pump switches
cup up 0 6f
cupb upb 0 6f
cdn dn 0 6f
cdnb dnb 0 6f

* controller pins, 100 um away
xdivload div 0 0 vdd vdd nc_div sky130_fd_sc_hd__inv_1
xlostload reflost 0 0 vdd vdd nc_lost sky130_fd_sc_hd__inv_1
xarmedload armedq 0 0 vdd vdd nc_armedq sky130_fd_sc_hd__inv_1
xwideload wideq 0 0 vdd vdd nc_wideq sky130_fd_sc_hd__inv_1
xearlyload earlyq 0 0 vdd vdd nc_earlyq sky130_fd_sc_hd__inv_1
xctlclk refb 0 0 vdd vdd nc_ctlclk sky130_fd_sc_hd__inv_1

* top-level wires
cw_refb refb 0 18f
cw_refbd refbd 0 18f
cw_mux mux 0 9f
cw_line line 0 6f
cw_sel sel 0 6f
cw_fb fb 0 4.5f
cw_fbref fbref 0 4.5f
cw_pfdrst pfdrst 0 4.5f
cw_wclr wclr 0 9f
cw_wide wide 0 4.5f
cw_early early 0 4.5f
cw_div div 0 15f
cw_reflost reflost 0 15f
cw_armedq armedq 0 15f
cw_wideq wideq 0 15f
cw_earlyq earlyq 0 15f

* stand-alone counter at 1.2 GHz, N stepped from 4 to 8
vcount countsrc 0 pulse(0 {vdd} 1n 40p 40p {pcount/2-40p} {pcount})
xcountclk countsrc 0 0 vdd vdd muxc sky130_fd_sc_hd__inv_2
xcountline muxc 0 0 vdd vdd linec sky130_fd_sc_hd__inv_1
vnc2 nc2src 0 pwl(0 0 48.7n 0 48.75n {vdd})
vnc1 nc1src 0 pwl(0 0 20.5n 0 20.55n {vdd} 48.7n {vdd} 48.75n 0)
vnc0 nc0src 0 pwl(0 0 9.7n 0 9.75n {vdd} 20.5n {vdd} 20.55n 0 33.5n 0 33.55n {vdd} 48.7n {vdd} 48.75n 0)
xnc2 nc2src 0 0 vdd vdd nc2 sky130_fd_sc_hd__buf_1
xnc1 nc1src 0 0 vdd vdd nc1 sky130_fd_sc_hd__buf_1
xnc0 nc0src 0 0 vdd vdd nc0 sky130_fd_sc_hd__buf_1
xcount muxc linec 0 0 nc2 nc1 nc0 0 0 0 selc fbc fbrefc rstc wclrc divc lostc armedqc wideqc earlyqc
+ vdd 0 ac_divider
xcountload divc 0 0 vdd vdd nc_divc sky130_fd_sc_hd__inv_1

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12

* Only variables outlive a tran, so every figure that a later run needs is kept as one.

* REFB stuck low after one pulse, injection on at 2 ns and off at 45 ns, then REFB stuck high
* from 47 ns and injection on again at 49 ns; counter at 1.2 GHz
tran 2p 80n 0 20p
wrdata divider_stuck.txt v(mux) v(line) v(sel) v(refb) v(refbd) v(fb) v(fbref) v(pfdrst) v(wclr) v(div) v(reflost) v(armedq) v(wideq) v(earlyq) v(up) v(dn) v(wide) v(early) v(inj_en) v(xdut.half) v(xdut.armed) v(muxc) v(divc) v(nc2) v(nc1) v(nc0)
let vh = v(vdd)[0] / 2
set vhv = "$&vh"
meas tran tref when v(refb)=$vhv rise=1 td=0.3n
meas tran tsel when v(sel)=$vhv rise=1 td=0.3n
let tfind = tsel - 0.6e-9
set tfinds = "$&tfind"
meas tran tfall when v(line)=$vhv fall=1 td=$tfinds
meas tran ttimeout when v(sel)=$vhv fall=1 td=$&tsel
meas tran tresume when v(mux)=$vhv rise=1 td=$&ttimeout
meas tran tsel2 when v(sel)=$vhv rise=1 td=$&tresume
let tfind = tsel2 - 0.6e-9
set tfinds = "$&tfind"
meas tran tfall2 when v(line)=$vhv fall=1 td=$tfinds
let tfind = tresume + 0.1e-9
set tfinds = "$&tfind"
meas tran tlinemux trig v(line) val=$vhv rise=1 td=$tfinds targ v(mux) val=$vhv rise=1 td=$tfinds

* REFBD's delay and the free ring's period, both settled, from the reference stuck high
meas tran refbd_settled trig v(refb) val=$vhv rise=1 td=46n targ v(refbd) val=$vhv rise=1 td=46n
meas tran tring12 trig v(mux) val=$vhv rise=1 td=57n targ v(mux) val=$vhv rise=13 td=57n

* REFB to the arming LINE fall in lock: REFBD, the mux, then the ring from its injected edge.
* The ring restarts 40 to 100 ps later from REFBD than from the timeout, so 70 ps is added here.
let period = tring12 / 12
let lead = refbd_settled + tlinemux + tfall2 - tresume + 70e-12
let delta = tref - 0.5e-9
let pfast = floor(8 * 1.19 * period / 1e-12) * 1e-12
let t0v = tfall + 4.5e-9 - delta
print period lead delta pfast t0v
set pfasts = "$&pfast"
set t0s = "$&t0v"

* first arming 4.5 ns ahead of REFB with the ring one band step (1.19 times) fast, three cycles,
* then REFB just after the arming LINE fall twice, 0.5 ns before it (skipped), just after it once
* more after one free count cycle, and a last time. The lead moves by some tens of ps from cycle to
* cycle, so the offsets are aimed at 0.3, 0.15, 0.05 and 0.1 ns and the post script prints what
* they came to.
let tref3 = t0v + 2 * pfast
let ts = tref3 + lead + 0.3e-9
set s1s = "$&ts"
let ts = ts + lead + 0.15e-9
set s2s = "$&ts"
let ts = ts + lead - 0.5e-9
set s3s = "$&ts"
let ts = ts + 0.5e-9 + 8 * period + 0.05e-9
set s4s = "$&ts"
let ts = ts + lead + 0.1e-9
set s5s = "$&ts"
let tw = tref3 + 6e-9
set tws = "$&tw"

* INJ_EN falls one count cycle and 7.5 ns after the last REFB, so that the next arming finds no REFB
* and times out with the PFD free (the longest timeout is 6 ns)
let tg = ts + 8 * period + 7.5e-9
set tg2s = "$&tg"
let tend = tg + 3.5e-9
set tends = "$&tend"

* EARLY sources 0.15 ns before, 0.35 and 0.75 ns after the second REFB and the first two late ones,
* so that the stand-in flop's own delay puts the events about 0.1 to 1 ns after REFB
let te = t0v + pfast + delta - 0.15e-9
set e1s = "$&te"
let te = tref3 + lead + 0.3e-9 + delta + 0.35e-9
set e2s = "$&te"
let te = tref3 + 2 * lead + 0.45e-9 + delta + 0.75e-9
set e3s = "$&te"
alterparam t0 = $t0s
alterparam pref = $pfasts
alterparam tstop = $tws
alterparam s1 = $s1s
alterparam s2 = $s2s
alterparam s3 = $s3s
alterparam s4 = $s4s
alterparam s5 = $s5s
alterparam tg2 = $tg2s
alterparam e1 = $e1s
alterparam e2 = $e2s
alterparam e3 = $e3s
alterparam pcount = 1
alterparam th = 1
alterparam tg3 = 3
reset
tran 2p $tends 0 20p
wrdata divider_run.txt v(mux) v(line) v(sel) v(refb) v(refbd) v(fb) v(fbref) v(pfdrst) v(wclr) v(div) v(reflost) v(armedq) v(wideq) v(earlyq) v(up) v(dn) v(wide) v(early) v(inj_en) v(xdut.half) v(xdut.armed)
.endc

.end
