// annularclock as real-number block models around the controller

`timescale 1ps / 1fs

module ac_model_top (
  input  logic       ref_in,
  input  logic       rst_n,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       clk_out,
  output logic [6:0] status,
  output real        vctrl
);
  logic refb, div, reflost, armedq, wideq, earlyq, en, preset, inj_en;
  logic [2:0] band, nsel, icp;
  logic [4:0] trim;

  ac_model_core u_core (
    .ref_in(ref_in), .en(en), .preset(preset), .inj_en(inj_en), .band(band), .nsel(nsel),
    .icp(icp), .trim(trim), .locked(status[0]), .clk_out(clk_out), .refb(refb), .div(div), .reflost(reflost),
    .armedq(armedq), .wideq(wideq), .earlyq(earlyq), .vctrl(vctrl)
  );

  ac_controller u_controller (
    .refb(refb), .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata), .div(div), .reflost(reflost), .armedq(armedq), .wideq(wideq),
    .earlyq(earlyq), .en(en), .preset(preset), .inj_en(inj_en), .band(band), .nsel(nsel),
    .icp(icp), .trim(trim), .status(status)
  );
endmodule
