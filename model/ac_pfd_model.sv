// ac_pfd: tri-state detector with a reset delay, and WIDE held until WCLR

`timescale 1ps / 1fs

module ac_pfd_model (
  input  logic ref_in,
  input  logic fb,
  input  logic rst,
  output logic up,
  output logic upb,
  output logic dn,
  output logic dnb,
  output logic wide,
  input  logic wclr
);
`include "ac_model_params.svh"

  real reset_ps, window_ps;
  realtime up_set, dn_set;
  int resets;

  initial begin
    reset_ps = ac_param("pfd_reset_ps");
    window_ps = ac_param("wide_window_ps");
    up = 1'b0;
    dn = 1'b0;
    wide = 1'b0;
    resets = 0;
  end

  assign upb = ~up;
  assign dnb = ~dn;

  always @(posedge ref_in) begin
    if (!rst && !up) begin
      up = 1'b1;
      up_set = $realtime;
    end
  end

  always @(posedge fb) begin
    if (!rst && !dn) begin
      dn = 1'b1;
      dn_set = $realtime;
    end
  end

  // both set: the AND resets them a reset delay later
  always @(up or dn or rst) begin
    if (rst) begin
      resets++;
      up = 1'b0;
      dn = 1'b0;
    end else if (up && dn) begin
      int started;
      resets++;
      started = resets;
      if (up_set > dn_set + window_ps || dn_set > up_set + window_ps)
        wide = 1'b1;
      fork
        begin
          #(reset_ps);
          if (resets == started) begin
            up = 1'b0;
            dn = 1'b0;
          end
        end
      join_none
    end
  end

  // a lone UP or DN that outlasts the reset pulse by the window is wide too
  always @(posedge up or posedge dn) begin
    fork
      begin
        #(reset_ps + window_ps);
        if (up ^ dn)
          wide = 1'b1;
      end
    join_none
  end

  always @(posedge wclr) wide = 1'b0;
endmodule
