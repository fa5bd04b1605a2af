// ac_bias: beta multiplier with start-up, IREF and VPRESET

`timescale 1ps / 1fs

module ac_bias_model (
  input  logic en,
  output real  iref,      // uA
  output real  vpreset
);
`include "ac_model_params.svh"

  real start_ps, iref_ua, vpreset_v;

  initial begin
    start_ps = 1.0e3 * ac_param("bias_start_ns");
    iref_ua = ac_param("iref_ua");
    vpreset_v = ac_param("vpreset_v");
    iref = 0.0;
    vpreset = 0.0;
  end

  always @(en) begin
    if (en) begin
      iref <= #(start_ps) iref_ua;
      vpreset <= #(start_ps) vpreset_v;
    end else begin
      iref = 0.0;
      vpreset = 0.0;
    end
  end
endmodule
