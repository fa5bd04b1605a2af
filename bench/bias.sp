bias: reference current, preset settling and start-up of ac_bias

* supplies, the bias on its own source for its power
vdd vdd 0 {vdd}
vss vss 0 0
vbias vdd_bias 0 {vdd}

* EN from a kit inverter, rising at 10 ns
ven en_drive 0 pwl(0 {vdd} 9.95n {vdd} 10.05n 0)
xen en_drive vss vss vdd vdd en sky130_fd_sc_hd__inv_2

xbias en iref vpreset vdd_bias vss ac_bias

* pump's IREF diode, with an ammeter in series
viref iref iref_diode 0
xdiode iref_diode iref_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0

* PRESET switch held closed, about 4 kohm at 1.05 V
* LVT devices keep it at a few kohm at ss and -40 C, where a standard-VT gate reaches 90 kohm.
xpreset_n vpreset vdd vctrl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0
xpreset_p vpreset vss vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0

* loop capacitor, 2 pF
xloopcap vctrl vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* wire loads as at the top level
cw_iref iref vss 6f
cw_vpreset vpreset vss 6f
cw_vctrl vctrl vss 9f

.tran 0.2n 700n

.control
run

* EN edge and supply
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran t_en when v(en)=$&half rise=1

* reference current, 600 to 650 ns
meas tran iref_a avg i(viref) from=600n to=650n
let iref_ua = iref_a*1e6
print iref_ua

* preset voltage and its error at 32 and 64 reference cycles
meas tran vpreset_v find v(vpreset) at=700n
let t32 = t_en + 320n
let t64 = t_en + 640n
meas tran vctrl_32 find v(vctrl) at=$&t32
meas tran vctrl_64 find v(vctrl) at=$&t64
let preset_error_32_mv = abs(vpreset_v - vctrl_32)*1e3
let preset_error_mv = abs(vpreset_v - vctrl_64)*1e3
print vpreset_v preset_error_32_mv preset_error_mv

* start-up: EN to the last ten-step window whose mean IREF is outside 5 % of its final value
* The mean comes from the integrated charge because trap rings on the diode's capacitive current.
let charge = integ(i(viref))
let last = length(charge) - 1
let first = last - 10
let window_mean = (charge[10,$&last] - charge[0,$&first])/(time[10,$&last] - time[0,$&first])
let window_end = time[10,$&last]
let outside = abs(window_mean/iref_a - 1) gt 0.05
let t_settled = vecmax(window_end*outside)
let startup_ns = (t_settled - t_en)*1e9
print startup_ns

* power of the bias, the preset replica and start-up together
meas tran ibias avg i(vbias) from=600n to=650n
let power_mw = -ibias*supply*1e3
print power_mw
.endc

.end
