// Model testbench: the loop without the controller, started at its lock point, and a reference phase step

`timescale 1ps / 1fs

module ac_model_step;
  localparam real T_REF_PS = 10000.0;
  localparam real ENABLE_PS = 500000.0;

  logic ref_in, en, preset, inj_en, clk_out, refb, div, reflost, armedq, wideq, earlyq;
  logic [2:0] band, nsel, icp;
  logic [4:0] trim;
  real vctrl;

  ac_model_core dut (
    .ref_in(ref_in), .en(en), .preset(preset), .inj_en(inj_en), .band(band), .nsel(nsel), .icp(icp),
    .trim(trim), .locked(1'b0), .clk_out(clk_out), .refb(refb), .div(div), .reflost(reflost), .armedq(armedq),
    .wideq(wideq), .earlyq(earlyq), .vctrl(vctrl)
  );

  int n, band_code, icp_code, trim_code, settle, cycles_before, cycles_after, edge_index, first_armed, step_edge;
  real start_v, step_ps;
  real lock_sum;
  int lock_samples;

  initial begin
    if (!$value$plusargs("n=%d", n)) $fatal(1, "no +n");
    if (!$value$plusargs("band=%d", band_code)) $fatal(1, "no +band");
    if (!$value$plusargs("icp=%d", icp_code)) $fatal(1, "no +icp");
    if (!$value$plusargs("trim=%d", trim_code)) $fatal(1, "no +trim");
    if (!$value$plusargs("start_v=%f", start_v)) $fatal(1, "no +start_v");
    if (!$value$plusargs("step_ps=%f", step_ps)) $fatal(1, "no +step_ps");
    if (!$value$plusargs("settle=%d", settle)) $fatal(1, "no +settle");
    if (!$value$plusargs("cycles_before=%d", cycles_before)) $fatal(1, "no +cycles_before");
    if (!$value$plusargs("cycles_after=%d", cycles_after)) $fatal(1, "no +cycles_after");
    if (cycles_before < 2) $fatal(1, "at least two cycles before the step");
    nsel = n - 4;
    band = band_code;
    icp = icp_code;
    trim = trim_code;
    en = 1'b1;
    preset = 1'b0;
    inj_en = 1'b0;
    first_armed = -1;
    step_edge = 1 << 30;
    lock_sum = 0.0;
    lock_samples = 0;
  end

  // VCTRL starts where the benches say, held while the pump is off
  initial begin
    #1;
    dut.u_loopcap.set_voltage(start_v);
    #(ENABLE_PS);
    @(posedge refb);
    #300 inj_en = 1'b1;
    #(5.0e6);
    if (first_armed < 0)
      $fatal(1, "no armed injection in the 5 us after INJ_EN");
  end

  initial begin
    real when;
    ref_in = 1'b0;
    edge_index = 0;
    forever begin
      when = edge_index * T_REF_PS + (edge_index >= step_edge ? step_ps : 0.0);
      #(when - $realtime);
      ref_in = 1'b1;
      #(T_REF_PS / 2);
      ref_in = 1'b0;
      edge_index++;
    end
  end

  // the first FB edge marks the first armed comparison; cycles are counted in FBREF edges from there
  int fbref_count;
  realtime last_fbref;

  initial begin
    fbref_count = 0;
    last_fbref = -T_REF_PS;
  end

  always @(posedge dut.fbref) begin
    fbref_count++;
    last_fbref = $realtime;
  end

  always @(posedge dut.fb) begin
    if (first_armed < 0) begin
      first_armed = ($realtime - last_fbref < T_REF_PS / 2) ? fbref_count - 1 : fbref_count;
      step_edge = first_armed + settle + cycles_before;
      $display("first_armed %0d", first_armed);
      $display("step_edge %0d", step_edge);
      fork
        begin
          #((settle + cycles_before + cycles_after + 2) * T_REF_PS);
          $display("vctrl_end %0.4f", vctrl);
          if (lock_samples > 0)
            $display("vctrl_lock %0.5f", lock_sum / lock_samples);
          $display("end");
          $finish;
        end
      join_none
    end
  end

  // VCTRL in lock, sampled halfway between comparisons over the cycles before the step
  always @(negedge refb) begin
    if (first_armed >= 0 && fbref_count > step_edge - cycles_before && fbref_count <= step_edge) begin
      lock_sum += vctrl;
      lock_samples++;
    end
  end

  always @(posedge dut.fb) $display("fb %0.3f", $realtime);
  always @(posedge dut.fbref) $display("fbref %0.3f", $realtime);
endmodule
