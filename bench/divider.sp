* divider: ac_divider on ac_ring, arming, skip, timeout, watchdog and enable phases at N = 8

.param vdd=1.8

* 1 Tohm from every node to ground. Without it the run at 125 C stopped on a timestep failure once REFB stopped.
.option rshunt=1e12

* ring bias, band 5 at the preset voltage for about 800 MHz
.param vctrl=1.05

* reference train from t0 with period pref until tstop, one extra pulse at tone
.param t0=3n pref=10n tstop=1 tone=1

* INJ_EN rises at tg1, falls at tg2, and so on
.param tg1=1 tg2=2 tg3=3 tg4=4 tg5=5 tg6=6

* clock of the stand-alone counter, 1.2 GHz
.param pcount=0.8333n

vdd vdd 0 {vdd}
vctrl vctrl 0 {vctrl}

* reference through the kit gates and ac_refbuf
vtrain train 0 pulse(0 {vdd} {t0} 50p 50p 5n {pref})
vwindow window 0 pwl(0 {vdd} {tstop} {vdd} {tstop+50p} 0)
vone one 0 pwl(0 0 {tone} 0 {tone+50p} {vdd} {tone+5n} {vdd} {tone+5.05n} 0)
xgate train window 0 0 vdd vdd refgated sky130_fd_sc_hd__and2_1
xgateone one vdd 0 0 vdd vdd onegated sky130_fd_sc_hd__and2_1
xmerge refgated onegated 0 0 vdd vdd ref_in sky130_fd_sc_hd__or2_1
xrefbuf ref_in refb vdd 0 ac_refbuf
cw_refb refb 0 18f

* enable from the controller
vinj injsrc 0 pwl(0 0 {tg1} 0 {tg1+50p} {vdd} {tg2} {vdd} {tg2+50p} 0 {tg3} 0 {tg3+50p} {vdd}
+ {tg4} {vdd} {tg4+50p} 0 {tg5} 0 {tg5+50p} {vdd} {tg6} {vdd} {tg6+50p} 0)
xinj injsrc 0 0 vdd vdd inj_en sky130_fd_sc_hd__buf_2

* ring at band 5, N = 8
xring mux line vctrl vdd 0 vdd refb sel vdd 0 ac_ring
xdut mux line refb vdd 0 0 inj_en sel fb fbref pfdrst div reflost vdd 0 ac_divider

* output buffer on MUX
xmuxload mux 0 0 vdd vdd nc_mux sky130_fd_sc_hd__inv_4
cw_mux mux 0 9f
cw_line line 0 6f
cw_sel sel 0 6f

* PFD clock pins and reset
xfbload fb 0 vdd 0 0 vdd vdd nc_fbq sky130_fd_sc_hd__dfrtp_1
xfbrefload fbref 0 vdd 0 0 vdd vdd nc_fbrefq sky130_fd_sc_hd__dfrtp_1
xrstload1 pfdrst 0 0 vdd vdd nc_rst1 sky130_fd_sc_hd__inv_1
xrstload2 pfdrst 0 0 vdd vdd nc_rst2 sky130_fd_sc_hd__inv_1
cw_fb fb 0 4.5f
cw_fbref fbref 0 4.5f
cw_pfdrst pfdrst 0 4.5f

* controller pins on DIV, REFB and REFLOST, 100 um away
xdivload div 0 vdd 0 0 vdd vdd nc_divq sky130_fd_sc_hd__dfrtp_1
xlostload refb reflost vdd 0 0 vdd vdd nc_lostq sky130_fd_sc_hd__dfrtp_1
cw_div div 0 15f
cw_reflost reflost 0 15f

* stand-alone counter at 1.2 GHz, N stepped from 4 to 8
vcount countsrc 0 pulse(0 {vdd} 1n 40p 40p {pcount/2-40p} {pcount})
xcountclk countsrc 0 0 vdd vdd muxc sky130_fd_sc_hd__inv_2
xcountline muxc 0 0 vdd vdd linec sky130_fd_sc_hd__inv_1
vnc2 nc2src 0 pwl(0 0 64n 0 64.05n {vdd})
vnc1 nc1src 0 pwl(0 0 28n 0 28.05n {vdd} 64n {vdd} 64.05n 0)
vnc0 nc0src 0 pwl(0 0 14n 0 14.05n {vdd} 28n {vdd} 28.05n 0 45n 0 45.05n {vdd} 64n {vdd} 64.05n 0)
xnc2 nc2src 0 0 vdd vdd nc2 sky130_fd_sc_hd__buf_1
xnc1 nc1src 0 0 vdd vdd nc1 sky130_fd_sc_hd__buf_1
xnc0 nc0src 0 0 vdd vdd nc0 sky130_fd_sc_hd__buf_1
xcount muxc linec 0 nc2 nc1 nc0 0 selc fbc fbrefc rstc divc lostc vdd 0 ac_divider
xcountload divc 0 vdd 0 0 vdd vdd nc_divcq sky130_fd_sc_hd__dfrtp_1

.control
set noaskquit

* free run with injection off, counter check at 1.2 GHz
tran 2p 86n 0 20p
let vh = v(vdd)[0] / 2
set vhv = "$&vh"
meas tran tring trig v(mux) val=$vhv rise=20 targ v(mux) val=$vhv rise=40
let ring_mhz = 20 / tring / 1e6
meas tran tdiv trig v(div) val=$vhv rise=3 targ v(div) val=$vhv rise=5
let div_ratio = tdiv / 2 / (tring / 20)
print ring_mhz div_ratio
meas tran tc4 trig v(divc) val=$vhv rise=1 td=7n targ v(divc) val=$vhv rise=2 td=7n
meas tran tc5 trig v(divc) val=$vhv rise=1 td=17.4n targ v(divc) val=$vhv rise=2 td=17.4n
meas tran tc6 trig v(divc) val=$vhv rise=1 td=32.2n targ v(divc) val=$vhv rise=2 td=32.2n
meas tran tc7 trig v(divc) val=$vhv rise=1 td=50n targ v(divc) val=$vhv rise=2 td=50n
meas tran tc8 trig v(divc) val=$vhv rise=1 td=70n targ v(divc) val=$vhv rise=2 td=70n
meas tran tcc trig v(muxc) val=$vhv rise=10 targ v(muxc) val=$vhv rise=30
let count_mhz = 20 / tcc / 1e6
let count_n4 = tc4 / (tcc / 20)
let count_n5 = tc5 / (tcc / 20)
let count_n6 = tc6 / (tcc / 20)
let count_n7 = tc7 / (tcc / 20)
let count_n8 = tc8 / (tcc / 20)
print count_mhz count_n4 count_n5 count_n6 count_n7 count_n8

* reference period that leaves the ring waiting about 250 ps at the mux
let prefv = floor((8 * tring / 20 + 250e-12) / 1e-12) * 1e-12
let ref_period_ns = prefv * 1e9
print ref_period_ns
set prefs = "$&prefv"
alterparam pref = $prefs
alterparam pcount = 1
alterparam tg1 = 2n
reset

* case 1: normal arming, measured at the last one
let tend = 3e-9 + 5 * $prefs + 2e-9
set tends = "$&tend"
tran 2p $tends 0 20p
set runplot = $curplot
linearize v(mux) v(line) v(sel) v(refb)
let n = length(time)
let t1 = time[1,n-1]
let dsel = v(sel) gt $vhv
let esel = dsel[1,n-1] - dsel[0,n-2]
let dline = v(line) gt $vhv
let eline = dline[1,n-1] - dline[0,n-2]
let dref = v(refb) gt $vhv
let eref = dref[1,n-1] - dref[0,n-2]
let m = (esel gt 0)
let tsel = vecmax(t1 * m)
let m = (eline lt 0) * (t1 lt tsel)
let tfall = vecmax(t1 * m)
let m = (eline gt 0) * (t1 gt tsel)
let trise = vecmin(t1 * m + (1 - m))
let m = (eref gt 0) * (t1 gt tsel)
let tref = vecmin(t1 * m + (1 - m))
let m = (eref gt 0) * (t1 lt tsel)
let tprev = vecmax(t1 * m)
let lead = tfall - tprev
set leads = "$&lead"
let ta = tfall - 40e-12
set tas = "$&ta"
let tb = trise - 40e-12
set tbs = "$&tb"
let tc = tref - 40e-12
set tcs = "$&tc"
set trises = "$&trise"
set trefs = "$&tref"
* narrowest MUX pulse
let dmux = v(mux) gt $vhv
let emux = dmux[1,n-1] - dmux[0,n-2]
let i = floor(10e-9 / 2e-12)
let last = -1
let wmin = 1
dowhile i < n - 1
  if emux[i] ne 0
    if last ge 0
      let w = t1[i] - last
      if w lt wmin
        let wmin = w
      end
    end
    let last = t1[i]
  end
  let i = i + 1
end
let case1_mux_min_pulse_ps = wmin * 1e12
set min1s = "$&case1_mux_min_pulse_ps"
setplot $runplot
meas tran seld trig v(line) val=$vhv fall=1 td=$tas targ v(sel) val=$vhv rise=1 td=$tas
meas tran fbd trig v(line) val=$vhv rise=1 td=$tbs targ v(fb) val=$vhv rise=1 td=$tbs
meas tran fbrefd trig v(refb) val=$vhv rise=1 td=$tcs targ v(fbref) val=$vhv rise=1 td=$tcs
meas tran rstr when v(pfdrst)=$vhv rise=1 td=$tas
meas tran rsts trig v(line) val=$vhv fall=1 td=$tas targ v(pfdrst) val=$vhv rise=1 td=$tas
meas tran rstf when v(pfdrst)=$vhv fall=1 td=$tas
meas tran selclr trig v(refb) val=$vhv rise=1 td=$tcs targ v(sel) val=$vhv fall=1 td=$tcs
let sel_delay_ps = seld * 1e12
let fb_skew_ps = (fbd - fbrefd) * 1e12
let fb_delay_ps = fbd * 1e12
let pfdrst_pulse_ps = (rstf - rstr) * 1e12
let pfdrst_start_ps = rsts * 1e12
let pfdrst_margin_ps = ($trises - rstf) * 1e12
let sel_clear_ps = selclr * 1e12
let mux_wait_ps = ($trefs - $trises) * 1e12
let case1_mux_min_pulse_ps = $min1s
print case1_mux_min_pulse_ps sel_delay_ps fb_skew_ps fb_delay_ps
print pfdrst_start_ps pfdrst_pulse_ps pfdrst_margin_ps sel_clear_ps mux_wait_ps

* case 2: after four locked cycles REFB comes 0.5 ns before the arming LINE fall
let tone = 3e-9 + 3 * $prefs + $leads - 0.5e-9
set tones = "$&tone"
let tstop = 3e-9 + 3 * $prefs + 6e-9
set tstops = "$&tstop"
alterparam tone = $tones
alterparam tstop = $tstops
reset
let tend = $tones + 4e-9
set tends = "$&tend"
tran 2p $tends 0 20p
linearize v(mux) v(line) v(sel) v(refb) v(fb)
let n = length(time)
let t1 = time[1,n-1]
let dref = v(refb) gt $vhv
let eref = dref[1,n-1] - dref[0,n-2]
let dline = v(line) gt $vhv
let eline = dline[1,n-1] - dline[0,n-2]
let dsel = v(sel) gt $vhv
let esel = dsel[1,n-1] - dsel[0,n-2]
let dfb = v(fb) gt $vhv
let efb = dfb[1,n-1] - dfb[0,n-2]
let tearly = vecmax(t1 * (eref gt 0))
let m = (eline lt 0) * (t1 gt tearly)
let tskip = vecmin(t1 * m + (1 - m))
let ref_lead_ns = (tskip - tearly) * 1e9
let m = (t1 gt tearly) * (t1 lt tskip + 2e-9)
let case2_arms = mean((esel gt 0) * m) * (n - 1)
let case2_fb_edges = mean((efb gt 0) * m) * (n - 1)
let skipped = (case2_arms eq 0) * (case2_fb_edges eq 0)
let dmux = v(mux) gt $vhv
let emux = dmux[1,n-1] - dmux[0,n-2]
let i = floor(10e-9 / 2e-12)
let last = -1
let wmin = 1
dowhile i < n - 1
  if emux[i] ne 0
    if last ge 0
      let w = t1[i] - last
      if w lt wmin
        let wmin = w
      end
    end
    let last = t1[i]
  end
  let i = i + 1
end
let case2_mux_min_pulse_ps = wmin * 1e12
set min2s = "$&case2_mux_min_pulse_ps"
print case2_mux_min_pulse_ps ref_lead_ns case2_arms case2_fb_edges skipped

* case 3: REFB stops low after three pulses, INJ_EN drops 40 ns later
let tlast = 3e-9 + 2 * $prefs
set tlasts = "$&tlast"
let tstop = tlast + 6e-9
set tstops = "$&tstop"
let toff = tlast + 40e-9
set toffs = "$&toff"
alterparam tone = 1
alterparam tstop = $tstops
alterparam tg2 = $toffs
reset
let tend = $toffs + 10e-9
set tends = "$&tend"
tran 2p $tends 0 20p
linearize v(line) v(sel) v(div) v(reflost)
let n = length(time)
let t1 = time[1,n-1]
let dline = v(line) gt $vhv
let eline = dline[1,n-1] - dline[0,n-2]
let dsel = v(sel) gt $vhv
let esel = dsel[1,n-1] - dsel[0,n-2]
let ddiv = v(div) gt $vhv
let ediv = ddiv[1,n-1] - ddiv[0,n-2]
let dlost = v(reflost) gt $vhv
let elost = dlost[1,n-1] - dlost[0,n-2]
let m = (esel gt 0) * (t1 gt $tlasts + 1e-9)
let tarm = vecmin(t1 * m + (1 - m))
let m = (eline gt 0) * (t1 gt tarm)
let tlr = vecmin(t1 * m + (1 - m))
let m = (esel lt 0) * (t1 gt tarm)
let tsf = vecmin(t1 * m + (1 - m))
let sel_timeout_ns = (tsf - tlr) * 1e9
let m = (t1 gt $tlasts + 2e-9) * (t1 lt $toffs)
let div_edges = mean((ediv gt 0) * m) * (n - 1)
let div_window_ns = ($toffs - $tlasts - 2e-9) * 1e9
let reflost_delay_ns = (vecmax(t1 * (elost gt 0)) - $tlasts) * 1e9
let reflost = vecmax(dlost[0,n-2] * (t1 gt $toffs - 2e-9) * (t1 lt $toffs))
let reflost_cleared = 1 - dlost[n - 1]
print sel_timeout_ns div_edges div_window_ns reflost reflost_delay_ns reflost_cleared

* case 4: INJ_EN toggled at four phases of the reference
let tg = 3e-9 + 2 * $prefs
set tg1s = "$&tg"
let tg = 3e-9 + 4 * $prefs + $prefs / 4
set tg2s = "$&tg"
let tg = 3e-9 + 6 * $prefs + 2 * $prefs / 4
set tg3s = "$&tg"
let tg = 3e-9 + 8 * $prefs + 3 * $prefs / 4
set tg4s = "$&tg"
alterparam tstop = 1
alterparam tg1 = $tg1s
alterparam tg2 = $tg2s
alterparam tg3 = $tg3s
alterparam tg4 = $tg4s
reset
let tend = 3e-9 + 10 * $prefs
set tends = "$&tend"
tran 2p $tends 0 20p
linearize v(mux) v(sel)
let n = length(time)
let t1 = time[1,n-1]
let dsel = v(sel) gt $vhv
let esel = dsel[1,n-1] - dsel[0,n-2]
let case4_arms = mean(esel gt 0) * (n - 1)
let dmux = v(mux) gt $vhv
let emux = dmux[1,n-1] - dmux[0,n-2]
let i = floor(5e-9 / 2e-12)
let last = -1
let wmin = 1
dowhile i < n - 1
  if emux[i] ne 0
    if last ge 0
      let w = t1[i] - last
      if w lt wmin
        let wmin = w
      end
    end
    let last = t1[i]
  end
  let i = i + 1
end
let case4_mux_min_pulse_ps = wmin * 1e12
let mux_min_pulse_ps = case4_mux_min_pulse_ps
if $min1s lt mux_min_pulse_ps
  let mux_min_pulse_ps = $min1s
end
if $min2s lt mux_min_pulse_ps
  let mux_min_pulse_ps = $min2s
end
print case4_mux_min_pulse_ps case4_arms mux_min_pulse_ps
.endc

.end
