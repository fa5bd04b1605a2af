branch: settling of the stage bias after a VCTRL step, band steps and headroom of the VCTRL branch

vdd vdd 0 {vdd}
vss vss 0 0

* V_preset from the bias cell, with the pump's IREF diode
ven en 0 {vdd}
xbias en iref vpreset vdd vss ac_bias
xirefdiode iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0

* VCTRL: a base level plus a 20 mV step at 2 ns
vbase vbase 0 1.05
vstep vctrl vbase pwl(0 0 2n 0 2.01n 0.02)

* known answers for the settling measure: the step rising through 1 ns and falling through 0.5 ns
rknownup vctrl knownup 1k
cknownup knownup 0 1p
vknownbase knownbase 0 1
eknowndown stepdown knownbase vbase vctrl 1
rknowndown stepdown knowndown 1k
cknowndown knowndown 0 0.5p

vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0

* ring held still: SEL high passes REFB, held low. The stage sources then sit in triode and
* load VP and VN with their whole gate capacitance, a little more than while the ring runs.
vsel sel 0 {vdd}
vrefb refb 0 0
* the ring on its own source for the branch's power
vring vring 0 {vdd}
xring mux line vctrl band2 band1 band0 refb sel vring vss ac_ring

* leaves placed on their own, as they stay once the ring is drawn
.include "$ROOT/build/xschem/ac_ring_decode.spice"
.include "$ROOT/build/xschem/ac_ring_branch.spice"

* two more branches on their own decode for the operating points, whose devices are read by
* name. In a mismatch sample their band steps differ by the legs' mismatch alone.
vhead vhead 0 1.05
xhdecode band2 band1 band0 hselb7 hselb6 hselb5 hselb4 hselb3 hselb2 hselb1 hselb0 vdd vss ac_ring_decode
xhbranch vhead hselb7 hselb6 hselb5 hselb4 hselb3 hselb2 hselb1 hselb0 hvp hvn vdd vss ac_ring_branch
xkbranch vhead hselb7 hselb6 hselb5 hselb4 hselb3 hselb2 hselb1 hselb0 kvp kvn vdd vss ac_ring_branch

* 1 in a mismatch sample, whose run measures the band steps alone
vmismatch mismatch 0 {mc_mm_switch}

.control
set noaskquit

op
let vsup = v(vdd)
let vpre = v(vpreset)
let mm = v(mismatch)
set vddv = "$&vsup"
set vprev = "$&vpre"
set mmv = "$&mm"
setplot const
destroy all
alter vbase dc = $vprev
alter vhead dc = $vprev

let nband = 8
let ileg = vector(nband) * 0
let ilegk = vector(nband) * 0
let pbranch = vector(nband) * 0
let bits = vector(3 * nband) * 0
let b = 0
while b < nband
  let bits[3 * b] = (b - 2 * floor(b / 2)) * $vddv
  let bits[3 * b + 1] = (floor(b / 2) - 2 * floor(b / 4)) * $vddv
  let bits[3 * b + 2] = floor(b / 4) * $vddv
  let b = b + 1
end

* band steps at V_preset, from the VN diodes' currents
let b = 0
while b < nband
  let bit = bits[3 * b]
  alter vband0 dc = $&bit
  let bit = bits[3 * b + 1]
  alter vband1 dc = $&bit
  let bit = bits[3 * b + 2]
  alter vband2 dc = $&bit
  op
  let id = @m.xhbranch.xmnd.msky130_fd_pr__nfet_01v8[id]
  let idk = @m.xkbranch.xmnd.msky130_fd_pr__nfet_01v8[id]
  let power = -i(vring) * $vddv
  set idv = "$&id"
  set idkv = "$&idk"
  set powerv = "$&power"
  setplot const
  destroy all
  let ileg[b] = $idv
  let ilegk[b] = $idkv
  let pbranch[b] = $powerv
  let b = b + 1
end

* each step, and the spread of the steps between the two branches as one sigma of one branch
let squares = 0
let b = 0
while b < nband - 1
  set bs = "$&b"
  let ratio = ileg[b + 1] / ileg[b]
  let apart = (ratio / (ilegk[b + 1] / ilegk[b]) - 1) * 100
  let squares = squares + apart * apart / 2
  echo "step_b{$bs}_ratio = $&ratio"
  let b = b + 1
end
let step_sigma_pct = sqrt(squares / (nband - 1))
echo "step_sigma_pct = $&step_sigma_pct"

if $mmv > 0.5
  quit 0
end

* saturation at both ends of VCTRL: the VCTRL device, every leg that conducts, and the VP mirror
let headroom_mv = 1000
foreach vend 0.55 1.25
  alter vhead dc = $vend
  let b = 0
  while b < nband
    let bit = bits[3 * b]
    alter vband0 dc = $&bit
    let bit = bits[3 * b + 1]
    alter vband1 dc = $&bit
    let bit = bits[3 * b + 2]
    alter vband2 dc = $&bit
    op
    let margin = abs(@m.xhbranch.xmc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhbranch.xmc.msky130_fd_pr__nfet_01v8[vdsat])
    let margin = min(margin, abs(@m.xhbranch.xmnm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xhbranch.xmnm.msky130_fd_pr__nfet_01v8[vdsat]))
    if abs(@m.xhbranch.xmpl0.msky130_fd_pr__pfet_01v8_lvt[id]) > 1u
      let margin = min(margin, abs(@m.xhbranch.xmpl0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhbranch.xmpl0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    end
    if abs(@m.xhbranch.xmpl1.msky130_fd_pr__pfet_01v8_lvt[id]) > 1u
      let margin = min(margin, abs(@m.xhbranch.xmpl1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhbranch.xmpl1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    end
    if abs(@m.xhbranch.xmpl2.msky130_fd_pr__pfet_01v8_lvt[id]) > 1u
      let margin = min(margin, abs(@m.xhbranch.xmpl2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhbranch.xmpl2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    end
    if abs(@m.xhbranch.xmpl3.msky130_fd_pr__pfet_01v8_lvt[id]) > 1u
      let margin = min(margin, abs(@m.xhbranch.xmpl3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhbranch.xmpl3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    end
    if abs(@m.xhbranch.xmpl4.msky130_fd_pr__pfet_01v8_lvt[id]) > 1u
      let margin = min(margin, abs(@m.xhbranch.xmpl4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhbranch.xmpl4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    end
    if abs(@m.xhbranch.xmpl5.msky130_fd_pr__pfet_01v8_lvt[id]) > 1u
      let margin = min(margin, abs(@m.xhbranch.xmpl5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhbranch.xmpl5.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    end
    if abs(@m.xhbranch.xmpl6.msky130_fd_pr__pfet_01v8_lvt[id]) > 1u
      let margin = min(margin, abs(@m.xhbranch.xmpl6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhbranch.xmpl6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    end
    if abs(@m.xhbranch.xmpl7.msky130_fd_pr__pfet_01v8_lvt[id]) > 1u
      let margin = min(margin, abs(@m.xhbranch.xmpl7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xhbranch.xmpl7.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    end
    set marginv = "$&margin"
    setplot const
    destroy all
    if $marginv * 1000 < headroom_mv
      let headroom_mv = $marginv * 1000
    end
    let b = b + 1
  end
end
alter vhead dc = $vprev

* settling of VN and VP after the step, to 63 % of their whole move
let taun = vector(nband) * 0
let taup = vector(nband) * 0
let tstep = 2.005n
let b = 0
while b < nband
  let bit = bits[3 * b]
  alter vband0 dc = $&bit
  let bit = bits[3 * b + 1]
  alter vband1 dc = $&bit
  let bit = bits[3 * b + 2]
  alter vband2 dc = $&bit
  tran 10p 30n 0 20p
  let tn = -1
  let tp = -1
  meas tran vn0 find v(xring.vn) at=1.99n
  meas tran vn1 avg v(xring.vn) from=28n to=30n
  meas tran vnlate avg v(xring.vn) from=20n to=22n
  meas tran vp0 find v(xring.vp) at=1.99n
  meas tran vp1 avg v(xring.vp) from=28n to=30n
  meas tran vplate avg v(xring.vp) from=20n to=22n
  let vntarget = vn0 + 0.632 * (vn1 - vn0)
  let vptarget = vp0 + 0.632 * (vp1 - vp0)
  meas tran tn when v(xring.vn)=$&vntarget td=2n cross=1
  meas tran tp when v(xring.vp)=$&vptarget td=2n cross=1
  let moven = vn1 - vn0
  let movep = vp1 - vp0
  let drift = max(abs((vn1 - vnlate) / moven), abs((vp1 - vplate) / movep))
  set driftv = "$&drift"
  set tnv = "$&tn"
  set tpv = "$&tp"
  set movenv = "$&moven"
  set movepv = "$&movep"
  setplot const
  destroy all
  if $driftv > 0.01
    echo "error: VN or VP still moves 8 ns before the end in band $&b"
    quit 1
  end
  if $movenv < 1m
    echo "error: VN moved by $movenv V in band $&b"
    quit 1
  end
  if $movepv > -1m
    echo "error: VP moved by $movepv V in band $&b"
    quit 1
  end
  if $tnv < 2n
    echo "error: VN did not settle in band $&b"
    quit 1
  end
  if $tpv < 2n
    echo "error: VP did not settle in band $&b"
    quit 1
  end
  let taun[b] = ($tnv - tstep) * 1e9
  let taup[b] = ($tpv - tstep) * 1e9
  let b = b + 1
end

* the same measure on the known answers
tran 10p 30n 0 20p
let tup = -1
let tdown = -1
meas tran up0 find v(knownup) at=1.99n
meas tran up1 avg v(knownup) from=28n to=30n
meas tran down0 find v(knowndown) at=1.99n
meas tran down1 avg v(knowndown) from=28n to=30n
let uptarget = up0 + 0.632 * (up1 - up0)
let downtarget = down0 + 0.632 * (down1 - down0)
meas tran tup when v(knownup)=$&uptarget td=2n cross=1
meas tran tdown when v(knowndown)=$&downtarget td=2n cross=1
let known_up_ns = (tup - tstep) * 1e9
let known_down_ns = (tdown - tstep) * 1e9
set knownupv = "$&known_up_ns"
set knowndownv = "$&known_down_ns"
setplot const
destroy all
if abs($knownupv - 1) > 0.03
  echo "error: the settling measure reads $knownupv ns on a 1 ns step up"
  quit 1
end
if abs($knowndownv - 0.5) > 0.015
  echo "error: the settling measure reads $knowndownv ns on a 0.5 ns step down"
  quit 1
end

* figures
echo "vpreset_v = $vprev"
echo "headroom_mv = $&headroom_mv"
let tau_ns = 0
let b = 0
while b < nband
  set bs = "$&b"
  let tn = taun[b]
  let tp = taup[b]
  let t = max(tn, tp)
  let il = ileg[b] * 1e6
  let pw = pbranch[b] * 1e3
  echo "tau_b{$bs}_vn_ns = $&tn"
  echo "tau_b{$bs}_vp_ns = $&tp"
  echo "tau_b{$bs}_ns = $&t"
  echo "ileg_b{$bs}_ua = $&il"
  echo "p_branch_b{$bs}_mw = $&pw"
  if t > tau_ns
    let tau_ns = t
  end
  let b = b + 1
end
echo "tau_ns = $&tau_ns"
.endc

.end
