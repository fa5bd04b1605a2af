counter: ac_divider's TSPC counter clocked at 1.2 GHz, N stepped from 4 to 8, and its watchdog

* The reference is stuck high from the start and injection is enabled at 1 ns, so the watchdog must
* raise REFLOST while the counter runs.

* KLU and device bypass, as in the divider bench
.option klu bypass=1

vdd vdd 0 {vdd}

* 1.2 GHz clock on MUX, and LINE from it
* LINE comes from a kit inv_4, nearer the ring's 10/5 um regenerator than an inv_1. From an inv_1 it
* reached only 1.2 V at ss_125c_1v71 under the divider's LINE loads, so SEL never left its initial
* high state and its re-phase reload held the counter.
vcount countsrc 0 pulse(0 {vdd} 1n 40p 40p 376.7p 833.3p)
xcountclk countsrc 0 0 vdd vdd muxc sky130_fd_sc_hd__inv_2
xcountline muxc 0 0 vdd vdd linec sky130_fd_sc_hd__inv_4

* NSEL steps through N = 4, 5, 6, 7 and 8 at t5 to t8
* Each N is held for two of its periods and 1 ns more, so that at any phase of DIV one whole period
* starts 1 ns or more after the step, which the post script checks. Steps placed against the DIV edges
* of one operating point missed N = 5 at ff_m40c_1v89 once the terminal-count gate changed.
.param t5=9.05n t6=19.0n t7=30.5n t8=43.5n
vnc2 nc2src 0 pwl(0 0 {t8} 0 {t8+50p} {vdd})
vnc1 nc1src 0 pwl(0 0 {t6} 0 {t6+50p} {vdd} {t8} {vdd} {t8+50p} 0)
vnc0 nc0src 0 pwl(0 0 {t5} 0 {t5+50p} {vdd} {t6} {vdd} {t6+50p} 0 {t7} 0 {t7+50p} {vdd} {t8} {vdd} {t8+50p} 0)
xnc2 nc2src 0 0 vdd vdd nc2 sky130_fd_sc_hd__buf_1
xnc1 nc1src 0 0 vdd vdd nc1 sky130_fd_sc_hd__buf_1
xnc0 nc0src 0 0 vdd vdd nc0 sky130_fd_sc_hd__buf_1

* reference stuck high and the enable, through kit buffers
vrefhigh refsrc 0 {vdd}
xrefb refsrc 0 0 vdd vdd refbc sky130_fd_sc_hd__buf_2
xrefbd refsrc 0 0 vdd vdd refbdc sky130_fd_sc_hd__buf_2
vinj injsrc 0 pwl(0 0 1n 0 1.05n {vdd})
xinj injsrc 0 0 vdd vdd injc sky130_fd_sc_hd__buf_2

xcount muxc linec refbc refbdc nc2 nc1 nc0 injc 0 0 0 selc fbc fbrefc rstc wclrc divc lostc armedqc wideqc earlyqc
+ vdd 0 ac_divider
xcountload divc 0 0 vdd vdd nc_divc sky130_fd_sc_hd__inv_1
xlostload lostc 0 0 vdd vdd nc_lostc sky130_fd_sc_hd__inv_1
cw_muxc muxc 0 9f
cw_linec linec 0 6f
cw_divc divc 0 15f
cw_lostc lostc 0 15f

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 2p 58.5n 0 20p
wrdata divider_count.txt v(muxc) v(divc) v(nc2) v(nc1) v(nc0) v(lostc) v(injc)
.endc

.end
