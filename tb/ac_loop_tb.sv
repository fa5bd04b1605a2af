// Controller in closed loop around the real-number model, one case a run (+case=NAME)
`timescale 1ps / 1fs

module ac_loop_tb;

  localparam real REF_HALF_PS = 5000.0;
  localparam int  LOCK_LIMIT_CYCLES = 800;
  localparam int  CALIBRATION_LIMIT_CYCLES = 2500;
  localparam real LOCK_LIMIT_US = 8.0;
  localparam logic [4:0] TRIM_PRESET = 5'd16;

  logic       ref_in = 1'b0;
  logic       rst_n;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = 4'h3;
  logic [7:0] reg_wdata = 8'h00;
  logic [7:0] reg_rdata;
  logic       clk_out;
  logic [6:0] status;
  real        vctrl;

  ac_model_top dut (.*);

  wire       refb   = dut.refb;
  wire       inj_en = dut.inj_en;
  wire       preset = dut.preset;
  wire [2:0] band   = dut.band;
  wire [2:0] nsel   = dut.nsel;
  wire [4:0] trim   = dut.trim;

  wire locked    = status[0];
  wire lost      = status[1];
  wire cal_fail  = status[2];
  wire ref_lost  = status[3];
  wire busy      = status[4];
  wire trim_done = status[5];
  wire trim_fail = status[6];

  int    failures = 0;
  string case_name;

  task automatic check(input bit good, input string what);
    if (!good) begin
      failures++;
      $display("FAIL %0s: %0s (t = %0.3f us)", case_name, what, $realtime / 1.0e6);
    end
  endtask

  // Reference, stoppable low; a shift is taken once, by the next half period
  bit  reference_running = 1'b1;
  real reference_shift_ps = 1234.0;

  initial begin
    void'($value$plusargs("shift=%f", reference_shift_ps));
    forever begin
      #(REF_HALF_PS + reference_shift_ps);
      reference_shift_ps = 0.0;
      ref_in = reference_running ? ~ref_in : 1'b0;
    end
  end

  // Register port, driven after the falling edge of REFB
  task automatic write(input logic [3:0] address, input logic [7:0] data);
    @(negedge refb);
    #100;
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge refb);
    #100;
    reg_we    = 1'b0;
    reg_addr  = 4'h3;
  endtask

  task automatic read(input logic [3:0] address, output logic [7:0] data);
    @(negedge refb);
    reg_addr = address;
    #100 data = reg_rdata;
    reg_addr = 4'h3;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge refb);
  endtask

  realtime reset_release;

  task automatic reset();
    reference_running = 1'b1;
    rst_n = 1'b0;
    #50000;
    rst_n = 1'b1;
    reset_release = $realtime;
  endtask

  task automatic wait_status(input int bit_index, input bit level, input int limit, output int waited);
    waited = -1;
    for (int c = 0; c < limit; c++) begin
      @(posedge refb);
      if (status[bit_index] === level) begin
        waited = c;
        break;
      end
    end
  endtask

  // CLK_OUT rising edges over 100 reference cycles
  task automatic clock_count(output int edges);
    edges = 0;
    fork
      begin
        cycles(100);
      end
      forever @(posedge clk_out) edges++;
    join_any
    disable fork;
  endtask

  // Ring edge against REFBD at the detector's inputs, in armed cycles
  realtime line_rise;
  realtime ref_rise;
  bit      line_seen;
  bit      ref_seen;
  real     edge_sum_ps;
  int      edge_count;

  always @(posedge dut.u_core.sel) begin
    line_seen = 1'b0;
    ref_seen  = 1'b0;
  end

  always @(posedge dut.u_core.line)
    if (dut.u_core.sel && !line_seen) begin
      line_seen = 1'b1;
      line_rise = $realtime;
      if (ref_seen) begin
        edge_sum_ps += line_rise - ref_rise;
        edge_count++;
      end
    end

  always @(posedge dut.u_core.refbd)
    if (dut.u_core.sel && !ref_seen) begin
      ref_seen = 1'b1;
      ref_rise = $realtime;
      if (line_seen) begin
        edge_sum_ps += line_rise - ref_rise;
        edge_count++;
      end
    end

  task automatic edge_error(input int armed_cycles, output real mean_ps);
    edge_sum_ps = 0.0;
    edge_count = 0;
    wait (edge_count >= armed_cycles);
    mean_ps = edge_sum_ps / edge_count;
  endtask

  // Lock from reset at N, with its figures
  task automatic lock_from_reset(input int n, input string label);
    int   waited;
    int   edges;
    real  lock_us;
    logic [7:0] value;
    reset();
    if (n != 8) write(4'h0, 8'(n));
    wait_status(0, 1'b1, LOCK_LIMIT_CYCLES, waited);
    check(waited >= 0, $sformatf("no lock at N = %0d", n));
    lock_us = ($realtime - reset_release) / 1.0e6;
    check(lock_us <= LOCK_LIMIT_US, $sformatf("lock at N = %0d took %0.2f us", n, lock_us));
    $display("%0s_lock_time_us = %0.3f", label, lock_us);
    $display("%0s_band = %0d", label, band);
    $display("%0s_n = %0d", label, n);
    check(nsel == 3'(n - 4), $sformatf("nsel %0d at N = %0d", nsel, n));
    clock_count(edges);
    check(edges >= 100 * n - 1 && edges <= 100 * n + 1,
          $sformatf("%0d CLK_OUT edges in 100 reference cycles at N = %0d", edges, n));
    read(4'h0, value);
    check(value == 8'(n), $sformatf("n reads 0x%02h", value));
  endtask

  // Code and ring edge after a calibration with the set's own detector offset
  task automatic calibrated(input string label);
    real mean_ps;
    edge_error(32, mean_ps);
    $display("%0s_trim_code = %0d", label, trim);
    $display("%0s_trim_edge_ps = %0.2f", label, mean_ps);
  endtask

  // Case state
  int         waited;
  int         edges;
  int         start_code;
  real        offset_ps;
  real        tolerance_ps;
  real        error_ps;
  real        vctrl_locked;
  logic [7:0] value;

  // Lock at N = 8, n changes, a refused n and a stopped reference
  task automatic run_lock8();
    lock_from_reset(8, "n8");
    wait_status(5, 1'b1, CALIBRATION_LIMIT_CYCLES, waited);
    check(waited >= 0 && !trim_fail, "calibration did not finish at N = 8");
    check(!busy, "busy after lock and calibration");
    calibrated("n8");

    write(4'h0, 8'h04);
    cycles(2);
    check(!inj_en && !locked && busy, "n change did not drop injection");
    check(!lost, "n change set lost");
    wait_status(0, 1'b1, LOCK_LIMIT_CYCLES, waited);
    check(waited >= 0 && nsel == 3'd0, "no relock after n changed to 4");
    clock_count(edges);
    check(edges >= 399 && edges <= 401, $sformatf("%0d CLK_OUT edges in 100 cycles after n changed to 4", edges));

    write(4'h0, 8'h09);
    read(4'h0, value);
    check(value == 8'h84, $sformatf("n = 9 reads 0x%02h", value));
    cycles(20);
    check(locked && inj_en && nsel == 3'd0, "n = 9 disturbed the loop");
    write(4'h0, 8'h03);
    cycles(20);
    check(locked && nsel == 3'd0, "n = 3 disturbed the loop");
    write(4'h0, 8'h08);
    wait_status(0, 1'b1, LOCK_LIMIT_CYCLES, waited);
    check(waited >= 0 && nsel == 3'd4, "no relock after n changed back to 8");
    wait_status(5, 1'b1, CALIBRATION_LIMIT_CYCLES, waited);

    // Reference stopped for 200 ns while locked
    vctrl_locked = vctrl;
    @(negedge ref_in) reference_running = 1'b0;
    #100000;
    check(ref_lost && !locked, $sformatf("status 0x%02h with the reference stopped", status));
    check(!inj_en, "injection still on with the reference stopped");
    $display("ref_stop_vctrl_drop_mv = %0.1f", 1.0e3 * (vctrl_locked - vctrl));
    #100000;
    check(ref_lost && !locked, $sformatf("status 0x%02h after 200 ns stopped", status));
    reference_running = 1'b1;
    cycles(5);
    check(!ref_lost && lost, $sformatf("status 0x%02h after the reference returned", status));
    wait_status(0, 1'b1, LOCK_LIMIT_CYCLES, waited);
    check(waited >= 0, "no relock after the reference returned");
    write(4'h3, 8'h02);
    cycles(2);
    check(!lost, "lost not cleared by writing 1 to bit 1");
  endtask

  task automatic run_lock4();
    lock_from_reset(4, "n4");
    wait_status(5, 1'b1, CALIBRATION_LIMIT_CYCLES, waited);
    check(waited >= 0 && !trim_fail, "calibration did not finish at N = 4");
    calibrated("n4");
  endtask

  // Start from reset at a given reference phase
  task automatic run_phase();
    if (!$value$plusargs("n=%d", start_code)) $fatal(1, "no +n=N");
    if (!$test$plusargs("shift=")) $fatal(1, "no +shift=PS");
    lock_from_reset(start_code, "phase");
  endtask

  // Offset calibration from a given code
  task automatic run_trim();
    if (!$value$plusargs("start=%d", start_code)) $fatal(1, "no +start=CODE");
    if (!$value$plusargs("offset=%f", offset_ps)) $fatal(1, "no +offset=PS");
    if (!$value$plusargs("tolerance=%f", tolerance_ps)) $fatal(1, "no +tolerance=PS");
    reset();
    write(4'h2, 8'h20 | 8'(start_code));
    wait_status(0, 1'b1, LOCK_LIMIT_CYCLES, waited);
    check(waited >= 0, "no lock");
    wait_status(5, 1'b1, CALIBRATION_LIMIT_CYCLES, waited);
    check(waited >= 0 && !trim_fail, $sformatf("no trim_done, status 0x%02h", status));
    edge_error(32, error_ps);
    $display("trim_code = %0d", trim);
    $display("trim_edge_ps = %0.2f", error_ps);
    check(error_ps - offset_ps <= tolerance_ps && offset_ps - error_ps <= tolerance_ps,
          $sformatf("ring edge %0.2f ps from REFBD, detector offset %0.2f ps", error_ps, offset_ps));
    check(locked && !lost, "lock lost during calibration");
  endtask

  // Offset beyond the trim range
  task automatic run_trim_beyond();
    if (!$value$plusargs("end=%d", start_code)) $fatal(1, "no +end=CODE");
    reset();
    wait_status(0, 1'b1, LOCK_LIMIT_CYCLES, waited);
    check(waited >= 0, "no lock");
    wait_status(6, 1'b1, 5000, waited);
    check(waited >= 0 && !trim_done, $sformatf("no trim_fail, status 0x%02h", status));
    if (lost) begin
      // the walk left the lock window, so the loop must relock on the preset code and stay there
      $display("trim_beyond_lost_lock = 1");
      wait_status(0, 1'b1, LOCK_LIMIT_CYCLES, waited);
      cycles(300);
      check(waited >= 0 && locked && trim_fail && !busy && trim == TRIM_PRESET,
            $sformatf("status 0x%02h code %0d after the loss", status, trim));
    end else begin
      check(trim == 5'(start_code), $sformatf("code %0d, expected end code %0d", trim, start_code));
      cycles(300);
      check(trim_fail && !trim_done && locked && trim == 5'(start_code), "end code or trim_fail not held");
    end
    $display("trim_code = %0d", trim);
  endtask

  // Calibration cannot succeed
  task automatic run_cal_fail();
    if (!$value$plusargs("n=%d", start_code)) $fatal(1, "no +n=N");
    reset();
    if (start_code != 8) write(4'h0, 8'(start_code));
    wait_status(2, 1'b1, 600, waited);
    check(waited >= 0, "no cal_fail");
    check(!busy, "busy with cal_fail");
    $display("cal_fail_band = %0d", band);
    for (int c = 0; c < 500; c++) begin
      @(posedge refb);
      if (inj_en || !preset || locked) begin
        check(1'b0, "injection on or lock after cal_fail");
        break;
      end
    end
  endtask

  // Cases
  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case=NAME");
    rst_n = 1'b1;
    #10 rst_n = 1'b0;

    if (case_name == "lock8") run_lock8();
    else if (case_name == "lock4") run_lock4();
    else if (case_name == "phase") run_phase();
    else if (case_name == "trim") run_trim();
    else if (case_name == "trim_beyond") run_trim_beyond();
    else if (case_name == "cal_fail") run_cal_fail();
    else $fatal(1, "unknown case %0s", case_name);

    $display("failures = %0d", failures);
    $finish;
  end

  // Overall limit, in reference cycles
  initial begin
    #20ms;
    $display("FAIL %0s: did not finish", case_name);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
