divider: ac_divider on ac_ring, ac_refbuf and ac_pfd at N = 8, ring at 800 MHz

* 1 Tohm from every node to ground. Without it the run at 125 C stopped on a timestep failure once REFB stopped.
.option rshunt=1e12

* KLU and device bypass halve the CPU time of the two runs.
.option klu bypass=1

* ring at 800 MHz, as in lock at N = 8: band 6 at 0.92 V (ss), band 5 at 0.88 V (tt), band 4 at 0.84 V (ff)
.param vctrl={vdd > 1.85 ? 0.84 : vdd < 1.75 ? 0.92 : 0.88}
.param bit1={vdd < 1.75 ? 1 : 0} bit0={vdd < 1.75 ? 0 : vdd > 1.85 ? 0 : 1}

* reference train from t0 with period pref until tstop, and a second one near lock
.param t0=3n pref=10n tstop=10p
.param u0=3n upref=10n ustop=10p

* single reference pulses, one at 0.5 ns for the delay from source to REFB and seven placed against the ring
.param s0=0.8 s00=0.9 s1=1 s2=1.1 s3=1.2 s4=1.3 s5=1.4

* reference stuck high from th on
.param th=38n

* INJ_EN rises at tg1, falls at tg2, and so on, and drops low from q1 to q2, q3 to q4, and so on
.param tg1=2n tg2=39n tg3=3 tg4=4
.param q1=1 q2=1.1 q3=1.2 q4=1.3 q5=1.4 q6=1.5 q7=1.6 q8=1.7

* EARLY events
.param e1=1 e2=1.1 e3=1.2

* the reference after the stop that ends the second train: two pulses, then a jump of -6.5 ns, one
* more, and one after a dropped pulse, with LOCKED high from tl on. The two pulses around the jump
* are 2 ns wide, so that the early one rises and falls before the arming check.
.param p6=1.5 p7=1.6 p8=1.7 p9=1.75 p11=1.8 tl=1

vdd vdd 0 {vdd}
vctrl vctrl 0 {vctrl}

* reference through kit gates and ac_refbuf
vtrain train 0 pulse(0 {vdd} {t0} 50p 50p 5n {pref})
vwindow window 0 pwl(0 {vdd} {tstop} {vdd} {tstop+50p} 0)
vtrain2 train2 0 pulse(0 {vdd} {u0} 50p 50p 5n {upref})
vwindow2 window2 0 pwl(0 {vdd} {ustop} {vdd} {ustop+50p} 0)
vsingle single 0 pwl(0 0 0.5n 0 0.55n {vdd} 5.5n {vdd} 5.55n 0 {s0} 0 {s0+50p} {vdd} {s0+5n} {vdd} {s0+5.05n} 0
+ {s00} 0 {s00+50p} {vdd} {s00+5n} {vdd} {s00+5.05n} 0
+ {s1} 0 {s1+50p} {vdd} {s1+5n} {vdd} {s1+5.05n} 0
+ {s2} 0 {s2+50p} {vdd} {s2+5n} {vdd} {s2+5.05n} 0 {s3} 0 {s3+50p} {vdd} {s3+5n} {vdd} {s3+5.05n} 0
+ {s4} 0 {s4+50p} {vdd} {s4+5n} {vdd} {s4+5.05n} 0 {s5} 0 {s5+50p} {vdd} {s5+5n} {vdd} {s5+5.05n} 0)
xgate train window 0 0 vdd vdd refgated sky130_fd_sc_hd__and2_1
xgate2 train2 window2 0 0 vdd vdd refgated2 sky130_fd_sc_hd__and2_1
xgatesingle single vdd 0 0 vdd vdd singlegated sky130_fd_sc_hd__and2_1
vhigh high 0 pwl(0 0 {th} 0 {th+50p} {vdd})
xgatehigh high vdd 0 0 vdd vdd highgated sky130_fd_sc_hd__and2_1
vextra extra 0 pwl(0 0 {p6} 0 {p6+50p} {vdd} {p6+5n} {vdd} {p6+5.05n} 0 {p7} 0 {p7+50p} {vdd} {p7+2n} {vdd}
+ {p7+2.05n} 0 {p8} 0 {p8+50p} {vdd} {p8+2n} {vdd} {p8+2.05n} 0 {p9} 0 {p9+50p} {vdd} {p9+5n} {vdd} {p9+5.05n} 0
+ {p11} 0 {p11+50p} {vdd} {p11+5n} {vdd} {p11+5.05n} 0)
xgateextra extra vdd 0 0 vdd vdd extragated sky130_fd_sc_hd__and2_1
xmerge refgated singlegated highgated refgated2 0 0 vdd vdd ref_first sky130_fd_sc_hd__or4_1
xmerge2 ref_first extragated 0 0 vdd vdd ref_in sky130_fd_sc_hd__or2_1
xrefbuf ref_in refb refbd vdd 0 ac_refbuf

* enable from the controller
vinj injsrc 0 pwl(0 0 {tg1} 0 {tg1+50p} {vdd} {tg2} {vdd} {tg2+50p} 0 {tg3} 0 {tg3+50p} {vdd}
+ {tg4} {vdd} {tg4+50p} 0)
vdrop dropsrc 0 pwl(0 {vdd} {q1} {vdd} {q1+50p} 0 {q2} 0 {q2+50p} {vdd} {q3} {vdd} {q3+50p} 0 {q4} 0 {q4+50p} {vdd}
+ {q5} {vdd} {q5+50p} 0 {q6} 0 {q6+50p} {vdd} {q7} {vdd} {q7+50p} 0 {q8} 0 {q8+50p} {vdd})
xinjgate injsrc dropsrc 0 0 vdd vdd injgated sky130_fd_sc_hd__and2_1
xinj injgated 0 0 vdd vdd inj_en sky130_fd_sc_hd__buf_2

* the controller's locked flag
vlocked lockedsrc 0 pwl(0 0 {tl} 0 {tl+50p} {vdd})
xlocked lockedsrc 0 0 vdd vdd locked sky130_fd_sc_hd__buf_2

* ring and divider at N = 8
vband2 band2 0 {vdd}
vband1 band1 0 {bit1 * vdd}
vband0 band0 0 {bit0 * vdd}
xring mux line vctrl band2 band1 band0 refbd sel vdd 0 ac_ring
xdut mux line refb refbd vdd 0 0 inj_en locked wide early sel fb fbref pfdrst wclr div reflost armedq wideq earlyq
+ vdd 0 ac_divider
xpfd fbref fb pfdrst up upb dn dnb wide wclr vdd 0 ac_pfd

* A kit flop set at e1 to e3 and cleared by WCLR stands in for ac_early's EARLY, so that its events
* come where the held flags are tested, and kit inverters stand in for its inputs.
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

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12

* Only variables outlive a tran, so every figure that a later run needs is kept as one.

* REFB stuck low after one pulse, injection on at 2 ns and off at 39 ns, REFB high from 38 ns.
* The watchdog on a reference stuck high is tested in the counter bench.
tran 2p 50n 0 20p
wrdata divider_stuck.txt v(mux) v(line) v(sel) v(refb) v(refbd) v(fb) v(fbref) v(pfdrst) v(wclr) v(div) v(reflost) v(armedq) v(wideq) v(earlyq) v(up) v(dn) v(wide) v(early) v(inj_en) v(xdut.half) v(xdut.armed)
let vh = v(vdd)[0] / 2
let slow = v(vdd)[0] lt 1.75
set slowcase = "$&slow"
set vhv = "$&vh"
meas tran tref when v(refb)=$vhv rise=1 td=0.3n
meas tran tsel when v(sel)=$vhv rise=1 td=0.3n
let tfind = tsel - 0.6e-9
set tfinds = "$&tfind"
meas tran tfall when v(line)=$vhv fall=1 td=$tfinds

* LINE to MUX and MUX's rise to LINE's fall, both with the ring free once injection is off
meas tran tlinerise when v(line)=$vhv rise=1 td=40n
meas tran tmuxrise when v(mux)=$vhv rise=1 td=$&tlinerise
meas tran tlinefall when v(line)=$vhv fall=1 td=$&tmuxrise
let tlinemux = tmuxrise - tlinerise
let tmuxfall = tlinefall - tmuxrise

* REFBD's delay and the free ring's period, both settled, from the reference stuck high
meas tran refbd_settled trig v(refb) val=$vhv rise=1 td=37n targ v(refbd) val=$vhv rise=1 td=37n
meas tran tring8 trig v(mux) val=$vhv rise=1 td=38n targ v(mux) val=$vhv rise=9 td=38n

* REFB to the arming LINE fall in lock: REFBD, the mux, then the ring from its injected edge,
* seven settled periods and MUX's rise to LINE's fall. The ring restarts 40 to 100 ps later from
* REFBD than when running free, so 70 ps is added.
let period = tring8 / 8
let restart = 7 * period + tmuxfall
let lead = refbd_settled + tlinemux + restart + 70e-12
let delta = tref - 0.5e-9
let pfast = floor(8 * 1.19 * period / 1e-12) * 1e-12
let plock = floor(8 * 1.03 * period / 1e-12) * 1e-12
let t0v = tfall + 4.5e-9 - delta
let ring_mhz = 1e-6 / period
print period lead delta pfast plock t0v
echo ring_mhz = $&ring_mhz
set pfasts = "$&pfast"
set plocks = "$&plock"
set t0s = "$&t0v"

* first arming 4.5 ns ahead of REFB with the ring one band step (1.19 times) fast, one more at
* that rate, then two with the ring 3 % fast, the second of them a normal arming with the PFD free
* at every corner (at ff_m40c_1v89 the first two wait nearly a timeout, which holds the PFD), then
* REFB just after the arming LINE fall
* twice, then 0.5 ns before it, where the cycle is compared only and the mux left alone. The next
* edge, one count cycle on, ends the re-phase that follows, and the one after it comes just after
* the arming LINE fall again. The lead moves by some tens of ps from cycle to cycle, and the
* injected ring runs some 50 ps later than this estimate, so the offsets are aimed at 0.25, 0.1
* and 0 ns and the post script prints what they came to.
let tref2 = t0v + pfast
let tref3 = tref2 + plock
let tref4 = tref3 + plock
let ts = tref4 + lead + 0.25e-9
set s1s = "$&ts"
let ts = ts + lead + 0.1e-9
set s2s = "$&ts"
let ts = ts + lead - 0.5e-9
set s3s = "$&ts"
let ts = ts + 0.5e-9 + 8 * period + 0.1e-9
set s4s = "$&ts"
let ts = ts + lead
set s5s = "$&ts"
let tw = tref2 + 6e-9
set tws = "$&tw"
let tn = tref3
set tns = "$&tn"
let tn = tref4
set tn2s = "$&tn"

* Six more edges with the ring 3 % fast, close to lock, and INJ_EN dropped in the cycle after the
* last late edge and the three after it. It falls at 0.14, 0.39, 0.64 and 0.93 of the reference
* period after REFB and rises at 0.27, 0.52, 0.77 and 1.07, which puts its eight edges across the
* period. The last edges re-phase and release the PFD (at ss_125c_1v71 the re-phase after the last
* enable misses the fifth edge and takes the sixth), and the arming after them finds no REFB and
* times out with the PFD free (the longest timeout is 6 ns).
* The next two edges (p6 and p7) end the re-phase that follows, at the first or, where the count
* after the timeout runs past p6 (ss_125c_1v71), at the second. The one after them (p8) jumps 6.5 ns
* early and rises and falls before the arming check (a ring over half a period late), and the ring is
* re-phased to the next (p9). LOCKED then rises, the edge after p9 is dropped, and p11 ends the
* re-phase after the timeout where the count allows.
let u0v = ts + plock
set u0s = "$&u0v"
let uw = u0v + 5 * plock + 6e-9
set uws = "$&uw"
let tq = ts + 0.14 * plock
set q1s = "$&tq"
let tq = ts + 0.27 * plock
set q2s = "$&tq"
let tq = u0v + 0.39 * plock
set q3s = "$&tq"
let tq = u0v + 0.52 * plock
set q4s = "$&tq"
let tq = u0v + 1.64 * plock
set q5s = "$&tq"
let tq = u0v + 1.77 * plock
set q6s = "$&tq"
let tq = u0v + 2.93 * plock
set q7s = "$&tq"
let tq = u0v + 3.07 * plock
set q8s = "$&tq"
let tp = u0v + 7 * plock
set p6s = "$&tp"
let tp = u0v + 8 * plock
set p7s = "$&tp"
let tp = u0v + 9 * plock - 6.5e-9
set p8s = "$&tp"
let tp = u0v + 10 * plock - 6.5e-9
set p9s = "$&tp"
let tp = u0v + 10.5 * plock - 6.5e-9
set tls = "$&tp"
let tp = u0v + 12 * plock - 6.5e-9
set p11s = "$&tp"
let tend = tp + 3e-9
set tends = "$&tend"

* EARLY sources 0.15 ns before, 0.35 and 0.75 ns after the second REFB and the first two late ones,
* so that the stand-in flop's own delay puts the events about 0.1 to 1 ns after REFB
let te = tref2 + delta - 0.15e-9
set e1s = "$&te"
let te = tref4 + lead + 0.25e-9 + delta + 0.35e-9
set e2s = "$&te"
let te = tref4 + 2 * lead + 0.35e-9 + delta + 0.75e-9
set e3s = "$&te"
alterparam t0 = $t0s
alterparam pref = $pfasts
alterparam tstop = $tws
alterparam s0 = $tns
alterparam s00 = $tn2s
alterparam u0 = $u0s
alterparam upref = $plocks
alterparam ustop = $uws
alterparam s1 = $s1s
alterparam s2 = $s2s
alterparam s3 = $s3s
alterparam s4 = $s4s
alterparam s5 = $s5s
alterparam q1 = $q1s
alterparam q2 = $q2s
alterparam q3 = $q3s
alterparam q4 = $q4s
alterparam q5 = $q5s
alterparam q6 = $q6s
alterparam q7 = $q7s
alterparam q8 = $q8s
alterparam e1 = $e1s
alterparam e2 = $e2s
alterparam e3 = $e3s
alterparam p6 = $p6s
alterparam p7 = $p7s
alterparam p8 = $p8s
alterparam p9 = $p9s
alterparam p11 = $p11s
alterparam tl = $tls
alterparam th = 1
alterparam tg2 = 2
reset
tran 2p $tends 0 20p
wrdata divider_run.txt v(mux) v(line) v(sel) v(refb) v(refbd) v(fb) v(fbref) v(pfdrst) v(wclr) v(div) v(reflost) v(armedq) v(wideq) v(earlyq) v(up) v(dn) v(wide) v(early) v(inj_en) v(xdut.half) v(xdut.armed) v(xdut.free) v(locked)

* Slow corner only: band 7 at the top of the VCTRL window runs the ring near 1 GHz, where ARM has
* the least time before the arming LINE fall. REFB runs every 10 ns from 3 ns and injection is on
* from 0.5 ns, so the ring waits at the mux and arms once a reference cycle. The first arming is a
* re-phase and the normal armings after it are measured. With REFB every 8.5 ns its low phase was
* too short for the re-phase's count of falls near 1 GHz, and the ring never armed.
if $slowcase > 0
alterparam vctrl = 1.25
alterparam bit0 = 1
alterparam t0 = 3n
alterparam pref = 10n
alterparam tg1 = 0.5n
alterparam tstop = 1
alterparam ustop = 10p
alterparam s1 = 1
alterparam s2 = 1.1
alterparam s3 = 1.2
alterparam s4 = 1.3
alterparam s5 = 1.4
alterparam s0 = 0.8
alterparam s00 = 0.9
alterparam q1 = 1
alterparam q2 = 1.1
alterparam q3 = 1.2
alterparam q4 = 1.3
alterparam q5 = 1.4
alterparam q6 = 1.5
alterparam q7 = 1.6
alterparam q8 = 1.7
alterparam e1 = 1
alterparam e2 = 1.1
alterparam e3 = 1.2
alterparam p6 = 1.5
alterparam p7 = 1.6
alterparam p8 = 1.7
alterparam p9 = 1.75
alterparam p11 = 1.8
alterparam tl = 1
reset
tran 2p 38.5n 0 20p
wrdata divider_fast.txt v(mux) v(line) v(sel) v(pfdrst) v(refb) v(xdut.arm)
end
.endc

.end
