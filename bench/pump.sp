pump: injected-cycle error at the pump's balance point against the trim code

* Lock points, told apart by the supply: band, pump code, lock voltage and N of the loop at each
* signoff corner, then the lock point of N = 4 at the typical corner (the n4_ names), which the
* typical corner searches as well. The loop bench rewrites band, icp, vlock and n on this line.
.param band={vdd < 1.75 ? 6 : vdd > 1.85 ? 4 : 5} icp={vdd < 1.75 ? 4 : vdd > 1.85 ? 2 : 2} vlock={vdd < 1.75 ? 0.919 : vdd > 1.85 ? 0.840 : 0.877} n=8 n4_band=0 n4_icp=1 n4_vlock=0.957

* leaf cells of the ring and the divider that this testbench places on their own
.include "$ROOT/build/xschem/ac_ring_decode.spice"
.include "$ROOT/build/xschem/ac_ring_branch.spice"
.include "$ROOT/build/xschem/ac_ring_stage.spice"
.include "$ROOT/build/xschem/ac_ring_regen.spice"
.include "$ROOT/build/xschem/ac_ring_mux.spice"
.include "$ROOT/build/xschem/ac_divider_and2.spice"
.include "$ROOT/build/xschem/ac_divider_inv.spice"
.include "$ROOT/build/xschem/ac_divider_invx2.spice"
.include "$ROOT/build/xschem/ac_divider_invx4.spice"
.include "$ROOT/build/xschem/ac_divider_delay.spice"
.include "$ROOT/build/xschem/ac_divider_nand2.spice"
.include "$ROOT/build/xschem/ac_divider_nand3.spice"
.include "$ROOT/build/xschem/ac_divider_nor2.spice"
.include "$ROOT/build/xschem/ac_divider_oai21.spice"
.include "$ROOT/build/xschem/ac_divider_oai211.spice"
.include "$ROOT/build/xschem/ac_divider_oai31.spice"
.include "$ROOT/build/xschem/ac_divider_nor3.spice"
.include "$ROOT/build/xschem/ac_divider_aoi22.spice"
.include "$ROOT/build/xschem/ac_divider_aoi21.spice"
.include "$ROOT/build/xschem/ac_divider_latch.spice"
.include "$ROOT/build/xschem/ac_divider_tspc.spice"
.include "$ROOT/build/xschem/ac_divider_dffr.spice"
.include "$ROOT/build/xschem/ac_divider_timeout.spice"

vdd vdd 0 {vdd}
vss vss 0 0

* reference: REF_IN from a kit buffer, one rising edge a run
vref rsrc 0 pulse(0 {vdd} 1.65n 60p 60p 4.94n 10n)
xrefdrv rsrc vss vss vdd vdd refin sky130_fd_sc_hd__buf_2
xrefbuf refin refb refbd vdd vss ac_refbuf
xrefbload refb vss vss vdd vdd nc_refb sky130_fd_sc_hd__inv_2
xearly line refbd sel vss early vdd vss ac_early

* ring side: the band's starved stages at the lock voltage and the regenerator. The source
* gives LINE the arming fall and the compared rise half a ring period later.
vline lsrc 0 pwl(0 0 1 0)
xlinedrv lsrc vss vss vdd vdd s0 sky130_fd_sc_hd__inv_2
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
xdecode band2 band1 band0 selb7 selb6 selb5 selb4 selb3 selb2 selb1 selb0 vdd vss ac_ring_decode
xbranch vctrl selb7 selb6 selb5 selb4 selb3 selb2 selb1 selb0 vp vn vdd vss ac_ring_branch
xstage1 s0 s1 vp vn vdd vss ac_ring_stage
xstage2 s1 s2 vp vn vdd vss ac_ring_stage
xstage3 s2 s3 vp vn vdd vss ac_ring_stage
xstage4 s3 s4 vp vn vdd vss ac_ring_stage
xstage5 s4 s5 vp vn vdd vss ac_ring_stage
xregen s5 line vdd vss ac_ring_regen

* mux with its loads: first stage, divider clock, output buffer
xmux line refbd sel muxb mux vdd vss ac_ring_mux
xmuxload muxb mux1 vp vn vdd vss ac_ring_stage
xmuxn mux muxn vdd vss ac_divider_inv
xclk muxn clk vdd vss ac_divider_invx4
xoutbuf mux clk_out vdd vss ac_outbuf
cphy clk_out vss 200f

* Divider cells from LINE and REFB to SEL, FB, FBREF and PFDRST, wired as in ac_divider. The
* counter is left out. ARMD is held low, as in the state before the compared edge, and ARM starts
* high from its flop's initial condition, so it arms at the LINE fall and falls on the compared rise.
varmd armdsrc 0 0
xarmddrv armdsrc vss vss vdd vdd armd sky130_fd_sc_hd__buf_2
xlinen line linen vdd vss ac_divider_invx2
xlinei linen linei vdd vss ac_divider_inv
xlinef line linef vdd vss ac_divider_inv
xreflow refb refbd reflow vdd vss ac_divider_nor2
xarm linei armd arm armn vdd vss ac_divider_tspc

* check at the LINE fall: normal arming, compare only or late
xseen vdd refb seli seen seenn vdd vss ac_divider_dffr
xnormn reflow seenn normn vdd vss ac_divider_nand2
xrefbn refb refbn vdd vss ac_divider_inv
xcmpd arm refb cmpd vdd vss ac_divider_and2
xlatechk arm refbn normn latechkn vdd vss ac_divider_nand3
xcmprn hold selb cmprn vdd vss ac_divider_nor2
xcompare cmpd linef cmprn compare comparen vdd vss ac_divider_dffr
xunphd latechkn comparen unphd vdd vss ac_divider_nand2
xunph unphd linef holdn unph unphn vdd vss ac_divider_dffr
xselc seli comparen selc vdd vss ac_divider_nand2

* re-phase count of LINE falls, idle in a compared cycle because FREE is set
xfallrn refb timeout hold fallrn vdd vss ac_divider_nor3
xfall1 vdd linef fallrn fall1 fall1n vdd vss ac_divider_dffr
xfall2 fall1 linef fallrn fall2 fall2n vdd vss ac_divider_dffr
xfall3 fall2 linef fallrn fall3 fall3n vdd vss ac_divider_dffr
xafter vdd timeout refbn after aftern vdd vss ac_divider_dffr
xrarmd vdd free hold rarmd vdd vss ac_divider_nor3
xrarm rarmd linei fallrn rarm rarmn vdd vss ac_divider_dffr

* SEL
xarmokn arm seenn rarm armokn vdd vss ac_divider_aoi21
xarmok armokn armok vdd vss ac_divider_inv
xsetn linen reflow armok setn vdd vss ac_divider_nand3
xclrn line refbd timeout clrn vdd vss ac_divider_aoi21
xsel setn clrn sel seln vdd vss ac_divider_latch
xseli sel seli vdd vss ac_divider_inv
xselb seli selb vdd vss ac_divider_inv
xtimen sel linei timen vdd vss ac_divider_nand2
xtimea timen timea vdd vss ac_divider_inv
xtimeout timea timeout vdd vss ac_divider_timeout

* arming pulse, bound of a dropped pulse and PFDRST
xlined line lined vdd vss ac_divider_delay
xpulsex normn seli pulsex vdd vss ac_divider_nand2
xpulsen arm pulsex lined pulsen vdd vss ac_divider_nand3
xpulse line pulsen pulse vdd vss ac_divider_nor2
xlinewn line linewn vdd vss ac_divider_inv
xlinew linewn linew vdd vss ac_divider_inv
xboundn linew selb locked boundn vdd vss ac_divider_nand3
xbound boundn refbd bound vdd vss ac_divider_nor2
xendn unph bound endn vdd vss ac_divider_nor2
xend endn phaseend vdd vss ac_divider_inv
xhold vdd vdd hold vdd vss ac_divider_nand2
xholdn hold holdn vdd vss ac_divider_inv
xfreern hold timeout phaseend freern vdd vss ac_divider_nor3
xfree vdd seln freern free freen vdd vss ac_divider_dffr
xboundi bound timeout boundi vdd vss ac_divider_nor2
xpfdrst line pulsen free boundi pfdrst vdd vss ac_divider_oai211
xfb line selc fb vdd vss ac_divider_and2
xfbref refbd vdd fbref vdd vss ac_divider_and2

* LOCKED low, as the loop bench holds it
vlocked locked 0 0

* the divider's other gates on LINEI, REFB, REFLOW, SELB and FREE
xcken linei vdd cken vdd vss ac_divider_nor2
xt1rn refb hold t1rn vdd vss ac_divider_nor2
xw1rn reflow hold w1rn vdd vss ac_divider_nor2
xreloadn selb freen reloadn vdd vss ac_divider_nand2
xarmset selb free armsetn vdd vss ac_divider_nand2
xarmed armsetn armedb armed vdd vss ac_divider_nand2
xarmedb armed vdd armedb vdd vss ac_divider_nand2

* A released PFD and FREE set, as after the previous armed comparison in lock, and the flags that
* WCLR cleared at the half count (ARMED, EARLY's held latch, WIDE's latch) low. FREE's flop needs
* its inner nodes set too, or it can settle low and hold the PFD in reset (N = 4 at tt did). The
* flags' latches have no other defined state, and at ff_m40c_1v89 gmin and source stepping left
* them in different ones. SEL needs no initial condition, because its timeout clears it at the
* operating point.
.ic v(free)={vdd} v(xfree.n1)={vdd} v(xfree.n2)=0 v(xfree.n3)={vdd} v(xfree.n4)=0
.ic v(xpfd.yu)=0 v(xpfd.yd)=0 v(xarm.yp)={vdd} v(xarm.x)=0
.ic v(armed)=0 v(armedb)={vdd} v(xearly.held)=0 v(xearly.held_n)={vdd} v(xpfd.wq)=0 v(xpfd.wqb)={vdd}
* The check's flops as a compared cycle in lock leaves them: no REFB since the last injection and
* no compare or late check pending.
.ic v(seen)=0 v(seenn)={vdd} v(compare)=0 v(comparen)={vdd} v(unph)=0 v(unphn)={vdd}

* codes: ICP and TRIM, set by the search; injection on
vicp2 icp2 0 0
vicp1 icp1 0 0
vicp0 icp0 0 0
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

* wire loads as at the top level, in the ring and in the divider
cw_refb refb vss 18f
cw_refbd refbd vss 18f
cw_line line vss 9f
cw_mux mux vss 12f
cw_muxb muxb vss 3f
cw_muxn muxn vss 3f
cw_clk clk vss 13.5f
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
cw_linen linen vss 3f
cw_linei linei vss 4.5f
cw_reflow reflow vss 4.5f
cw_arm arm vss 3f
cw_armn armn vss 1.5f
cw_setn setn vss 1.5f
cw_clrn clrn vss 3f
cw_seln seln vss 3f
cw_seli seli vss 3f
cw_timen timen vss 1.5f
cw_timea timea vss 1.5f
cw_timeout timeout vss 6f
cw_lined lined vss 3f
cw_pulsex pulsex vss 1.5f
cw_pulsen pulsen vss 3f
cw_pulse pulse vss 1.5f
cw_hold hold vss 1.5f
cw_freern freern vss 1.5f
cw_free free vss 3f
cw_freen freen vss 1.5f
cw_armed armed vss 3f
cw_armedb armedb vss 1.5f
cw_linef linef vss 4.5f
cw_seen seen vss 1.5f
cw_seenn seenn vss 1.5f
cw_normn normn vss 1.5f
cw_refbn refbn vss 1.5f
cw_cmpd cmpd vss 1.5f
cw_latechkn latechkn vss 1.5f
cw_cmprn cmprn vss 1.5f
cw_compare compare vss 1.5f
cw_comparen comparen vss 1.5f
cw_unphd unphd vss 1.5f
cw_unph unph vss 1.5f
cw_unphn unphn vss 1.5f
cw_selc selc vss 1.5f
cw_fallrn fallrn vss 1.5f
cw_fall1 fall1 vss 1.5f
cw_fall1n fall1n vss 1.5f
cw_fall2 fall2 vss 1.5f
cw_fall2n fall2n vss 1.5f
cw_fall3 fall3 vss 1.5f
cw_fall3n fall3n vss 1.5f
cw_after after vss 1.5f
cw_aftern aftern vss 1.5f
cw_rarmd rarmd vss 1.5f
cw_rarm rarm vss 1.5f
cw_rarmn rarmn vss 1.5f
cw_armokn armokn vss 1.5f
cw_armok armok vss 1.5f
cw_boundn boundn vss 1.5f
cw_bound bound vss 1.5f
cw_endn endn vss 1.5f
cw_phaseend phaseend vss 1.5f
cw_holdn holdn vss 1.5f
cw_armsetn armsetn vss 1.5f
cw_boundi boundi vss 1.5f
cw_linewn linewn vss 1.5f
cw_linew linew vss 1.5f
cw_selb selb vss 3f
cw_reloadn reloadn vss 1.5f

* VCTRL held at the lock voltage; the charge through this source is the measurement
vctl vctrl 0 0

* The net charge is a small difference of large switching charges, so the truncation
* error is held tight: with default settings the offsets moved by 5 ps at ff.
.options trtol=1 reltol=1e-4

* Gmin stepping stays on. With the divider's check flops, source stepping alone failed at
* ff_m40c_1v89, and the transient operating point that followed dropped the initial conditions.

* Under mismatch only the trim search is wanted (the offset after it): 1 in the samples' header.
* The loop bench sets it to 1 as well, since it needs only the searched code.
.csparam search_only = {MC_MM_SWITCH}
.csparam lock_band = {band}
.csparam lock_icp = {icp}
.csparam lock_vctrl = {vlock}
.csparam lock_n = {n}
.csparam low_band = {n4_band}
.csparam low_icp = {n4_icp}
.csparam low_vctrl = {n4_vlock}

.control
* Every code starts from its own operating point, so the up mirror has settled on the new code.
* Its gate settles in about 9 ns, and a code changed inside one transient leaves a fifth of a
* step in the next comparison. Each run holds one comparison, the LINE edge that the injection
* replaces against one REFBD edge.

* per case: balance and offset of each code
let balance = vector(32)
let injected = vector(32)
let measured = vector(32)

* Codes of the sweep, in the order run. Each side of code 16 is a cubic with the unit steps on it,
* so scripts/pump_post.py fits it to six codes a side and fills in the codes between them. The
* ends and the largest carries (7 to 8, 23 to 24) are measured in adjacent pairs, and codes 20 and
* 11 stay out of the fit to check it. The order keeps the guess from the two nearest codes within
* the reach of a single run.
let order = vector(14)
let order[0] = 16
let order[1] = 17
let order[2] = 15
let order[3] = 14
let order[4] = 20
let order[5] = 11
let order[6] = 23
let order[7] = 24
let order[8] = 8
let order[9] = 7
let order[10] = 30
let order[11] = 31
let order[12] = 1
let order[13] = 0
let sweep_count = 14

* one-element registers kept in the constant plot across runs
let supply = 0
let period = 0
let refdelay = 0
let refbd_at = 0
let refbd_delay = 0
let line_delay = 0
let fall_delay = 0
let slope = 0
let code = 0
let target = 0
let placed = 0
let last_source = 0
let last_line = 0
let gain = 1
let charge = 0
let line_at = 0
let fb_skew = 0
let mux_line = 0
let mux_ref = 0
let width_up = 0
let width_dn = 0
let previous_x = 0
let previous_q = 0
let have_previous = 0
let runs = 0
let low = 0
let high = 0
let next_code = 0
let previous_code = 0
let best = 0
let found = 0
let wave = vector(30)
let sel_clear = 0
let arming_pulse = 0
let idle_current = 0

* A measure that fails leaves the value below, which stops the run.
let free_min = -1
let arm_min = -1
let start_up = 10
let start_dn = 10
let t_set = 1

op
let supply[0] = v(vdd)
destroy all
setplot const

* cases: the loop's lock point, then at the typical corner the lock point of N = 4
let cases = 1
if search_only = 0
  if abs(supply - 1.8) < 0.02
    let cases = 2
  end
end

let case = 0
while case < cases
  if case = 0
    let case_band = lock_band
    let case_icp = lock_icp
    let case_vctrl = lock_vctrl
    let case_n = lock_n
  else
    let case_band = low_band
    let case_icp = low_icp
    let case_vctrl = low_vctrl
    let case_n = 4
  end
  let period[0] = 10e-9/case_n
  let b2 = supply*floor(case_band/4)
  let b1 = supply*(floor(case_band/2) - 2*floor(case_band/4))
  let b0 = supply*(case_band - 2*floor(case_band/2))
  alter vband2 dc = $&b2
  alter vband1 dc = $&b1
  alter vband0 dc = $&b0
  let i2 = supply*floor(case_icp/4)
  let i1 = supply*(floor(case_icp/2) - 2*floor(case_icp/4))
  let i0 = supply*(case_icp - 2*floor(case_icp/2))
  alter vicp2 dc = $&i2
  alter vicp1 dc = $&i1
  alter vicp0 dc = $&i0
  alter vctl dc = $&case_vctrl
  alter vt4 dc = $&supply
  alter vt3 dc = 0
  alter vt2 dc = 0
  alter vt1 dc = 0
  alter vt0 dc = 0

  * Every code of the sweep at the corners runs with reltol=3e-5. With 1e-4 the Newton tolerance
  * scatters each code's balance by about 0.1 ps, which reads the largest of 31 steps 0.2 ps high.
  * Against 1e-5 it moved no code by more than 0.13 ps and no step between measured neighbours by
  * more than 0.07 ps, in three quarters of the time. The searches keep 1e-4, which takes less than
  * half the time.
  let sweep = 1
  if search_only > 0
    let sweep = 0
  end
  if case > 0
    let sweep = 0
  end
  if sweep > 0
    option reltol=3e-5
  else
    option reltol=1e-4
  end

  * Calibration, with REFBD high before LINE falls so that nothing arms: REFBD's delay from its
  * source, the delays from the LINE source to LINE's fall and rise, and LINE through the mux.
  let wave[0] = 0
  let wave[1] = 0
  let wave[2] = 0.6e-9
  let wave[3] = 0
  let wave[4] = 0.66e-9
  let wave[5] = supply
  let wave[6] = 0.6e-9 + period/2
  let wave[7] = supply
  let wave[8] = 0.66e-9 + period/2
  let wave[9] = 0
  let cal = wave[0,9]
  alter @vline[pwl] = [ $&cal ]
  alter @vref[pulse] = [ 0 $&supply 0.1e-9 60e-12 60e-12 4.94e-9 10e-9 ]
  tran 20p 6n 0 100p
  let half = supply/2
  meas tran cal_ref when v(refbd)=$&half rise=1
  meas tran cal_fall when v(line)=$&half fall=1
  meas tran cal_line when v(line)=$&half rise=1
  meas tran cal_mux when v(mux)=$&half rise=1
  meas tran cal_sel max v(sel)
  let refbd_delay[0] = cal_ref - 0.1e-9
  let fall_delay[0] = cal_fall - 0.63e-9
  let line_delay[0] = cal_line - 0.63e-9 - period/2
  let mux_line[0] = cal_mux - cal_line
  if cal_sel > supply/2
    echo pump bench: SEL armed in the calibration run
    quit 1
  end
  destroy all
  setplot const

  * The arming fall must come after ARMD has fallen, so a slow band moves the reference later.
  let refdelay[0] = 1.65e-9
  let refbd_at[0] = refdelay + refbd_delay
  let late = 0.5e-9 + period/2 - (refbd_at - line_delay)
  if late > 0
    let refdelay[0] = refdelay + late
    let refbd_at[0] = refbd_at + late
  end
  let stop = refbd_at + 1.0e-9
  let rise = refdelay
  alter @vref[pulse] = [ 0 $&supply $&rise 60e-12 60e-12 4.94e-9 10e-9 ]

  let k = 0
  while k < 32
    let measured[k] = 0
    let balance[k] = 0
    let injected[k] = 0
    let k = k + 1
  end
  let placed[0] = 0
  let gain[0] = 1

  * search state: codes known below zero (low) and at or above it (high)
  let low[0] = -1
  let high[0] = 32
  let next_code[0] = 16
  let previous_code[0] = -1
  let slope[0] = 0
  let step_index = 0
  let searching = 1

  while searching > 0
    if sweep > 0
      let code[0] = order[step_index]
    else
      let code[0] = next_code
    end

    * first guess from the codes measured so far
    let guess = 0
    let nearest = -1
    let second = -1
    let k = 0
    while k < 32
      if measured[k] > 0
        if nearest < 0
          let nearest = k
        else
          if abs(k - code) < abs(nearest - code)
            let second = nearest
            let nearest = k
          else
            if second < 0
              let second = k
            else
              if abs(k - code) < abs(second - code)
                let second = k
              end
            end
          end
        end
      end
      let k = k + 1
    end
    * With one code known, a step is taken as 0.85 % of the reset pulse, which is within a sixth
    * of the steps next to code 16 at every corner.
    if nearest >= 0
      let guess = balance[nearest] - 0.0085*(width_up + width_dn)/2*(code - nearest)
      if second >= 0
        let guess = balance[nearest] + (balance[nearest] - balance[second])*(code - nearest)/(nearest - second)
      end
    end

    * trim bits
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

    * runs at this code until the net charge moves LINE by less than 0.5 ps (0.2 ps at code 16):
    * the first code takes a second run 20 ps away for the charge slope, every other one a secant
    * when needed
    let target[0] = guess
    let have_previous[0] = 0
    let limit = 0.5e-12
    if code = 16
      let limit = 0.2e-12
    end
    let runs[0] = 0
    let converged = 0
    while converged = 0
      * LINE's source is placed from the last run, through the slope of LINE against its source
      * over the last two runs (1.008 to 1.009 at the corners). Placed at unit slope, the first run
      * missed by more than the limit at 5 or 6 of the 14 codes at ss and ff, and each took a
      * second run. Now 0 to 3 do.
      if placed > 0
        let f = last_source + (target - last_line)/gain
      else
        let f = refbd_at + target - line_delay - 30e-12
      end
      let wave[0] = 0
      let wave[1] = 0
      let wave[2] = f - period/2
      let wave[3] = 0
      let wave[4] = f - period/2 + 60e-12
      let wave[5] = supply
      let wave[6] = f
      let wave[7] = supply
      let wave[8] = f + 60e-12
      let wave[9] = 0
      let edge = wave[0,9]
      alter @vline[pwl] = [ $&edge ]
      tran 20p $&stop 0 100p

      * The whole reference cycle: the run from the operating point, arming pulse included, and
      * the idle current of the operating point over the rest of the 10 ns. meas integ differed
      * from the trapezoid over the time points by up to about 15 aC (0.3 ps), so the charge is
      * integrated over the simulator's own time points.
      let half = supply/2
      let current = i(vctl)
      let charge_wave = integ(current)
      let q = charge_wave[length(charge_wave) - 1] + current[0]*(10e-9 - stop)
      meas tran t_ref when v(refbd)=$&half rise=1
      meas tran t_line when v(line)=$&half rise=1
      meas tran t_arm when v(line)=$&half fall=1
      meas tran t_fb when v(fb)=$&half rise=1
      meas tran t_fbref when v(fbref)=$&half rise=1
      meas tran t_mux_ref when v(mux)=$&half rise=1
      meas tran t_set when v(sel)=$&half rise=1
      meas tran t_clear when v(sel)=$&half fall=1
      meas tran t_rst_end when v(pfdrst)=$&half fall=1
      meas tran w_up trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
      meas tran w_dn trig v(dn) val=$&half rise=1 targ v(dn) val=$&half fall=1
      meas tran start_up find v(up) at=0
      meas tran start_dn find v(dn) at=0
      let line_rise = t_line
      meas tran free_min min v(free)
      meas tran arm_min min v(arm) from=0 to=$&line_rise
      if free_min < half
        echo pump bench: FREE fell, which holds the PFD in reset
        quit 1
      end
      if arm_min < half
        echo pump bench: ARM fell before the compared LINE edge
        quit 1
      end
      if start_up > half
        echo pump bench: UP high at the start
        quit 1
      end
      if start_dn > half
        echo pump bench: DN high at the start
        quit 1
      end
      if t_set > t_line
        echo pump bench: SEL did not rise before the compared LINE edge
        quit 1
      end
      let charge[0] = q
      let line_at[0] = t_line - t_ref
      let fb_skew[0] = t_fb - t_fbref
      let mux_ref[0] = t_mux_ref - t_ref
      let width_up[0] = w_up
      let width_dn[0] = w_dn
      let sel_clear[0] = t_clear - t_ref
      if t_line > t_ref
        let sel_clear[0] = t_clear - t_line
      end
      let arming_pulse[0] = t_rst_end - t_arm
      let idle_current[0] = current[0]
      destroy all
      setplot const
      let runs[0] = runs + 1

      * placement slope
      if placed > 0
        if abs(f - last_source) > 5e-12
          let placement = (line_at - last_line)/(f - last_source)
          if abs(placement - 1) < 0.2
            let gain[0] = placement
          end
        end
      end
      let last_source[0] = f
      let last_line[0] = line_at
      let placed[0] = 1

      * charge slope: the global one, or a secant at this code when the runs are far enough
      * apart for the charge scatter (about 0.1 ps) not to matter
      let local = slope
      if have_previous > 0
        if abs(line_at - previous_x) > 2e-12
          let local = (charge - previous_q)/(line_at - previous_x)
          if abs(line_at - previous_x) > 5e-12
            let slope[0] = local
          end
        end
      end
      if slope = 0
        let next = line_at + 20e-12
      else
        * One run at a good guess is enough. Its error is the correction times the error of the
        * slope, which moves by up to 15 % over the codes.
        let correction = -charge/local
        if abs(correction) < limit
          let converged = 1
          let balance[code] = line_at + correction
          let injected[code] = (mux_ref - mux_line - line_at - correction)*1e12
          let measured[code] = 1
          if code = 16
            let skew_untrimmed = (fb_skew + correction)*1e12
            let reset_width = (width_up + width_dn)*0.5e12
            let mux_skew = (mux_ref - mux_line)*1e12
            let sel_clear_ps = sel_clear*1e12
            let arming_ps = arming_pulse*1e12
            let idle_aC = idle_current*(10e-9 - stop)*1e18
          end
        end
        if abs(correction) > 100e-12
          let correction = 100e-12*correction/abs(correction)
        end
        let next = line_at + correction
      end
      let previous_x[0] = line_at
      let previous_q[0] = charge
      let have_previous[0] = 1
      let target[0] = next
      if runs > 8
        echo pump search: no balance at code $&code after 8 runs
        quit 1
      end
    end

    let offset_k = injected[code]
    if case = 0
      echo offset_c{$&code}_ps = $&offset_k
    else
      echo n4_offset_c{$&code}_ps = $&offset_k
    end

    * next code: every code in the sweep, the change of sign in the search
    if sweep > 0
      let step_index = step_index + 1
      if step_index >= sweep_count
        let searching = 0
      end
    else
      if injected[code] < 0
        let low[0] = code
      else
        let high[0] = code
      end
      if high - low < 2
        let searching = 0
      end

      * The next code is where the line through the last two codes crosses zero, kept inside
      * the bracket. The offset is nearly linear in the code, so this takes three codes where a
      * bisection takes five. The first line has the step of the guess above.
      let crossing = code - injected[code]/(4.25e9*(width_up + width_dn))
      if previous_code >= 0
        if abs(injected[code] - injected[previous_code]) > 0.1
          let crossing = code - injected[code]*(code - previous_code)/(injected[code] - injected[previous_code])
        end
      end
      let next_code[0] = floor(crossing + 0.5)
      if next_code < low + 1
        let next_code[0] = low + 1
      end
      if next_code > high - 1
        let next_code[0] = high - 1
      end
      let previous_code[0] = code
    end
  end

  * best code: the smaller error across the change of sign, or the end code without one
  let found[0] = 1
  if low < 0
    let best[0] = 0
    let found[0] = 0
  else
    if high > 31
      let best[0] = 31
      let found[0] = 0
    else
      let best[0] = low
      if abs(injected[high]) < abs(injected[low])
        let best[0] = high
      end
    end
  end
  let untrimmed = injected[16]
  let trimmed = abs(injected[best])
  let chosen = best

  if case = 0
    echo offset_untrimmed_ps = $&untrimmed
    echo reset_delay_ps = $&reset_width
    echo pfd_skew_untrimmed_ps = $&skew_untrimmed
    echo mux_skew_ps = $&mux_skew
    echo sel_clear_ps = $&sel_clear_ps
    echo arming_pulse_ps = $&arming_ps
    echo idle_charge_ac = $&idle_aC
    echo line_placement_slope = $&gain
    * the sweep's best code, range and steps come from scripts/pump_post.py
    echo trim_sweep = $&sweep
    if sweep = 0
      echo offset_trimmed_ps = $&trimmed
      echo trim_code = $&chosen
    end
  else
    * no change of sign within the codes prints -1, as the controller's trim_fail
    if found = 0
      let chosen = -1
    end
    echo n4_offset_untrimmed_ps = $&untrimmed
    echo n4_offset_trimmed_ps = $&trimmed
    echo n4_trim_code = $&chosen
  end
  let case = case + 1
end
.endc

.end
