// ac_ring: five starved stages, regenerator and injection mux

`timescale 1ps / 1fs

module ac_ring_model (
  output logic       mux,
  output logic       line,
  input  real        vctrl,
  input  logic [2:0] band,
  input  logic       refb,     // REFBD at the top level
  input  logic       sel
);
`include "ac_model_params.svh"

  localparam int POINTS = 8;
  localparam real MIN_PULSE_PS = 300.0;

  real tune_v[POINTS];
  real tune_mhz[8][POINTS];
  real line_mux_ps[8];
  real ref_mux_ps;
  // The stages follow VCTRL through the branch's mirror gate, a first-order lag of lag_ps:
  // v_stage' = (vctrl - v_stage) / lag, exact for VCTRL held between updates.
  real lag_ps, v_stage, v_held;
  realtime v_time;
  logic line_at_mux, ref_at_mux, sel_at_mux, started;
  realtime last_edge;
  int short_pulses;

  initial begin
    for (int k = 0; k < POINTS; k++) begin
      tune_v[k] = ac_param(ac_indexed("tune_v", k, ""));
      if (k > 0 && tune_v[k] <= tune_v[k - 1])
        $fatal(1, "tune_v%0d does not rise", k);
    end
    for (int b = 0; b < 8; b++) begin
      for (int k = 0; k < POINTS; k++)
        tune_mhz[b][k] = ac_param($sformatf("tune_b%0d_v%0d_mhz", b, k));
      line_mux_ps[b] = ac_param(ac_indexed("line_mux_b", b, "_ps"));
    end
    ref_mux_ps = ac_param("ref_mux_ps");
    lag_ps = 1.0e3 * ac_param("ring_lag_ns");
    if (lag_ps <= 0.0)
      $fatal(1, "ring_lag_ns must be positive");
    v_stage = 0.0;
    v_held = 0.0;
    v_time = 0;
    line = 1'b0;
    line_at_mux = 1'b0;
    ref_at_mux = 1'b0;
    sel_at_mux = 1'b0;
    last_edge = 0;
    short_pulses = 0;
    // one edge to start the ring
    started = 1'b0;
    #1;
    started = 1'b1;
    line = 1'b1;
  end

  // ring frequency, interpolated in the band's tuning table and extrapolated past its ends
  function automatic real frequency_mhz(input int b, input real volts);
    int k;
    k = 0;
    while (k < POINTS - 2 && volts > tune_v[k + 1])
      k++;
    frequency_mhz = tune_mhz[b][k] + (tune_mhz[b][k + 1] - tune_mhz[b][k])
                    * (volts - tune_v[k]) / (tune_v[k + 1] - tune_v[k]);
    if (frequency_mhz < 0.2 * tune_mhz[b][0])
      frequency_mhz = 0.2 * tune_mhz[b][0];
  endfunction

  // the stage bias brought up to date with the VCTRL that held since the last update
  function automatic real stage_volts();
    v_stage = v_held + (v_stage - v_held) * $exp(-($realtime - v_time) / lag_ps);
    v_time = $realtime;
    v_held = vctrl;
    return v_stage;
  endfunction

  always @(vctrl) void'(stage_volts());

  // mux inputs through their own paths; SEL switches the tristates as fast as REFB passes them
  always @(line) line_at_mux <= #(line_mux_ps[band]) line;
  always @(refb) ref_at_mux <= #(ref_mux_ps) refb;
  always @(sel) sel_at_mux <= #(ref_mux_ps) sel;
  assign mux = sel_at_mux ? ref_at_mux : line_at_mux;

  // Stages and regenerator: the half period less the mux's own delay. MUX settling from X at
  // time 0 is no edge, because a second edge in the ring would make runts once both circulate.
  always @(mux) if (started) begin
    real stages_ps;
    stages_ps = 1.0e6 / (2.0 * frequency_mhz(band, stage_volts())) - line_mux_ps[band];
    line <= #(stages_ps) ~mux;
  end

  // no runt on MUX
  always @(mux) begin
    if ($realtime > 1000 && $realtime - last_edge < MIN_PULSE_PS) begin
      short_pulses++;
      assert (0) else $error("MUX pulse of %0.1f ps, shorter than %0.0f ps", $realtime - last_edge, MIN_PULSE_PS);
    end
    last_edge = $realtime;
  end
endmodule
