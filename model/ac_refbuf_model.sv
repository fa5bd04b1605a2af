// ac_refbuf: two inverters, with a delayed copy for the mux, FBREF and the detector

`timescale 1ps / 1fs

module ac_refbuf_model (
  input  logic in,
  output logic out,
  output logic outd
);
`include "ac_model_params.svh"

  real delay_ps, delayed_ps;

  initial begin
    delay_ps = ac_param("refb_delay_ps");
    delayed_ps = ac_param("refbd_delay_ps");
    out = 1'b0;
    outd = 1'b0;
  end

  // transport delays, so that a pulse shorter than the delay still passes
  always @(in) begin
    out <= #(delay_ps) in;
    outd <= #(delayed_ps) in;
  end
endmodule
