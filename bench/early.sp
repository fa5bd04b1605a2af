early: ac_early offset, sign at 2 ps either side, decision time and input load

vdd vdd 0 {vdd}
vss vss 0 0

* ring where the loop locked: band 6 at 0.92 V (ss), band 5 at 0.88 V (tt), band 4 at 0.84 V (ff)
vctrl vctrl 0 {vdd < 1.75 ? 0.92 : (vdd > 1.85 ? 0.84 : 0.88)}
vband2 band2 0 {vdd}
vband1 band1 0 {vdd < 1.75 ? vdd : 0}
vband0 band0 0 {vdd < 1.75 ? 0 : (vdd > 1.85 ? 0 : vdd)}
xring mux line vctrl band2 band1 band0 refbd sel vdd vss ac_ring

* REFB and REFBD from the reference buffer, each with its 120 um of wire
vref rsrc 0 pulse(0 {vdd} 20n 60p 60p 4.94n 10n)
xrefdrv rsrc vss vss vdd vdd ref_in sky130_fd_sc_hd__buf_2
xrefbuf ref_in refb refbd vdd vss ac_refbuf
cw_refb refb vss 18f
cw_refbd refbd vss 18f

* SEL: held high until 0.3 ns to start the ring from a known state, then one armed pulse
vselstart sstart 0 pulse({vdd} 0 0.3n 60p 60p 1 2)
vselarm sarm 0 pulse(0 {vdd} 20n 60p 60p 0.2n 100n)
xseldrv sstart sarm vss vss vdd vdd sel sky130_fd_sc_hd__or2_2
cw_sel sel vss 6f

* WCLR: high until the start-up SEL has fallen, then one pulse at counter state N/2
vwclrstart wstart 0 pulse({vdd} 0 0.8n 60p 60p 1 2)
vwclrhalf whalf 0 pulse(0 {vdd} 40n 60p 60p 0.4n 100n)
xwclrdrv wstart whalf vss vss vdd vdd wclr sky130_fd_sc_hd__or2_2
cw_wclr wclr vss 4.5f

* divider gates: FB and FBREF, the select logic on LINE, the arming check and the
* controller's clock on REFB
xfb line sel vss vss vdd vdd fb sky130_fd_sc_hd__and2_1
xfbref refbd vdd vss vss vdd vdd fbref sky130_fd_sc_hd__and2_1
xlineload line vss vss vdd vdd line_next sky130_fd_sc_hd__inv_1
xrefload1 refb vss vss vdd vdd ref_next1 sky130_fd_sc_hd__inv_1
xrefload2 refb vss vss vdd vdd ref_next2 sky130_fd_sc_hd__inv_1
cw_line line vss 6f
cw_fb fb vss 4.5f
cw_fbref fbref vss 4.5f

* MUX into the divider and the output buffer
xmuxload mux vss vss vdd vdd mux_next sky130_fd_sc_hd__inv_1
xoutbuf mux clk_out vdd vss ac_outbuf
cw_mux mux vss 9f
cw_clk_out clk_out vss 15f
cl_out clk_out vss 200f

* detector at the mux inputs; the zero-volt sources read its input charge
viline line line_early 0
virefbd refbd refbd_early 0
xearly line_early refbd_early sel wclr early vdd vss ac_early
xearlyload early vss vss vdd vdd early_next sky130_fd_sc_hd__inv_1
cw_early early vss 4.5f

* Under mismatch only the flip point is wanted: 1 in the samples' header.
.csparam sample = {MC_MM_SWITCH}

.control
set noaskquit

op
let supply = v(vdd)
set sup = "$&supply"
setplot const
destroy all

let supply = $sup
let half = $sup/2
let low = 0.2*$sup
let high = 0.8*$sup

* calibration: the ring's first LINE fall and rise after its start, then REFBD and SEL edges
alter @vref[pulse] = [ 0 $&supply 2n 60p 60p 4.94n 10n ]
alter @vselarm[pulse] = [ 0 $&supply 3.2n 60p 60p 0.3n 100n ]
tran 1p 4.4n 0 2p
meas tran cal_fall when v(line)=$&half fall=1 td=0.8n
meas tran cal_rise when v(line)=$&half rise=1 td=$&cal_fall
meas tran cal_next when v(line)=$&half fall=1 td=$&cal_rise
meas tran cal_mux when v(mux)=$&half rise=1 td=$&cal_rise
meas tran cal_ref when v(refbd)=$&half rise=1 td=2n
meas tran cal_sel_rise trig v(sarm) val=$&half rise=1 targ v(sel) val=$&half rise=1 td=3n
meas tran cal_sel_fall trig v(sarm) val=$&half fall=1 targ v(sel) val=$&half fall=1 td=3n
meas tran cal_line_edge trig v(line) val=$&low rise=1 td=$&cal_fall targ v(line) val=$&high rise=1 td=$&cal_fall
meas tran cal_ref_edge trig v(refbd) val=$&low rise=1 td=2n targ v(refbd) val=$&high rise=1 td=2n
set t_fallv = "$&cal_fall"
set t_linev = "$&cal_rise"
set t_refv = "$&cal_ref"
let d_line = cal_mux - cal_rise
set d_linev = "$&d_line"
set d_riv = "$&cal_sel_rise"
set d_fav = "$&cal_sel_fall"
let line_mhz = 1e-6/(cal_next - cal_fall)
let line_rise_ps = cal_line_edge*1e12
let refbd_rise_ps = cal_ref_edge*1e12
echo line_mhz = $&line_mhz
echo line_rise_ps = $&line_rise_ps
echo refbd_rise_ps = $&refbd_rise_ps
setplot const
destroy all

let t_fall = $t_fallv
let t_line = $t_linev
let t_ref0 = $t_refv
let ref_td0 = 2n

* SEL rises 165 ps after the LINE fall and falls 120 ps after the armed edges, as the
* divider's select logic does at its fastest
let sel_on = t_fall + 165p - $d_riv
let sel_width = t_line + 120p - $d_fav - sel_on
alter @vselarm[pulse] = [ 0 $&supply $&sel_on 60p 60p $&sel_width 100n ]

* Runs aim at LINE - REFBD = target at the mux inputs by moving the reference source, and the
* skew left over from one run is taken out of the next. The first aims at zero. At a corner the
* sign cases, 2 ps either side, come next and run on to the WCLR pulse at counter state N/2
* (5 ns later). Then the flip is bracketed, by steps of 4, 16 and 64 ps while EARLY has only
* been seen one way, and halved down to 0.15 ps. A sample stops at 0.3 ps, which saves one of
* its seven search runs and leaves its offset within 0.15 ps.
let stop_short = t_line + 1.1n
let stop_long = t_line + 5.9n
let wclr_at = t_line + 5n
let t_read = t_line + 1n
let t_held = t_line + 4.95n
let t_cleared = t_line + 5.75n
let t_armed = t_fall + 150p
let phase = 0
let stop_width = 0.15p
if sample
  let phase = 3
  let stop_width = 0.3p
end
let target_dt = 0
let bias = 0
let tries = 0
let lo_dt = -1
let hi_dt = 1
let have_lo = 0
let have_hi = 0
let step = 4p
let first = 1
let offset_ps = 1000
let sign_errors = 0
let clear_errors = 0
let unresolved = 0
let decide = 0
let cin_line = 0
let cin_ref = 0
let mux_skew = 0
let run = 0

while run lt 24
  * target of this run: phases 1 and 2 are the sign cases, 3 the search
  let long_run = 0
  if first = 0
    if phase = 1
      let target_dt = -2p
      let long_run = 1
    end
    if phase = 2
      let target_dt = 2p
      let long_run = 1
    end
    if phase = 3
      if have_lo and have_hi
        if hi_dt - lo_dt le stop_width
          let offset_ps = (lo_dt + hi_dt)/2*1e12
          break
        end
        let target_dt = (lo_dt + hi_dt)/2
      else
        if step gt 70p
          echo no flip of EARLY within 84 ps either side
          break
        end
        if have_lo
          let target_dt = lo_dt + step
        else
          let target_dt = hi_dt - step
        end
        let step = step*4
      end
    end
  end
  let ref_td = ref_td0 + t_line - (target_dt - bias) - t_ref0
  alter @vref[pulse] = [ 0 $&supply $&ref_td 60p 60p 4.94n 10n ]
  if long_run = 1
    alter @vwclrhalf[pulse] = [ 0 $&supply $&wclr_at 60p 60p 0.4n 100n ]
    tran 1p $&stop_long 0 1p
  else
    alter @vwclrhalf[pulse] = [ 0 $&supply 40n 60p 60p 0.4n 100n ]
    tran 1p $&stop_short 0 2p
  end

  * edges at the mux inputs and EARLY before the arming and after the decision
  meas tran m_line when v(line)=$&half rise=1 td=$&t_fall
  meas tran m_ref when v(refbd)=$&half rise=1 td=$&t_fall
  meas tran m_armed find v(early) at=$&t_armed
  meas tran m_early find v(early) at=$&t_read
  let dt = m_line - m_ref
  let early_now = m_early gt half
  let later = m_line
  if m_ref gt m_line
    let later = m_ref
  end
  set dtv = "$&dt"
  set earlyv = "$&early_now"
  set armedv = "$&m_armed"
  set levelv = "$&m_early"

  * decision time, input charge, and EARLY held to N/2 and cleared, in the sign cases
  set decidev = 0
  set heldv = "$&early_now"
  set clearedv = 0
  set qlinev = 0
  set qrefv = 0
  set skewv = 0
  if long_run = 1
    meas tran m_mux when v(mux)=$&half rise=1 td=$&t_fall
    let skew_now = (m_mux - m_ref - $d_linev)*1e12
    set skewv = "$&skew_now"
    if early_now
      meas tran m_decide when v(early)=$&half rise=1 td=$&t_fall
    else
      meas tran m_decide when v(xearly.ref_first)=$&half rise=1 td=$&t_fall
    end
    let decide_now = (m_decide - later)*1e12
    set decidev = "$&decide_now"
    meas tran m_held find v(early) at=$&t_held
    meas tran m_cleared find v(early) at=$&t_cleared
    let held_now = m_held gt half
    set heldv = "$&held_now"
    set clearedv = "$&m_cleared"
    let q_from = m_line - 150p
    let q_to = m_line + 250p
    meas tran q_line integ i(viline) from=$&q_from to=$&q_to
    let q_from = m_ref - 150p
    let q_to = m_ref + 250p
    meas tran q_ref integ i(virefbd) from=$&q_from to=$&q_to
    set qlinev = "$&q_line"
    set qrefv = "$&q_ref"
  end
  setplot const
  destroy all

  let dt = $dtv
  let early = $earlyv
  let bias = dt - (target_dt - bias)
  let dt_ps = dt*1e12
  let target_ps = target_dt*1e12
  echo run $&run target_ps $&target_ps dt_ps $&dt_ps early $&early level $levelv
  if $armedv gt 0.1*supply
    let clear_errors = clear_errors + 1
  end
  if ($levelv gt low) and ($levelv lt high)
    let unresolved = unresolved + 1
  end

  * every run's decision narrows the bracket
  if early
    if (have_lo = 0) or (dt gt lo_dt)
      let lo_dt = dt
    end
    let have_lo = 1
  else
    if (have_hi = 0) or (dt lt hi_dt)
      let hi_dt = dt
    end
    let have_hi = 1
  end

  * sign cases, run again while the skew is more than 0.1 ps off
  if long_run = 1
    if (abs(dt - target_dt) gt 0.1p) and (tries lt 2)
      let tries = tries + 1
    else
      let tries = 0
      let expected = phase eq 1
      if early eq expected
        if $decidev gt decide
          let decide = $decidev
        end
      else
        let sign_errors = sign_errors + 1
      end
      if abs(dt - target_dt) gt 0.5p
        echo sign case placed more than 0.5 ps off
        let sign_errors = sign_errors + 1
      end
      if $heldv ne early
        let clear_errors = clear_errors + 1
      end
      if $clearedv gt 0.1*supply
        let clear_errors = clear_errors + 1
      end
      let cin_line = cin_line + $qlinev/supply*1e15/2
      let cin_ref = cin_ref + $qrefv/supply*1e15/2
      let mux_skew = mux_skew + $skewv/2
      let phase = phase + 1
    end
  end
  if first
    let first = 0
    if phase = 0
      let phase = 1
    end
  end
  let run = run + 1
end

if offset_ps gt 999
  echo search did not finish within 24 runs
  let sign_errors = sign_errors + 10
end
echo early_offset_ps = $&offset_ps
echo unresolved = $&unresolved
if sample = 0
  let cin_diff = cin_line - cin_ref
  let offset_injected_ps = offset_ps - mux_skew
  echo sign_errors = $&sign_errors
  echo clear_errors = $&clear_errors
  echo decide_ps = $&decide
  echo mux_skew_ps = $&mux_skew
  echo offset_injected_ps = $&offset_injected_ps
  echo cin_line_ff = $&cin_line
  echo cin_refbd_ff = $&cin_ref
  echo cin_diff_ff = $&cin_diff
end
.endc

.end
