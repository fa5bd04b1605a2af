* line: tuning curves of ac_ring in every band

* supplies, the ring on its own source for its power
vdd vdd 0 {vdd}
vring vring 0 {vdd}

* control and band bits, static
vctrl vctrl 0 1.05
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0

* SEL high until 1 ns to start the ring from a known state
vselin selin 0 pulse(0 {vdd} 1n 50p 50p 1 2)
xselbuf selin 0 0 vdd vdd sel sky130_fd_sc_hd__inv_1

* REFB through the reference buffer, held low
vrefin refin 0 pulse({vdd} 0 1 50p 50p 4.95n 10n)
xrefdrv refin 0 0 vdd vdd refa sky130_fd_sc_hd__inv_1
* the ring takes the delayed output REFBD, named refb here as the ring's port
xrefbuf refa refbnear refb vdd 0 ac_refbuf
xrefloadnear refbnear 0 0 vdd vdd nc_near sky130_fd_sc_hd__inv_2
cw_refbnear refbnear 0 18f
* PFD and divider inputs on REFBD
xrefload1 refb 0 0 vdd vdd nc_ref1 sky130_fd_sc_hd__inv_1
xrefload2 refb 0 0 vdd vdd nc_ref2 sky130_fd_sc_hd__inv_1
cw_refb refb 0 18f

xring mux line vctrl band2 band1 band0 refb sel vring 0 ac_ring

* divider and output buffer on MUX, divider select logic on LINE
xmuxload mux 0 0 vdd vdd nc_mux sky130_fd_sc_hd__inv_1
xoutbuf mux clk_out vdd 0 ac_outbuf
cw_clk_out clk_out 0 15f
cl_out clk_out 0 200f
xlineload line 0 0 vdd vdd nc_line sky130_fd_sc_hd__inv_1
cw_mux mux 0 9f
cw_line line 0 6f

.control
set noaskquit

* supply of this corner, for the band bits and thresholds
op
let vsup = v(vdd)
set vddv = "$&vsup"
setplot const
destroy all

let nband = 8
let nv = 8
let vctl = vector(nv) * 0.1 + 0.55
let fres = vector(nband * nv) * 0
let pres = vector(nband) * 0
let ptop = 1.4n

let b = 0
while b < nband
  let bit0 = (b - 2 * floor(b / 2)) * $vddv
  let bit1 = (floor(b / 2) - 2 * floor(b / 4)) * $vddv
  let bit2 = floor(b / 4) * $vddv
  set bit0v = "$&bit0"
  set bit1v = "$&bit1"
  set bit2v = "$&bit2"
  alter vband0 dc = $bit0v
  alter vband1 dc = $bit1v
  alter vband2 dc = $bit2v

* sweep down from the fast end, so each run's step and length come from the last period
  let period = ptop / 1.3
  let k = nv - 1
  while k >= 0
    let vk = vctl[k]
    set vkv = "$&vk"
    alter vctrl dc = $vkv
    let tmax = period / 50
    let tstart = 2n + 8 * period
    let tstop = tstart + 6 * period * 1.3 + 1n
    set tmaxv = "$&tmax"
    set tstopv = "$&tstop"
    set tstartv = "$&tstart"
    tran $tmaxv $tstopv 0 $tmaxv
    let vhalf = v(vdd)[0] / 2
    set vhalfv = "$&vhalf"
    let tper = -3
    meas tran tper trig v(mux) val=$vhalfv td=$tstartv rise=1 targ v(mux) val=$vhalfv td=$tstartv rise=4
    set tperv = "$&tper"
    let iring = 0
    meas tran iring avg i(vring) from=$tstartv to=$tstopv
    set iringv = "$&iring"
    if b = 4
      if k = 5
        let vlo = 0.4 * vhalf
        let vhi = 1.6 * vhalf
        set vlov = "$&vlo"
        set vhiv = "$&vhi"
        meas tran tlr trig v(line) val=$vhalfv rise=8 targ v(mux) val=$vhalfv rise=9
        meas tran tlf trig v(line) val=$vhalfv fall=8 targ v(mux) val=$vhalfv fall=8
        meas tran tlineedge trig v(line) val=$vlov rise=8 targ v(line) val=$vhiv rise=8
        let line_to_mux_rise_ps = tlr * 1e12
        let line_to_mux_fall_ps = tlf * 1e12
        let line_rise_ps = tlineedge * 1e12
        set lmr = "$&line_to_mux_rise_ps"
        set lmf = "$&line_to_mux_fall_ps"
        set lre = "$&line_rise_ps"
      end
    end
    setplot const
    destroy all
    let idx = b * nv + k
    let ptry = $tperv / 3
    if ptry > 0
      let period = ptry
      let fres[idx] = 1e-6 / period
    end
    if k = 5
      let pres[b] = -$iringv * 2 * $vhalfv * 1e3
    end
    if k = nv - 1
      let ptop = period
    end
    let k = k - 1
  end
  let b = b + 1
end

* REFB through the mux, SEL held high
alter vband2 dc = $vddv
alter vband1 dc = 0
alter vband0 dc = 0
alter vctrl dc = 1.05
alter @vselin[pulse] = [ 0 $vddv 1 50p 50p 1 2 ]
alter @vrefin[pulse] = [ $vddv 0 2n 50p 50p 4.95n 10n ]
tran 5p 12n 0 5p
let vhalf = v(vdd)[0] / 2
set vhalfv = "$&vhalf"
let vlo = 0.2 * 2 * vhalf
let vhi = 0.8 * 2 * vhalf
set vlov = "$&vlo"
set vhiv = "$&vhi"
meas tran trr trig v(refb) val=$vhalfv rise=1 targ v(mux) val=$vhalfv rise=1
meas tran trf trig v(refb) val=$vhalfv fall=1 targ v(mux) val=$vhalfv fall=1
meas tran trefedge trig v(refb) val=$vlov rise=1 targ v(refb) val=$vhiv rise=1
let refb_to_mux_rise_ps = trr * 1e12
let refb_to_mux_fall_ps = trf * 1e12
let refb_rise_ps = trefedge * 1e12
set rmr = "$&refb_to_mux_rise_ps"
set rmf = "$&refb_to_mux_fall_ps"
set rre = "$&refb_rise_ps"
setplot const

* figures
let f_low_mhz = fres[0]
let f_high_mhz = fres[nband * nv - 1]
let f_b0_preset_mhz = fres[5]
let f_b7_preset_mhz = fres[7 * nv + 5]
let overlap_pct = 1000
let step_max = 0
let tune_down_min = 1000
let tune_up_min = 1000
let b = 0
while b < nband
  let fmin = fres[b * nv]
  let fmax = fres[b * nv + nv - 1]
  let fpre = fres[b * nv + 5]
  if fpre / fmin < tune_down_min
    let tune_down_min = fpre / fmin
  end
  if fmax / fpre < tune_up_min
    let tune_up_min = fmax / fpre
  end
  if b < nband - 1
    let fnext = fres[(b + 1) * nv]
    let ov = (fmax - fnext) / ((fmin + fmax) / 2) * 100
    if ov < overlap_pct
      let overlap_pct = ov
    end
    let st = fres[(b + 1) * nv + 5] / fpre
    if st > step_max
      let step_max = st
    end
  end
  let b = b + 1
end

echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "overlap_pct = $&overlap_pct"
echo "step_max = $&step_max"
echo "tune_down_min = $&tune_down_min"
echo "tune_up_min = $&tune_up_min"
echo "f_b0_preset_mhz = $&f_b0_preset_mhz"
echo "f_b7_preset_mhz = $&f_b7_preset_mhz"
echo "line_to_mux_rise_ps = $lmr"
echo "line_to_mux_fall_ps = $lmf"
echo "refb_to_mux_rise_ps = $rmr"
echo "refb_to_mux_fall_ps = $rmf"
echo "line_rise_ps = $lre"
echo "refb_rise_ps = $rre"

* tuning table, Kvco around V_preset and power at V_preset
let b = 0
while b < nband
  set bs = "$&b"
  let k = 0
  while k < nv
    let mv = floor(vctl[k] * 1000 + 0.5)
    let fv = fres[b * nv + k]
    set ms = "$&mv"
    set fs = "$&fv"
    echo f_b{$bs}_v{$ms}_mhz = $fs
    let k = k + 1
  end
  let kv = (fres[b * nv + 6] - fres[b * nv + 4]) / 0.2
  let pw = pres[b]
  set ks = "$&kv"
  set ps = "$&pw"
  echo kvco_b{$bs}_mhz_per_v = $ks
  echo p_b{$bs}_preset_mw = $ps
  let b = b + 1
end
.endc

.end
