* line: tuning curves of ac_ring in every band, loaded as in the loop

* supplies, the ring on its own source for its power
vdd vdd 0 {vdd}
vring vring 0 {vdd}

* V_preset from the bias block, read once by an operating point
ven en 0 {vdd}
xbias en iref vpreset vdd 0 ac_bias
viref iref iref_diode 0
xirefdiode iref_diode iref_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
cw_vpreset vpreset 0 6f

* control and band bits, static
vctrl vctrl 0 1.05
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0

* SEL high until 1 ns to start the ring from a known state
vselin selin 0 pulse(0 {vdd} 1n 50p 50p 1 2)
xselbuf selin 0 0 vdd vdd sel sky130_fd_sc_hd__inv_1
cw_sel sel 0 6f

* reference held low through the reference buffer
vrefin refin 0 pulse({vdd} 0 1 50p 50p 4.95n 10n)
xrefdrv refin 0 0 vdd vdd ref_in sky130_fd_sc_hd__inv_1
xrefbuf ref_in refb refbd vdd 0 ac_refbuf
cw_refb refb 0 18f
cw_refbd refbd 0 18f

xring mux line vctrl band2 band1 band0 refbd sel vring 0 ac_ring

* sign detector on LINE and REFBD, cleared
xearly line refbd sel 0 early vdd 0 ac_early
cw_early early 0 4.5f

* the divider's input gates on MUX, LINE, REFB and REFBD, as ac_divider places them, with their
* other inputs at the levels they hold while injection is off
xdivmuxn mux muxn vdd 0 divider_inv
xdivclk muxn divclk vdd 0 divider_invx4
cw_divmuxn muxn 0 3f
cw_divclk divclk 0 13.5f
xdivlinen line linen vdd 0 divider_invx2
xdivlinei linen linei vdd 0 divider_inv
cw_divlinen linen 0 3f
cw_divlinei linei 0 4.5f
xdivclrn line refbd 0 clrn vdd 0 divider_aoi21
cw_divclrn clrn 0 3f
xdivlined line lined vdd 0 divider_delay
cw_divlined lined 0 3f
xdivpulse line vdd pulse vdd 0 divider_nor2
cw_divpulse pulse 0 1.5f
xdivpfdrst line vdd 0 pfdrst vdd 0 divider_oai21
cw_divpfdrst pfdrst 0 4.5f
xdivfb line 0 fb vdd 0 divider_and2
cw_divfb fb 0 4.5f
xdivfbref refbd vdd fbref vdd 0 divider_and2
cw_divfbref fbref 0 4.5f
xdivreflow refb refbd reflow vdd 0 divider_nor2
cw_divreflow reflow 0 4.5f
xdivt1rn refb vdd t1rn vdd 0 divider_nor2
cw_divt1rn t1rn 0 3f

* controller's clock pin on REFB
xctrlclk refb 0 0 vdd vdd nc_ctrl sky130_fd_sc_hd__inv_2

* output buffer into the PHY's clock entry
xoutbuf mux clk_out vdd 0 ac_outbuf
cw_clk_out clk_out 0 15f
cl_out clk_out 0 200f

* top-level wires of MUX and LINE
cw_mux mux 0 9f
cw_line line 0 6f

* copies of the divider's leaf gates at their sizes, because a deck may place only listed cells and
* the whole divider costs about four times the rest of this bench. They must follow the divider's leaves.
.subckt divider_inv A Y VDD VSS
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
.ends

.subckt divider_invx2 A Y VDD VSS
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
.ends

.subckt divider_invx4 A Y VDD VSS
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
.ends

.subckt divider_aoi21 A1 A2 B Y VDD VSS
XMP1 X1 A1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMP2 X1 A2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMP3 Y B X1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMN1 Y A1 X2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMN2 X2 A2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMN3 Y B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
.ends

.subckt divider_delay A Y VDD VSS
XMP1 AN A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMN1 AN A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XR1 T AN VSS sky130_fd_pr__res_high_po W=0.35 L=1 mult=1
XC1 T VSS sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6 MF=1
XMP2 Y T VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMN2 Y T VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
.ends

.subckt divider_nor2 A B Y VDD VSS
XMP1 X1 A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMP2 Y B X1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
.ends

.subckt divider_oai21 A1 A2 B Y VDD VSS
XMP1 X1 A1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMP2 Y A2 X1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMP3 Y B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMN1 Y A1 X2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMN2 Y A2 X2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMN3 X2 B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
.ends

.subckt divider_and2 A B Y VDD VSS
XMP1 YN A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMP2 YN B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMN1 YN A X1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMN2 X1 B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMP3 Y YN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMN3 Y YN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
.ends

.control
set noaskquit

* supply and V_preset of this corner
op
let vsup = v(vdd)
let vpre = v(vpreset)
set vddv = "$&vsup"
set vprev = "$&vpre"
set vpbad = 0
if vpre < 0.6
  set vpbad = 1
end
if vpre > 1.3
  set vpbad = 1
end
setplot const
destroy all
if $vpbad = 1
  echo "error: V_preset $vprev V is outside 0.6 to 1.3 V"
  quit
end

* three points a band: bottom of the window, V_preset, top of the window
let nband = 8
let nv = 3
let vctl = vector(nv)
let vctl[0] = 0.55
let vctl[1] = $vprev
let vctl[2] = 1.25
let fres = vector(nband * nv) * 0
let pres = vector(nband) * 0
let ptop = 3n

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
  let period = ptop * 1.2
  let k = nv - 1
  while k >= 0
    let vk = vctl[k]
    set vkv = "$&vk"
    alter vctrl dc = $vkv
    let tmax = period / 50
    let tstart = 1.4n + 3 * period
    let tstop = tstart + 4 * period * 1.6 + 0.2n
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

* half-period breakdown and edges in band 7 at V_preset, one rising and one falling traverse
    if b = 7
      if k = 1
        let vlo = 0.4 * vhalf
        let vhi = 1.6 * vhalf
        set vlov = "$&vlo"
        set vhiv = "$&vhi"
        meas tran ta0 when v(xring.muxb)=$vhalfv fall=1 td=$tstartv
        set tdv = "$&ta0"
        meas tran ta5 when v(xring.s5)=$vhalfv rise=1 td=$tdv
        set tdv = "$&ta5"
        meas tran tal when v(line)=$vhalfv fall=1 td=$tdv
        set tdv = "$&tal"
        meas tran ta1 when v(xring.muxb)=$vhalfv rise=1 td=$tdv
        set tdv = "$&ta1"
        meas tran tb5 when v(xring.s5)=$vhalfv fall=1 td=$tdv
        set tdv = "$&tb5"
        meas tran tbl when v(line)=$vhalfv rise=1 td=$tdv
        set tdv = "$&tbl"
        meas tran tb1 when v(xring.muxb)=$vhalfv fall=1 td=$tdv
        let stages_ps = (ta5 - ta0 + tb5 - ta1) / 2 * 1e12
        let regen_ps = (tal - ta5 + tbl - tb5) / 2 * 1e12
        let mux_ps = (ta1 - tal + tb1 - tbl) / 2 * 1e12
        let half_ps = (tb1 - ta0) / 2 * 1e12
        set stv = "$&stages_ps"
        set rgv = "$&regen_ps"
        set mxv = "$&mux_ps"
        set hpv = "$&half_ps"
        meas tran tlr0 when v(line)=$vhalfv rise=1 td=$tstartv
        set tdv = "$&tlr0"
        meas tran tlr1 when v(mux)=$vhalfv rise=1 td=$tdv
        meas tran tlf0 when v(line)=$vhalfv fall=1 td=$tstartv
        set tdv = "$&tlf0"
        meas tran tlf1 when v(mux)=$vhalfv fall=1 td=$tdv
        let tlr = tlr1 - tlr0
        let tlf = tlf1 - tlf0
        meas tran tlre0 when v(line)=$vlov rise=1 td=$tstartv
        set tdv = "$&tlre0"
        meas tran tlre1 when v(line)=$vhiv rise=1 td=$tdv
        meas tran tlfe0 when v(line)=$vhiv fall=1 td=$tstartv
        set tdv = "$&tlfe0"
        meas tran tlfe1 when v(line)=$vlov fall=1 td=$tdv
        let tlre = tlre1 - tlre0
        let tlfe = tlfe1 - tlfe0
        meas tran tmr0 when v(mux)=$vlov rise=1 td=$tstartv
        set tdv = "$&tmr0"
        meas tran tmr1 when v(mux)=$vhiv rise=1 td=$tdv
        let tmre = tmr1 - tmr0
        let line_to_mux_rise_ps = tlr * 1e12
        let line_to_mux_fall_ps = tlf * 1e12
        let line_rise_ps = tlre * 1e12
        let line_fall_ps = tlfe * 1e12
        let mux_rise_ps = tmre * 1e12
        set lmr = "$&line_to_mux_rise_ps"
        set lmf = "$&line_to_mux_fall_ps"
        set lre = "$&line_rise_ps"
        set lfe = "$&line_fall_ps"
        set mre = "$&mux_rise_ps"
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
    if k = 1
      let pres[b] = -$iringv * 2 * $vhalfv * 1e3
    end
    if k = nv - 1
      let ptop = period
    end
    let k = k - 1
  end
  let b = b + 1
end

* REFB through the mux, SEL held high and the ring stopped
alter vband2 dc = $vddv
alter vband1 dc = 0
alter vband0 dc = 0
alter vctrl dc = 0
alter @vselin[pulse] = [ 0 $vddv 1 50p 50p 1 2 ]
alter @vrefin[pulse] = [ $vddv 0 1n 50p 50p 2.95n 6n ]
tran 5p 6n 0 5p
let vhalf = v(vdd)[0] / 2
set vhalfv = "$&vhalf"
let vlo = 0.2 * 2 * vhalf
let vhi = 0.8 * 2 * vhalf
set vlov = "$&vlo"
set vhiv = "$&vhi"
meas tran trr trig v(refbd) val=$vhalfv rise=1 targ v(mux) val=$vhalfv rise=1
meas tran trf trig v(refbd) val=$vhalfv fall=1 targ v(mux) val=$vhalfv fall=1
meas tran trefedge trig v(refbd) val=$vlov rise=1 targ v(refbd) val=$vhiv rise=1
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
let f_b0_preset_mhz = fres[1]
let f_b7_preset_mhz = fres[7 * nv + 1]
let overlap_pct = 1000
let step_max = 0
let tune_down_min = 1000
let tune_up_min = 1000
let b = 0
while b < nband
  let fmin = fres[b * nv]
  let fmax = fres[b * nv + nv - 1]
  let fpre = fres[b * nv + 1]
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
    let st = fres[(b + 1) * nv + 1] / fpre
    if st > step_max
      let step_max = st
    end
  end
  let b = b + 1
end

echo "vpreset_v = $vprev"
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "overlap_pct = $&overlap_pct"
echo "step_max = $&step_max"
echo "tune_down_min = $&tune_down_min"
echo "tune_up_min = $&tune_up_min"
echo "f_b0_preset_mhz = $&f_b0_preset_mhz"
echo "f_b7_preset_mhz = $&f_b7_preset_mhz"
echo "b7_half_period_ps = $hpv"
echo "b7_stages_ps = $stv"
echo "b7_regen_ps = $rgv"
echo "b7_mux_ps = $mxv"
echo "line_to_mux_rise_ps = $lmr"
echo "line_to_mux_fall_ps = $lmf"
echo "refb_to_mux_rise_ps = $rmr"
echo "refb_to_mux_fall_ps = $rmf"
echo "line_rise_ps = $lre"
echo "line_fall_ps = $lfe"
echo "mux_rise_ps = $mre"
echo "refb_rise_ps = $rre"

* tuning table and power at V_preset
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
  if b < nband - 1
    let st = fres[(b + 1) * nv + 1] / fres[b * nv + 1]
    set sts = "$&st"
    echo step_b{$bs}_preset = $sts
  end
  let pw = pres[b]
  set ps = "$&pw"
  echo p_b{$bs}_preset_mw = $ps
  let b = b + 1
end
.endc

.end
