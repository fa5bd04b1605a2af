// ac_cpump: current-steering pump with ICP and TRIM, and the PRESET switch to VPRESET

`timescale 1ps / 1fs

module ac_cpump_model (
  input  logic       up,
  input  logic       upb,
  input  logic       dn,
  input  logic       dnb,
  input  logic [2:0] icp,
  input  logic [4:0] trim,
  input  logic       preset,
  input  real        iref,     // uA from ac_bias
  input  real        vpreset,
  output real        current,  // A into VCTRL
  output real        conductance,
  output real        source_v
);
`include "ac_model_params.svh"

  // trim codes at which the static offset is measured
  localparam int TRIM_POINTS = 5;

  function automatic int trim_code(input int k);
    return k == 4 ? 31 : 8 * k;
  endfunction

  real dn_ua[8];
  real offset_ps[TRIM_POINTS];
  real reset_ps, iref_nominal_ua, preset_ohm, up_gain, dn_gain, zero_ps;

  initial begin
    for (int c = 0; c < 8; c++)
      dn_ua[c] = ac_param(ac_indexed("icp", c, "_ua"));
    for (int k = 0; k < TRIM_POINTS; k++)
      offset_ps[k] = ac_param(ac_indexed("offset_trim", trim_code(k), "_ps"));
    reset_ps = ac_param("pfd_reset_ps");
    up_gain = ac_param("pump_up_gain");
    dn_gain = ac_param("pump_dn_gain");
    zero_ps = ac_param("pump_zero_ps");
    if (up_gain <= 0.0 || dn_gain <= 0.0)
      $fatal(1, "pump_up_gain and pump_dn_gain must be positive");
    iref_nominal_ua = ac_param("iref_ua");
    preset_ohm = 1.0e3 * ac_param("preset_tau_ns") / ac_param("c_loop_pf");
    current = 0.0;
    conductance = 0.0;
    source_v = 0.0;
  end

  // static offset of detector and pump at a trim code (FB minus FBREF at zero net charge)
  function automatic real trim_offset_ps(input int code);
    int k;
    k = 0;
    while (k < TRIM_POINTS - 2 && code > trim_code(k + 1))
      k++;
    return offset_ps[k] + (offset_ps[k + 1] - offset_ps[k]) * (code - trim_code(k))
           / real'(trim_code(k + 1) - trim_code(k));
  endfunction

  // FB minus FBREF at zero net charge: measured at TRIM 16 in the loop's own comparison, and moved
  // with the code as the static offset moves
  function automatic real zero_offset_ps(input int code);
    return zero_ps + trim_offset_ps(code) - trim_offset_ps(16);
  endfunction

  // Charge per ps of UP and of DN is what the gain deck measured, not the DC current. While both are
  // on, the current is set so that a comparison at the zero-charge offset leaves no net charge.
  function automatic real overlap_current(input real i_dc, input real offset);
    if (offset >= 0.0)
      return -i_dc * up_gain * offset / reset_ps;
    return i_dc * dn_gain * (-offset) / reset_ps;
  endfunction

  // The gains hold over the single-sided widths that the gain run covers. A longer lone UP or DN,
  // as in a slow start, goes on at the DC current.
  localparam real GAIN_SPAN_PS = 130.0;

  logic [1:0] alone, alone_before;
  realtime alone_since;
  logic gain_over;

  initial begin
    alone_before = 2'b00;
    alone_since = 0;
    gain_over = 1'b0;
  end

  always @(up or dn) begin
    alone = {up && !dn, dn && !up};
    if (alone != alone_before) begin
      alone_since = $realtime;
      gain_over = 1'b0;
      if (alone != 2'b00)
        fork
          begin
            realtime started;
            started = alone_since;
            #(GAIN_SPAN_PS);
            if (alone_since == started)
              gain_over = 1'b1;
          end
        join_none
    end
    alone_before = alone;
  end

  always @(up or dn or icp or trim or preset or iref or vpreset or gain_over) begin
    real scale, i_dc;
    scale = iref / iref_nominal_ua;
    i_dc = 1.0e-6 * dn_ua[icp] * scale;
    if (up && dn)
      current = overlap_current(i_dc, zero_offset_ps(trim));
    else if (up)
      current = i_dc * (gain_over ? 1.0 : up_gain);
    else if (dn)
      current = -i_dc * (gain_over ? 1.0 : dn_gain);
    else
      current = 0.0;
    conductance = preset ? 1.0 / preset_ohm : 0.0;
    source_v = vpreset;
  end
endmodule
