pump: injected-cycle error at the pump's balance point against the trim code

* Band, pump code and lock voltage of the loop at N = 8 at each signoff corner, told apart by
* the supply. The loop bench replaces this line with its own band, code and lock voltage.
.param band={vdd < 1.75 ? 7 : vdd > 1.85 ? 4 : 5} icp={vdd < 1.75 ? 7 : vdd > 1.85 ? 2 : 3} vlock={vdd < 1.75 ? 1.00 : vdd > 1.85 ? 0.97 : 1.05}

* leaf cells of the ring and the divider that this testbench places on their own
.include "$ROOT/build/xschem/ac_ring_decode.spice"
.include "$ROOT/build/xschem/ac_ring_branch.spice"
.include "$ROOT/build/xschem/ac_ring_stage.spice"
.include "$ROOT/build/xschem/ac_ring_regen.spice"
.include "$ROOT/build/xschem/ac_ring_mux.spice"
.include "$ROOT/build/xschem/ac_divider_and2.spice"
.include "$ROOT/build/xschem/ac_divider_inv.spice"
.include "$ROOT/build/xschem/ac_divider_invx2.spice"
.include "$ROOT/build/xschem/ac_divider_delay.spice"
.include "$ROOT/build/xschem/ac_divider_nor2.spice"
.include "$ROOT/build/xschem/ac_divider_oai21.spice"
.include "$ROOT/build/xschem/ac_divider_aoi21.spice"

vdd vdd 0 {vdd}
vss vss 0 0

* reference: REF_IN from a kit buffer, rising at 3.65 ns and 13.65 ns, so that REFBD rises
* after about 4 ns and 14 ns, between the SEL edges below
vref rsrc 0 pulse(0 {vdd} 3.65n 60p 60p 4.94n 10n)
xrefdrv rsrc vss vss vdd vdd refin sky130_fd_sc_hd__buf_2
xrefbuf refin refb refbd vdd vss ac_refbuf
* REFB to the divider's arming check and the controller
xrefbload refb vss vss vdd vdd nc_refb sky130_fd_sc_hd__inv_2
cw_refb refb vss 18f
* sign detector on both mux inputs
xearly line refbd sel vss early vdd vss ac_early

* ring side: three ring cycles at 800 MHz around each reference edge, through the band's
* starved stages at the lock voltage and the regenerator, so LINE has the ring's own edge.
* The search below rewrites the source for each run.
vline lsrc 0 pwl(0 {vdd} 1 {vdd})
xlinedrv lsrc vss vss vdd vdd s0 sky130_fd_sc_hd__buf_2
vband2 band2 0 {vdd*floor(band/4)}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
xdecode band2 band1 band0 selb7 selb6 selb5 selb4 selb3 selb2 selb1 selb0 vdd vss ac_ring_decode
xbranch vctrl selb7 selb6 selb5 selb4 selb3 selb2 selb1 selb0 vp vn vdd vss ac_ring_branch
xstage1 s0 s1 vp vn vdd vss ac_ring_stage
xstage2 s1 s2 vp vn vdd vss ac_ring_stage
xstage3 s2 s3 vp vn vdd vss ac_ring_stage
xstage4 s3 s4 vp vn vdd vss ac_ring_stage
xstage5 s4 s5 vp vn vdd vss ac_ring_stage
xregen s5 line vdd vss ac_ring_regen

* SEL and the arming pulse on PFDRST as the divider gives them. SEL rises about 0.45 ns
* before REFBD and falls after it, late enough for REFBD at the slow corner (about 4.35 ns),
* and the pulse ends before either edge.
vsel selsrc 0 pwl(0 0 3.6n 0 3.66n {vdd} 4.55n {vdd} 4.61n 0 13.6n 0 13.66n {vdd} 14.55n {vdd} 14.61n 0)
xseldrv selsrc vss vss vdd vdd sel sky130_fd_sc_hd__buf_2
vrst rstsrc 0 pwl(0 {vdd} 0.5n {vdd} 0.56n 0 3.5n 0 3.56n {vdd} 3.65n {vdd} 3.71n 0
+ 13.5n 0 13.56n {vdd} 13.65n {vdd} 13.71n 0)
xrstdrv rstsrc vss vss vdd vdd pfdrst sky130_fd_sc_hd__buf_2

* mux with its loads: first stage, divider clock, output buffer
xmux line refbd sel mux vdd vss ac_ring_mux
xmuxload mux mux1 vp vn vdd vss ac_ring_stage
xmuxn mux muxn vdd vss ac_divider_inv
xoutbuf mux clk_out vdd vss ac_outbuf
cphy clk_out vss 200f

* matched gates into the PFD, and the divider's other gates on LINE and REFBD
xfb line sel fb vdd vss ac_divider_and2
xfbref refbd vdd fbref vdd vss ac_divider_and2
xlinen line linen vdd vss ac_divider_invx2
xlined line lined vdd vss ac_divider_delay
xpulse line vss pulse vdd vss ac_divider_nor2
xfree line vdd vdd free vdd vss ac_divider_oai21
xclrn line refbd vss clrn vdd vss ac_divider_aoi21
xreflow vss refbd reflow vdd vss ac_divider_nor2

* codes: ICP and TRIM, injection on
vicp2 icp2 0 {vdd*floor(icp/4)}
vicp1 icp1 0 {vdd*(floor(icp/2)-2*floor(icp/4))}
vicp0 icp0 0 {vdd*(icp-2*floor(icp/2))}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vwclr wclr 0 0
vpre preset 0 0
ven en 0 {vdd}

xpfd fbref fb pfdrst up upb dn dnb wide wclr vdd vss ac_pfd
xcpump up upb dn dnb icp2 icp1 icp0 trim4 trim3 trim2 trim1 trim0 preset iref vpreset vctrl vdd vss ac_cpump
xloopcap vctrl vss ac_loopcap
xbias en iref vpreset vdd vss ac_bias

* wire loads as at the top level and in the ring
cw_refbd refbd vss 18f
cw_line line vss 9f
cw_mux mux vss 12f
cw_sel sel vss 6f
cw_fb fb vss 4.5f
cw_fbref fbref vss 4.5f
cw_pfdrst pfdrst vss 4.5f
cw_up up vss 4.5f
cw_upb upb vss 4.5f
cw_dn dn vss 4.5f
cw_dnb dnb vss 4.5f
cw_iref iref vss 6f
cw_vpreset vpreset vss 6f
cw_vp vp vss 12f
cw_vn vn vss 12f
cw_s1 s1 vss 1.5f
cw_s2 s2 vss 1.5f
cw_s3 s3 vss 1.5f
cw_s4 s4 vss 1.5f
cw_s5 s5 vss 1.5f

* VCTRL held at the lock voltage; the charge through this source is the measurement
vctl vctrl 0 {vlock}

* The net charge is a small difference of large switching charges, so the truncation
* error is held tight: with default settings the offsets moved by 5 ps at ff.
.options trtol=1 reltol=1e-4

* Under mismatch only the trim search is wanted (the offset after it): 1 in the samples' header.
* The loop bench sets it to 1 as well, since it needs only the searched code.
.csparam search_only = {MC_MM_SWITCH}

.control
* runs: code 16 with a wide bracket of two cycles, again with a narrow one, then every other
* code in one cycle at the balance extrapolated from the codes before it (near1, near2)
let order = vector(33)
let near1 = vector(33)
let near2 = vector(33)
let k = 0
while k < 15
  let order[k + 2] = 17 + k
  let near1[k + 2] = 17 + k
  let near2[k + 2] = 16 + k
  let k = k + 1
end
let k = 0
while k < 16
  let order[k + 17] = 15 - k
  let near1[k + 17] = 15 - k
  let near2[k + 17] = 16 - k
  let k = k + 1
end
let order[0] = 16
let order[1] = 16
let near1[0] = 16
let near2[0] = 16
let near1[1] = 16
let near2[1] = 16
let near1[16] = 16
let near2[16] = 17
let injected = vector(32)
let balance = vector(32)

* LINE source: three ring cycles, falls (LINE rises) at -1.25, 0 and +1.25 ns
let edge = vector(12)
let level = vector(12)
let k = 0
while k < 3
  let edge[4*k] = 1.25e-9*(k - 1)
  let edge[4*k + 1] = 1.25e-9*(k - 1) + 60e-12
  let edge[4*k + 2] = 1.25e-9*(k - 1) + 625e-12
  let edge[4*k + 3] = 1.25e-9*(k - 1) + 685e-12
  let level[4*k] = 1
  let level[4*k + 1] = 0
  let level[4*k + 2] = 0
  let level[4*k + 3] = 1
  let k = k + 1
end
let wave = vector(50)

* bracket centre and half width, source-to-mux path, figures of code 16, charge slope, supply
let state = vector(10)
let state[0] = 0
let state[1] = 40e-12
let state[2] = 450e-12
let state[3] = 450e-12
op
let state[9] = v(vdd)
destroy all
setplot const
let supply = state[9]

* Under mismatch the codes run from 16 towards the change of sign only, as the controller's
* calibration does, and stop at the first code past it; the others keep a large offset that is
* never the best. The full sweep, for the range and the step, runs at the corners alone.
let sweep = 1
if search_only > 0
  let sweep = 0
end
let k = 0
while k < 32
  let injected[k] = 1e6
  let k = k + 1
end

let run = 0
while run < 33
  let code = order[run]
  let measure = 1
  if sweep = 0
    if run >= 2
      if run < 17
        if injected[16] > 0
          let measure = 0
        end
        if run > 2
          if injected[code - 1] >= 0
            let measure = 0
          end
        end
      else
        if injected[16] < 0
          let measure = 0
        end
        if run > 17
          if injected[code + 1] <= 0
            let measure = 0
          end
        end
      end
    end
  end
  if measure = 1
    let r = code
    let c4 = floor(r/16)
    let r = r - 16*c4
    let c3 = floor(r/8)
    let r = r - 8*c3
    let c2 = floor(r/4)
    let r = r - 4*c2
    let c1 = floor(r/2)
    let c0 = r - 2*c1
    let v4 = c4*supply
    let v3 = c3*supply
    let v2 = c2*supply
    let v1 = c1*supply
    let v0 = c0*supply
    alter vt4 dc = $&v4
    alter vt3 dc = $&v3
    alter vt2 dc = $&v2
    alter vt1 dc = $&v1
    alter vt0 dc = $&v0

    * LINE falls of the source for the two reference edges at 4 and 14 ns
    let f1 = 4e-9 + state[0] - state[1] - state[2]
    let f2 = 14e-9 + state[0] + state[1] - state[3]
    let wave[0] = 0
    let wave[1] = supply
    let k = 0
    while k < 12
      let wave[2*k + 2] = f1 + edge[k]
      let wave[2*k + 3] = level[k]*supply
      let wave[2*k + 26] = f2 + edge[k]
      let wave[2*k + 27] = level[k]*supply
      let k = k + 1
    end
    alter @vline[pwl] = [ $&wave ]
    if run < 2
      tran 20p 21n 0 100p
    else
      tran 20p 11n 0 100p
    end

    * charge, LINE against REFBD, the injected MUX period against the ring's, FB against FBREF
    let half = supply/2
    meas tran q1 integ i(vctl) from=1n to=11n
    meas tran x1 trig v(refbd) val=$&half rise=1 td=1n targ v(line) val=$&half rise=2 td=1n
    meas tran m1 when v(mux)=$&half rise=2 td=1n
    meas tran m2 when v(mux)=$&half rise=3 td=1n
    meas tran p1 trig v(fbref) val=$&half rise=1 td=1n targ v(fb) val=$&half rise=1 td=1n
    let e1 = 1.25e-9 - (m2 - m1)
    let x0 = x1 - q1/state[7]
    let p0 = p1 + x0 - x1
    let e0 = e1 - (x0 - x1)
    let state[2] = x1 - (f1 - 4e-9)

    * two cycles: balance by interpolation, and the charge slope for the single-cycle runs
    if run < 2
      meas tran q2 integ i(vctl) from=11n to=21n
      meas tran x2 trig v(refbd) val=$&half rise=1 td=11n targ v(line) val=$&half rise=2 td=11n
      meas tran m3 when v(mux)=$&half rise=2 td=11n
      meas tran m4 when v(mux)=$&half rise=3 td=11n
      meas tran p2 trig v(fbref) val=$&half rise=1 td=11n targ v(fb) val=$&half rise=1 td=11n
      meas tran wup trig v(up) val=$&half rise=1 td=1n targ v(up) val=$&half fall=1 td=1n
      meas tran wdn trig v(dn) val=$&half rise=1 td=11n targ v(dn) val=$&half fall=1 td=11n
      meas tran dr trig v(refbd) val=$&half rise=1 td=1n targ v(mux) val=$&half rise=2 td=1n
      meas tran dl trig v(line) val=$&half rise=3 td=1n targ v(mux) val=$&half rise=3 td=1n
      let e2 = 1.25e-9 - (m4 - m3)
      let share = q1/(q1 - q2)
      let x0 = x1 + share*(x2 - x1)
      let e0 = e1 + share*(e2 - e1)
      let p0 = p1 + share*(p2 - p1)
      let state[3] = x2 - (f2 - 14e-9)
      let state[7] = (q2 - q1)/(x2 - x1)
      let state[4] = (wup + wdn)*0.5e12
      let state[5] = p0*1e12
      let state[6] = (dr - dl)*1e12
    end
    let injected[code] = e0*1e12
    let balance[code] = x0
    let offset_k = injected[code]
    echo offset_c{$&code}_ps = $&offset_k
    destroy all
    setplot const

    * next run at the balance extrapolated from the nearest two codes, 5 ps either side at code 16
    let index1 = near1[run]
    let index2 = near2[run]
    let state[0] = 2*balance[index1] - balance[index2]
    let state[1] = 5e-12
  end
  let run = run + 1
end

* best code, range and largest step
let untrimmed = injected[16]
let best = 0
let k = 1
while k < 32
  if abs(injected[k]) < abs(injected[best])
    let best = k
  end
  let k = k + 1
end
let trimmed = abs(injected[best])
echo offset_untrimmed_ps = $&untrimmed
echo offset_trimmed_ps = $&trimmed
echo trim_code = $&best
let reset_delay = state[4]
let pfd_skew = state[5]
let mux_skew = state[6]
echo reset_delay_ps = $&reset_delay
echo pfd_skew_untrimmed_ps = $&pfd_skew
echo mux_skew_ps = $&mux_skew
if sweep = 1
  let lo = injected[0] - untrimmed
  let hi = injected[31] - untrimmed
  let step = 0
  let k = 1
  while k < 32
    let d = abs(injected[k] - injected[k-1])
    if d > step
      let step = d
    end
    let k = k + 1
  end
  echo trim_range_lo_ps = $&lo
  echo trim_range_hi_ps = $&hi
  echo trim_step_ps = $&step
end
.endc

.end
