pump: detector and charge pump, static phase offset against the trim code

.param skew1=-40p skew2=40p
.param t1={3n+skew1} t2={13n+skew2}
.param b4=1 b3=0 b2=0 b1=0 b0=0

vdd vdd 0 {vdd}
vss vss 0 0

* REF every 10 ns; FB at skew1 in the first cycle and at skew2 in the second
vref rsrc 0 pulse({vdd} 0 3n 60p 60p 4.94n 10n)
vfb fsrc 0 pwl(0 {vdd} {t1} {vdd} {t1+60p} 0 {t1+5n} 0 {t1+5.06n} {vdd}
+ {t2} {vdd} {t2+60p} 0 {t2+5n} 0 {t2+5.06n} {vdd})
xiref rsrc vss vss vdd vdd ref sky130_fd_sc_hd__inv_2
xifb fsrc vss vss vdd vdd fb sky130_fd_sc_hd__inv_2

* codes: ICP = 3, TRIM from b4..b0, injection on
vicp2 icp2 0 0
vicp1 icp1 0 {vdd}
vicp0 icp0 0 {vdd}
vt4 trim4 0 {vdd*b4}
vt3 trim3 0 {vdd*b3}
vt2 trim2 0 {vdd*b2}
vt1 trim1 0 {vdd*b1}
vt0 trim0 0 {vdd*b0}
* the detector is cleared once before the first edge
vrst rst 0 pulse({vdd} 0 1n 60p 60p 1 2)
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
cw_iref iref 0 6f
cw_vpreset vpreset 0 6f

* VCTRL held at 1.0 V; the charge through this source is the measurement
vctl vctrl 0 1.0

* The net charge is a small difference of large switching charges, so the truncation
* error is held tight: with default settings the offsets moved by 5 ps at ff.
.options trtol=1 reltol=1e-4

.control
let offset = vector(32)
let reset_delay = vector(1)
let k = 0
while k < 32
  * code bits
  let r = k
  let c4 = floor(r/16)
  let r = r - 16*c4
  let c3 = floor(r/8)
  let r = r - 8*c3
  let c2 = floor(r/4)
  let r = r - 4*c2
  let c1 = floor(r/2)
  let c0 = r - 2*c1
  alterparam b4 = $&c4
  alterparam b3 = $&c3
  alterparam b2 = $&c2
  alterparam b1 = $&c1
  alterparam b0 = $&c0
  reset
  tran 20p 22n
  meas tran q1 integ i(vctl) from=2n to=12n
  meas tran q2 integ i(vctl) from=12n to=22n
  * zero crossing between skew1 and skew2, in ps
  let offset[k] = (-40 - q1*80/(q2 - q1))
  * reset delay from the shorter pulse of each cycle
  if k = 16
    meas tran wup trig v(up) val=0.9 rise=1 targ v(up) val=0.9 fall=1
    meas tran wdn trig v(dn) val=0.9 rise=2 targ v(dn) val=0.9 fall=2
    let reset_delay[0] = (wup + wdn)*0.5e12
  end
  let offset_k = offset[k]
  echo offset_c{$&k}_ps = $&offset_k
  destroy all
  let k = k + 1
end

* best code, range and largest step
let untrimmed = offset[16]
let best = 0
let k = 1
while k < 32
  if abs(offset[k]) < abs(offset[best])
    let best = k
  end
  let k = k + 1
end
let trimmed = abs(offset[best])
let lo = offset[0] - untrimmed
let hi = offset[31] - untrimmed
let step = 0
let k = 1
while k < 32
  let d = abs(offset[k] - offset[k-1])
  if d > step
    let step = d
  end
  let k = k + 1
end
echo offset_untrimmed_ps = $&untrimmed
echo offset_trimmed_ps = $&trimmed
echo trim_code = $&best
echo trim_range_lo_ps = $&lo
echo trim_range_hi_ps = $&hi
echo trim_step_ps = $&step
echo reset_delay_ps = $&reset_delay
.endc

.end
