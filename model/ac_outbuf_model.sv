// ac_outbuf: tapered inverter chain into the PHY's clock entry

`timescale 1ps / 1fs

module ac_outbuf_model (
  input  logic in,
  output logic out
);
`include "ac_model_params.svh"

  real delay_ps;

  initial begin
    delay_ps = ac_param("outbuf_delay_ps");
    out = 1'b0;
  end

  always @(in) out <= #(delay_ps) in;
endmodule
