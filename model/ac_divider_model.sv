// ac_divider: counter of MUX modulo N, injection select, SEL timeout, REFB watchdog and held flags

`timescale 1ps / 1fs

module ac_divider_model (
  input  logic       mux,
  input  logic       line,
  input  logic       refb,
  input  logic       refbd,
  input  logic [2:0] nsel,
  input  logic       inj_en,
  input  logic       wide,
  input  logic       early,
  input  logic       locked,
  input  logic [2:0] band,    // model only: the FB gate's delay follows LINE's edge, which follows the band
  output logic       sel,
  output logic       fb,
  output logic       fbref,
  output logic       pfdrst,
  output logic       wclr,
  output logic       div,
  output logic       reflost,
  output logic       armedq,
  output logic       wideq,
  output logic       earlyq
);
`include "ac_model_params.svh"

  // WCLR comes a quarter of a cycle after the held flags are written
  localparam real WCLR_DELAY_PS = 100.0;
  localparam real WCLR_WIDTH_PS = 200.0;

  real sel_delay_ps, sel_clear_ps, timeout_ps, pfdrst_start_ps, pfdrst_width_ps, fbref_ps, bound_ps;
  real fb_ps[8];

  int count, modulus, timeouts, arming, falls;
  logic enabled, armed, hold, pulse, stuck_high, timed_out;
  logic phased, refb_seen, compare, reload, counting, after_timeout;

  initial begin
    sel_delay_ps = ac_param("sel_delay_ps");
    sel_clear_ps = ac_param("sel_clear_ps");
    timeout_ps = 1.0e3 * ac_param("sel_timeout_ns");
    pfdrst_start_ps = ac_param("pfdrst_start_ps");
    pfdrst_width_ps = ac_param("pfdrst_width_ps");
    fbref_ps = ac_param("fbref_delay_ps");
    bound_ps = ac_param("dn_bound_ps");
    for (int b = 0; b < 8; b++)
      fb_ps[b] = ac_param(ac_indexed("fb_delay_b", b, "_ps"));

    count = 0;
    modulus = 8;
    timeouts = 0;
    arming = 0;
    enabled = 1'b0;
    armed = 1'b0;
    hold = 1'b1;
    pulse = 1'b0;
    stuck_high = 1'b0;
    timed_out = 1'b0;
    phased = 1'b0;
    refb_seen = 1'b0;
    compare = 1'b0;
    reload = 1'b0;
    counting = 1'b0;
    after_timeout = 1'b0;
    falls = 0;
    sel = 1'b0;
    wclr = 1'b0;
    div = 1'b0;
    reflost = 1'b0;
    armedq = 1'b0;
    wideq = 1'b0;
    earlyq = 1'b0;
  end

  // counter, divided output and held flags
  always @(posedge mux) begin
    if (reload || count >= modulus - 1) begin
      reload = 1'b0;
      count = 0;
      modulus = nsel + 4;
      div <= 1'b1;
    end else begin
      count++;
    end

    if (count == modulus / 2) begin
      div <= 1'b0;
      armedq <= armed;
      wideq <= wide;
      earlyq <= early;
      wclr <= #(WCLR_DELAY_PS) 1'b1;
      wclr <= #(WCLR_DELAY_PS + WCLR_WIDTH_PS) 1'b0;
    end
  end

  always @(posedge wclr) armed = 1'b0;

  // Every LINE fall, in this order: the end of a compare-only gate, INJ_EN retimed in state 0
  // (REFLOST is latched until it falls), the arming check in the last state of a phased cycle,
  // and the re-phase arming of an unphased cycle.
  always @(negedge line) begin
    if (compare) begin
      compare = 1'b0;
      hold = 1'b1;
    end

    if (count == 0 && !sel) begin
      if (enabled && !inj_en)
        reflost = 1'b0;
      if (inj_en && !enabled)
        phased = 1'b0;
      enabled = inj_en;
      if (!enabled)
        hold = 1'b1;
    end

    if (!enabled || reflost)
      phased = 1'b0;

    // A normal arming needs both reference taps low, so that the mux never switches to a REFBD
    // that is still high. A REFB already high means the ring is late: its own next edge is
    // compared and the mux is left alone. A REFB that rose and fell since the injection means
    // the ring is over half a period late, and that is never compared.
    if (count == modulus - 1 && phased && !sel && !compare) begin
      if (refb) begin
        compare = 1'b1;
        phased = 1'b0;
      end else if (refb_seen || refbd) begin
        hold = 1'b1;
        phased = 1'b0;
      end else begin
        arming++;
        armed = 1'b1;
        timed_out = 1'b0;
        sel <= #(sel_delay_ps) 1'b1;
        pulse <= #(pfdrst_start_ps) 1'b1;
        pulse <= #(pfdrst_start_ps + pfdrst_width_ps) 1'b0;
      end
    end

    // The re-phase arming is counted in LINE falls from REFB's fall, so that the wait for REFBD
    // stays under the shortest timeout at every corner. A timeout restarts the count as well,
    // because a reference stopped low has no fall left, and its second timeout is what raises
    // REFLOST. The count after a timeout is one fall longer, because at the usual fall the wait
    // after a dropped pulse came within a few tenths of a nanosecond of the timeout at the fast
    // corner.
    if (counting) begin
      falls++;
      if (falls == rephase_fall(modulus) + after_timeout) begin
        counting = 1'b0;
        if (enabled && !reflost && !phased && !compare && !sel && !refb && !refbd) begin
          arming++;
          reload = 1'b1;
          timed_out = 1'b0;
          hold = 1'b1;
          sel <= #(sel_delay_ps) 1'b1;
        end
      end
    end
  end

  function automatic int rephase_fall(input int n);
    return n >= 7 ? 3 : 2;
  endfunction

  always @(negedge refb) begin
    falls = 0;
    counting = 1'b1;
    after_timeout = 1'b0;
  end

  always @(posedge refb) begin
    counting = 1'b0;
    refb_seen = 1'b1;
  end

  // An injection that ends on REFBD starts a phased cycle and releases the PFD. One that timed
  // out leaves it held, because its ring resumes at an arbitrary phase.
  always @(negedge sel) begin
    if (!timed_out) begin
      hold = !enabled || reflost;
      phased = enabled && !reflost;
      refb_seen = 1'b0;
    end
  end
  assign pfdrst = hold | pulse;

  // SEL ends once LINE and the mux's reference input are both high
  always @(posedge line or posedge refbd) begin
    if (sel && line && refbd)
      sel <= #(sel_clear_ps) 1'b0;
  end

  // SEL timeout; two with no REFB edge between them are a lost reference
  always @(posedge line) begin
    if (sel) begin
      fork
        begin : timer
          int started;
          started = arming;
          #(timeout_ps);
          if (sel && arming == started && !(line && refbd)) begin
            timed_out = 1'b1;
            hold = 1'b1;
            phased = 1'b0;
            falls = 0;
            counting = 1'b1;
            after_timeout = 1'b1;
            sel = 1'b0;
            timeouts++;
            if (timeouts >= 2)
              reflost = 1'b1;
          end
        end
      join_none
    end
  end

  // Once locked, a comparison whose REFBD has not come a short bound after FB is ended by holding
  // the PFD. A dropped reference pulse then costs one short DN instead of a whole timeout of it.
  // The hold is released at SEL's fall as usual, or kept by the timeout.
  always @(posedge fb) begin
    if (sel && locked && !refbd) begin
      fork
        begin : bound
          int started;
          started = arming;
          #(bound_ps);
          if (sel && arming == started && !refbd)
            hold = 1'b1;
        end
      join_none
    end
  end

  // a REFB edge clears the timeout count
  always @(posedge refb) timeouts = 0;

  // watchdog: two DIV falls with no low phase of the reference between them mean REFB is stuck high
  always @(refb or refbd) if (!refb && !refbd) stuck_high = 1'b0;

  always @(negedge div) begin
    if (enabled && !reflost) begin
      if (stuck_high)
        reflost = 1'b1;
      else if (refb || refbd)
        stuck_high = 1'b1;
    end else begin
      stuck_high = 1'b0;
    end
  end

  always @(posedge reflost) hold = 1'b1;

  // matched gates into the PFD
  always @(line or sel or compare) fb <= #(fb_ps[band]) line & (sel | compare);
  always @(refbd) fbref <= #(fbref_ps) refbd;
endmodule
