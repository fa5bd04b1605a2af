// ac_early: arbiter on LINE and REFBD at the mux inputs, held until WCLR

`timescale 1ps / 1fs

module ac_early_model (
  input  logic line,
  input  logic refbd,
  input  logic sel,
  input  logic wclr,
  output logic early
);
`include "ac_model_params.svh"

  real offset_ps;
  realtime line_rise, ref_rise;
  logic line_seen, ref_seen;

  initial begin
    offset_ps = ac_param("early_offset_ps");
    early = 1'b0;
    line_seen = 1'b0;
    ref_seen = 1'b0;
  end

  always @(posedge sel) begin
    line_seen = 1'b0;
    ref_seen = 1'b0;
  end

  always @(posedge line) begin
    if (sel && !line_seen) begin
      line_seen = 1'b1;
      line_rise = $realtime;
      if (ref_seen)
        early = line_rise - ref_rise < offset_ps;
    end
  end

  always @(posedge refbd) begin
    if (sel && !ref_seen) begin
      ref_seen = 1'b1;
      ref_rise = $realtime;
      if (line_seen)
        early = line_rise - ref_rise < offset_ps;
    end
  end

  always @(posedge wclr) early = 1'b0;
endmodule
