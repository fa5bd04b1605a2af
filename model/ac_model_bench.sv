// Model testbench: the whole loop from reset with the controller, and the disturbances after lock

`timescale 1ps / 1fs

module ac_model_bench;
  localparam real T_REF_PS = 10000.0;
  localparam real RESET_PS = 50000.0;
  // disturbances start this many reference cycles after the locked flag
  localparam int AFTER_LOCK = 50;

  logic ref_in, rst_n, reg_we, clk_out;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  logic [6:0] status;
  real vctrl;

  ac_model_top dut (
    .ref_in(ref_in), .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata), .clk_out(clk_out), .status(status), .vctrl(vctrl)
  );

  int n, other_n, edge_index, lock_edge, event_edge, locks, icp_band, icp_code;
  real phase_ps, stop_us, start_v, vctrl_min, vctrl_max, run_min, run_max;
  string disturbance;
  logic started, relocked, lost_seen;
  realtime locked_at, event_at;

  initial begin
    if (!$value$plusargs("n=%d", n)) $fatal(1, "no +n");
    if (!$value$plusargs("phase_ps=%f", phase_ps)) phase_ps = 0.0;
    if (!$value$plusargs("stop_us=%f", stop_us)) $fatal(1, "no +stop_us");
    if (!$value$plusargs("case=%s", disturbance)) disturbance = "lock";
    if (!$value$plusargs("start_v=%f", start_v)) start_v = 0.0;
    if (!$value$plusargs("other_n=%d", other_n)) other_n = n;
    if (!$value$plusargs("icp_band=%d", icp_band)) icp_band = -1;
    if (!$value$plusargs("icp_code=%d", icp_code)) icp_code = -1;
    if ((icp_band >= 0) != (icp_code >= 0) || icp_band > 7 || icp_code > 7)
      $fatal(1, "+icp_band and +icp_code go together, each 0 to 7");
    lock_edge = -1;
    event_edge = 1 << 30;
    locks = 0;
    started = 1'b0;
    relocked = 1'b0;
    lost_seen = 1'b0;
    vctrl_min = 1.0e9;
    vctrl_max = -1.0e9;
    run_min = 1.0e9;
    run_max = -1.0e9;
  end

  // reference: period T_REF_PS from phase_ps, one pulse left out for a drop, 100 ns for a stop
  initial begin
    real when;
    ref_in = 1'b0;
    edge_index = 0;
    forever begin
      when = phase_ps + edge_index * T_REF_PS;
      #(when - $realtime);
      if (!((disturbance == "drop" && edge_index == event_edge)
            || (disturbance == "stop" && edge_index >= event_edge && edge_index < event_edge + 10)))
        ref_in = 1'b1;
      #(T_REF_PS / 2);
      ref_in = 1'b0;
      edge_index++;
    end
  end

  // register writes, held over one REFB rising edge
  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge dut.refb);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge dut.refb);
    reg_we = 1'b0;
  endtask

  initial begin
    rst_n = 1'b0;
    reg_we = 1'b0;
    reg_addr = 4'd0;
    reg_wdata = 8'd0;
    #(RESET_PS);
    rst_n = 1'b1;
    if (n != 8)
      write_register(4'd0, n[7:0]);
    // pump code of one band, written long before the search ends
    if (icp_band >= 0) begin
      write_register({1'b1, 3'(icp_band)}, icp_code[7:0]);
      $display("icp_written %0d", icp_code);
    end
  end

  // a start away from the lock point: VCTRL set when injection first comes on
  always @(posedge dut.inj_en) begin
    if (!started) begin
      started = 1'b1;
      if (start_v > 0.0) begin
        dut.u_core.u_loopcap.set_voltage(start_v);
        $display("start_v %0.4f", start_v);
      end
    end
  end

  always @(posedge status[0]) begin
    locks++;
    if (locks == 1) begin
      locked_at = $realtime;
      lock_edge = edge_index;
      event_edge = edge_index + AFTER_LOCK;
      $display("locked_ps %0.1f", locked_at - RESET_PS);
      $display("band %0d", dut.band);
      $display("icp %0d", dut.icp);
      $display("vctrl_lock %0.4f", vctrl);
      $display("event_edge %0d", event_edge);
    end else if ($realtime > event_at) begin
      relocked = 1'b1;
      $display("relocked_ps %0.1f", $realtime - event_at);
    end
  end

  always @(negedge status[0]) if (locks > 0) lost_seen = 1'b1;

  // n changed while locked
  initial begin
    wait (locks == 1);
    wait (edge_index == event_edge);
    event_at = $realtime;
    if (disturbance == "nchange") begin
      write_register(4'd0, other_n[7:0]);
      $display("n_changed %0d", other_n);
    end
  end

  // VCTRL's extremes from the start of injection on, and from the disturbance on
  always @(vctrl) begin
    if (started) begin
      if (vctrl < run_min) run_min = vctrl;
      if (vctrl > run_max) run_max = vctrl;
    end
    if (locks > 0 && edge_index >= event_edge) begin
      if (vctrl < vctrl_min) vctrl_min = vctrl;
      if (vctrl > vctrl_max) vctrl_max = vctrl;
    end
  end

  // edges for the scripts
  always @(posedge dut.u_core.fb) $display("fb %0.3f", $realtime);
  always @(posedge dut.u_core.fbref) $display("fbref %0.3f", $realtime);

  initial begin
    #(stop_us * 1.0e6);
    $display("status %0d", status);
    $display("locks %0d", locks);
    $display("lost_seen %0d", lost_seen);
    $display("relocked %0d", relocked);
    $display("locked_at_end %0d", status[0]);
    $display("vctrl_min %0.4f", vctrl_min);
    $display("vctrl_max %0.4f", vctrl_max);
    $display("vctrl_end %0.4f", vctrl);
    $display("vctrl_run_min %0.4f", run_min);
    $display("vctrl_run_max %0.4f", run_max);
    $display("excursions %0d", dut.u_core.vctrl_excursions);
    $display("end");
    $finish;
  end
endmodule
