// Reset test of ac_controller
`timescale 1ns / 1ps

module ac_reset_tb;

  logic       refb = 1'b0;
  logic       rst_n;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = 4'h0;
  logic [7:0] reg_wdata = 8'h00;
  logic       div = 1'b0;
  logic       reflost = 1'b0;
  logic       armedq = 1'b0;
  logic       wideq = 1'b0;
  logic       earlyq = 1'b0;

  logic [7:0] reg_rdata;
  logic       en;
  logic       preset;
  logic       inj_en;
  logic [2:0] band;
  logic [2:0] nsel;
  logic [2:0] icp;
  logic [4:0] trim;
  logic [6:0] status;

  ac_controller dut (.*);

  function automatic int unknown_outputs();
    int total = 0;
    if ($isunknown(reg_rdata)) total++;
    if ($isunknown(en))        total++;
    if ($isunknown(preset))    total++;
    if ($isunknown(inj_en))    total++;
    if ($isunknown(band))      total++;
    if ($isunknown(nsel))      total++;
    if ($isunknown(icp))       total++;
    if ($isunknown(trim))      total++;
    if ($isunknown(status))    total++;
    return total;
  endfunction

  int worst = 0;
  int now_unknown;

  task automatic look(input string when);
    now_unknown = unknown_outputs();
    if (now_unknown > 0) $display("unknown outputs %0s: %0d", when, now_unknown);
    if (now_unknown > worst) worst = now_unknown;
  endtask

  // Reset is asserted from an unknown level with REFB and DIV stopped, so only the
  // asynchronous reset can clear the flops.
  initial begin
    #1 rst_n = 1'b0;
    #20 look("in reset, no clock");

    repeat (4) begin
      #5 refb = 1'b1;
      #5 refb = 1'b0;
    end
    look("in reset, clocked");

    #2 rst_n = 1'b1;
    look("after release");

    for (int a = 0; a < 16; a++) begin
      reg_addr = 4'(a);
      #1 look($sformatf("reading address %0d", a));
    end

    repeat (4) begin
      #5 refb = 1'b1;
      #5 refb = 1'b0;
    end
    look("four cycles after release");

    $display("reset_unknown_outputs = %0d", worst);
    $finish;
  end

endmodule
