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

  real sel_delay_ps, sel_clear_ps, timeout_ps, pfdrst_start_ps, pfdrst_width_ps, fbref_ps;
  real fb_ps[8];

  int count, modulus, timeouts, arming;
  logic enabled, armed, hold, pulse, stuck_high, timed_out;

  initial begin
    sel_delay_ps = ac_param("sel_delay_ps");
    sel_clear_ps = ac_param("sel_clear_ps");
    timeout_ps = 1.0e3 * ac_param("sel_timeout_ns");
    pfdrst_start_ps = ac_param("pfdrst_start_ps");
    pfdrst_width_ps = ac_param("pfdrst_width_ps");
    fbref_ps = ac_param("fbref_delay_ps");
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
    if (count >= modulus - 1) begin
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

  // INJ_EN retimed in state 0; REFLOST is latched until it falls
  always @(negedge line) begin
    if (count == 0 && !sel) begin
      if (enabled && !inj_en)
        reflost = 1'b0;
      enabled = inj_en;
      if (!enabled)
        hold = 1'b1;
    end
  end

  // arming in the last state, only with both reference taps low at LINE's fall, so that the
  // mux never switches to a REFBD that is still high
  always @(negedge line) begin
    if (count == modulus - 1 && enabled && !reflost && !refb && !refbd) begin
      arming++;
      armed = 1'b1;
      timed_out = 1'b0;
      sel <= #(sel_delay_ps) 1'b1;
      pulse <= #(pfdrst_start_ps) 1'b1;
      pulse <= #(pfdrst_start_ps + pfdrst_width_ps) 1'b0;
    end
  end

  // The PFD leaves reset when an armed injection ends without a timeout. The first injection after
  // a hold comes at a random phase of the ring, so its own comparison would pump the ring's wait.
  always @(negedge sel) if (!timed_out) hold = !enabled || reflost;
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
            sel = 1'b0;
            timeouts++;
            if (timeouts >= 2)
              reflost = 1'b1;
          end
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
  always @(line or sel) fb <= #(fb_ps[band]) line & sel;
  always @(refbd) fbref <= #(fbref_ps) refbd;
endmodule
