pfd: a stale UP cleared by the arming pulse, then a fast ring gives DN

.param tpulse=130p

vdd vdd 0 {vdd}
vss vss 0 0

* REF at 2 ns sets UP with no FB (a skipped injection); the arming pulse on RST at 9 ns
* must clear it. Then FB at 10.0 ns leads REF at 10.2 ns, as from a ring 200 ps fast.
vref rsrc 0 pwl(0 {vdd} 2n {vdd} 2.06n 0 5n 0 5.06n {vdd} 10.2n {vdd} 10.26n 0 15n 0 15.06n {vdd})
vfb fsrc 0 pwl(0 {vdd} 10n {vdd} 10.06n 0 15n 0 15.06n {vdd})
vrst tsrc 0 pwl(0 0 1n 0 1.06n {vdd} 9n {vdd} 9.06n 0 {9.06n+tpulse} 0 {9.12n+tpulse} {vdd})
xiref rsrc vss vss vdd vdd ref sky130_fd_sc_hd__inv_2
xifb fsrc vss vss vdd vdd fb sky130_fd_sc_hd__inv_2
xirst tsrc vss vss vdd vdd rst sky130_fd_sc_hd__inv_2

vicp2 icp2 0 {vdd}
vicp1 icp1 0 0
vicp0 icp0 0 0
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vwclr wclr 0 0
vpre preset 0 0
ven en 0 {vdd}

xpfd ref fb rst up upb dn dnb wide wclr vdd vss ac_pfd
xcpump up upb dn dnb icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0 preset iref vpreset vctrl vdd vss ac_cpump
xloopcap vctrl vss ac_loopcap
xbias en iref vpreset vdd vss ac_bias

* wire loads as at the top level
cw_up up 0 4.5f
cw_upb upb 0 4.5f
cw_dn dn 0 4.5f
cw_dnb dnb 0 4.5f
cw_rst rst 0 4.5f
cw_iref iref 0 6f
cw_vpreset vpreset 0 6f

.ic v(vctrl)=1.0

.control
tran 2p 14n
* UP still high after the pulse means the detector stays one edge out of step
meas tran stale_up_v find v(up) at=9.8n
* pump-on times as integrals, so a detector stuck high still gives a figure
meas tran dn_area integ v(dn) from=9.9n to=13n
meas tran up_area integ v(up) from=9.9n to=13n
meas tran supply find v(vdd) at=1n
let dn_minus_up_ps = (dn_area - up_area) / supply * 1e12
echo stale_up_v = $&stale_up_v
echo dn_minus_up_ps = $&dn_minus_up_ps
wrdata pfd_waves.txt v(up) v(dn) v(ref) v(fb) v(rst)
.endc
.end
