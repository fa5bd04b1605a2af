// Unit testbench of ac_controller against a plain stand-in for the ring, divider and detector
`timescale 1ns / 1ps

module ac_controller_tb;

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

  `include "ac_icp_reset.svh"

  wire locked    = status[0];
  wire lost      = status[1];
  wire cal_fail  = status[2];
  wire ref_lost  = status[3];
  wire busy      = status[4];
  wire trim_done = status[5];
  wire trim_fail = status[6];

  int    failures = 0;
  string case_name = "";

  task automatic check(input bit good, input string what);
    if (!good) begin
      failures++;
      $display("FAIL %0s: %0s (t = %0.1f ns)", case_name, what, $realtime);
    end
  endtask

  // Reference
  bit reference_running = 1'b1;

  always begin
    #5;
    refb = reference_running ? ~refb : 1'b0;
  end

  // Ring and divider: DIV at the band's frequency over N
  real ring_mhz [8];

  always begin
    if ($isunknown(nsel) || $isunknown(band) || ring_mhz[band] <= 0.0) #1;
    else #(0.5 * (nsel + 4) * 1000.0 / ring_mhz[band]);
    div = ~div;
  end

  task automatic set_bands(input real band0_mhz, input real ratio);
    for (int b = 0; b < 8; b++) ring_mhz[b] = band0_mhz * ratio ** b;
  endtask

  // Held flags, rewritten once a reference cycle
  bit  random_phase = 1'b0;
  bit  force_miss = 1'b0;
  bit  force_wide = 1'b0;
  real trim_balance = 16.4;
  int  injecting_cycles = 0;
  int unsigned seed_phase = 7;

  always @(posedge refb) injecting_cycles <= inj_en ? injecting_cycles + 1 : 0;

  real flag_phase;

  always @(posedge refb) begin
    flag_phase = random_phase ? ($urandom(seed_phase) % 10000) / 1000.0 : 5.0;
    #(flag_phase);
    armedq = injecting_cycles > 3 && !force_miss;
    wideq  = injecting_cycles > 3 && force_wide;
    earlyq = injecting_cycles > 3 && !force_miss && trim > trim_balance;
  end

  // Register port, driven on the falling edge of REFB
  task automatic write(input logic [3:0] address, input logic [7:0] data);
    @(negedge refb);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge refb);
    reg_we    = 1'b0;
    reg_addr  = 4'h3;
  endtask

  task automatic read(input logic [3:0] address, output logic [7:0] data);
    @(negedge refb);
    reg_addr = address;
    #1 data = reg_rdata;
    reg_addr = 4'h3;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge refb);
  endtask

  task automatic reset();
    reference_running = 1'b1;
    force_miss = 1'b0;
    force_wide = 1'b0;
    random_phase = 1'b0;
    reflost = 1'b0;
    rst_n = 1'b0;
    cycles(3);
    @(negedge refb) rst_n = 1'b1;
  endtask

  // Waits for a status bit, returns the cycles waited or -1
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

  // Cases
  logic [7:0] value;
  int         waited;
  int         locked_count;
  logic [3:0] bad;
  logic [3:0] refused_n [4] = '{4'd3, 4'd9, 4'd0, 4'd15};
  real        balance;
  real        balances [2] = '{16.4, 15.6};
  real        beyond [2] = '{40.0, -8.0};
  int         start;
  int         best;
  int         starts [2] = '{26, 6};

  initial begin
    set_bands(360.0, 1.19);
    rst_n = 1'b1;
    #1 rst_n = 1'b0;

    // Register map after reset
    case_name = "reset values";
    reset();
    read(4'h0, value); check(value == 8'h08, $sformatf("n reads 0x%02h", value));
    read(4'h1, value); check(value == 8'h00, $sformatf("band reads 0x%02h", value));
    read(4'h2, value); check(value == 8'h30, $sformatf("trim reads 0x%02h", value));
    read(4'h8, value); check(value == {5'd0, ICP_RESET_BAND0}, $sformatf("icp_table[0] reads 0x%02h", value));
    read(4'hf, value); check(value == {5'd0, ICP_RESET_BAND7}, $sformatf("icp_table[7] reads 0x%02h", value));
    check(en && preset && !inj_en && nsel == 3'd4, "start-up outputs");
    cycles(2);
    check(busy && !locked && !ref_lost, $sformatf("status 0x%02h after reset", status));

    // Search at N = 8: band 5 is the lowest counting 66 or more
    case_name = "search N = 8";
    wait_status(0, 1'b1, 600, waited);
    check(waited > 0, "no lock");
    check(band == 3'd5, $sformatf("band %0d, expected 5", band));
    check(icp == ICP_RESET_BAND5, $sformatf("icp %0d, expected %0d", icp, ICP_RESET_BAND5));
    check(!preset && inj_en, "preset released and injection on");
    wait_status(5, 1'b1, 100, waited);
    check(!busy && trim_done, "calibration finished");

    // N = 4: band 1
    case_name = "search N = 4";
    write(4'h0, 8'h04);
    cycles(2);
    check(!inj_en && preset && !locked && busy, "restart on a write of n");
    check(!lost, "a commanded restart is not a loss of lock");
    wait_status(0, 1'b1, 600, waited);
    check(waited > 0, "no lock");
    check(band == 3'd1 && nsel == 3'd0, $sformatf("band %0d nsel %0d, expected 1 and 0", band, nsel));

    // n out of range is refused and the loop stays locked
    case_name = "n refused";
    foreach (refused_n[i]) begin
      bad = refused_n[i];
      write(4'h0, {4'd0, bad});
      read(4'h0, value);
      check(value == 8'h84, $sformatf("n %0d gives 0x%02h, expected 0x84", bad, value));
      check(locked && inj_en && nsel == 3'd0, $sformatf("n %0d disturbed the loop", bad));
    end
    write(4'h0, 8'h08);
    read(4'h0, value);
    check(value == 8'h08, $sformatf("valid n reads 0x%02h", value));
    wait_status(0, 1'b1, 600, waited);
    check(waited > 0 && band == 3'd5, "relock at N = 8");

    // Loss of lock: 3 misses in 16 are tolerated, 4 are not
    case_name = "loss of lock";
    wait_status(5, 1'b1, 600, waited);
    for (int m = 0; m < 3; m++) begin
      @(posedge refb) force_miss = 1'b1;
      @(posedge refb) force_miss = 1'b0;
      cycles(3);
    end
    cycles(20);
    check(locked && !lost, "three misses in 16 lost lock");
    for (int m = 0; m < 2; m++) begin
      @(posedge refb) force_wide = 1'b1;
      @(posedge refb) force_wide = 1'b0;
      @(posedge refb) force_miss = 1'b1;
      @(posedge refb) force_miss = 1'b0;
      cycles(1);
    end
    cycles(6);
    check(!locked && lost && !inj_en && preset, "two WIDE and two misses in 16 kept lock");
    wait_status(0, 1'b1, 600, waited);
    check(waited > 0 && lost, "no relock after loss, or lost not sticky");
    write(4'h3, 8'h02);
    cycles(1);
    check(!lost, "writing 1 to bit 1 did not clear lost");

    // A cycle counts towards lock only with ARMED
    case_name = "lock needs ARMED";
    force_miss = 1'b1;
    write(4'h0, 8'h08);
    wait_status(0, 1'b1, 1000, waited);
    check(waited < 0, "locked without ARMED");
    force_miss = 1'b0;
    force_wide = 1'b1;
    cycles(200);
    check(!locked, "locked with WIDE high");
    force_wide = 1'b0;
    wait_status(0, 1'b1, 200, waited);
    check(waited > 0, "no lock once the flags are good");

    // Held flags at random phases against REFB
    case_name = "random flag phases";
    random_phase = 1'b1;
    write(4'h0, 8'h08);
    wait_status(0, 1'b1, 600, waited);
    check(waited > 0, "no lock with flags at random phases");
    locked_count = 0;
    repeat (500) begin
      @(posedge refb);
      if (locked) locked_count++;
    end
    check(locked_count == 500, $sformatf("locked for %0d of 500 cycles", locked_count));
    for (int c = 0; c < 300; c++) begin
      @(posedge refb) force_wide = (c % 5) == 0;
    end
    force_wide = 1'b0;
    check(lost, "WIDE every fifth cycle at random phases kept lock");
    random_phase = 1'b0;
    write(4'h3, 8'h02);

    // Reference stopped while locked
    case_name = "reference lost";
    wait_status(0, 1'b1, 600, waited);
    wait_status(5, 1'b1, 600, waited);
    @(negedge refb) reference_running = 1'b0;
    #23 reflost = 1'b1;
    #3;
    check(ref_lost && !locked && !inj_en, $sformatf("status 0x%02h, inj_en %b with the reference stopped", status, inj_en));
    #30 reflost = 1'b0;
    #200;
    check(ref_lost && !locked && !inj_en, "status not held while the reference is stopped");
    reference_running = 1'b1;
    cycles(4);
    check(!ref_lost && lost && busy, $sformatf("status 0x%02h after the reference returned", status));
    wait_status(0, 1'b1, 600, waited);
    check(waited > 0, "no relock after the reference returned");
    write(4'h3, 8'h02);

    // Manual band
    case_name = "manual band";
    write(4'h1, 8'h0e);
    cycles(70);
    check(band == 3'd6 && icp == ICP_RESET_BAND6 && inj_en, $sformatf("band %0d icp %0d inj_en %b", band, icp, inj_en));
    read(4'h1, value);
    check(value == 8'h0e, $sformatf("band reads 0x%02h", value));
    write(4'h1, 8'h00);
    wait_status(0, 1'b1, 600, waited);
    check(band == 3'd5, "search after manual band cleared");

    // icp_table entry used after the search
    case_name = "icp table";
    write(4'hd, {5'd0, ~ICP_RESET_BAND5});
    read(4'hd, value);
    check(value == {5'd0, ~ICP_RESET_BAND5}, $sformatf("icp_table[5] reads 0x%02h", value));
    write(4'h0, 8'h08);
    wait_status(0, 1'b1, 600, waited);
    check(icp == ~ICP_RESET_BAND5, $sformatf("icp %0d, expected %0d", icp, ~ICP_RESET_BAND5));

    // Calibration from the preset code +10 and -10, detector offset of both signs
    foreach (balances[k]) begin
      balance = balances[k];
      foreach (starts[j]) begin
        start = starts[j];
        best = j == 0 ? $rtoi(balance) + 1 : $rtoi(balance);
        case_name = $sformatf("trim from %0d, balance %0.1f", start, balance);
        trim_balance = balance;
        write(4'h2, 8'h20 | 8'(start));
        write(4'h0, 8'h08);
        wait_status(0, 1'b1, 600, waited);
        check(waited > 0, "no lock");
        wait_status(5, 1'b1, 2000, waited);
        check(waited > 0 && !trim_fail, "no trim_done");
        check(trim == 5'(best), $sformatf("code %0d, expected %0d", trim, best));
        check(locked && !lost, "lock lost during calibration");
      end
    end

    // Beyond the trim range
    foreach (beyond[k]) begin
      balance = beyond[k];
      case_name = $sformatf("trim beyond range, balance %0.1f", balance);
      trim_balance = balance;
      write(4'h2, 8'h30);
      write(4'h0, 8'h08);
      wait_status(6, 1'b1, 3000, waited);
      check(waited > 0 && trim_fail && !trim_done, "no trim_fail");
      check(trim == (k == 0 ? 5'd31 : 5'd0), $sformatf("end code %0d not held", trim));
      cycles(200);
      check(trim_fail && !busy && locked, "trim_fail not kept");
    end

    // Lock lost during a calibration: back to the preset code, no second attempt
    case_name = "loss during calibration";
    trim_balance = 16.4;
    write(4'h2, 8'h3a);
    write(4'h0, 8'h08);
    wait_status(0, 1'b1, 600, waited);
    cycles(100);
    check(busy && trim != 5'd26, "calibration not under way");
    for (int m = 0; m < 4; m++) begin
      @(posedge refb) force_miss = 1'b1;
      @(posedge refb) force_miss = 1'b0;
    end
    cycles(4);
    check(!locked && lost && trim_fail && trim == 5'd26, $sformatf("status 0x%02h code %0d after the loss", status, trim));
    wait_status(0, 1'b1, 600, waited);
    cycles(300);
    check(waited > 0 && trim_fail && !trim_done && !busy && trim == 5'd26,
          $sformatf("status 0x%02h code %0d after relock", status, trim));
    write(4'h3, 8'h02);
    write(4'h2, 8'h3a);
    wait_status(5, 1'b1, 2000, waited);
    check(waited > 0 && !trim_fail && trim == 5'd17, $sformatf("code %0d after the trim register was written", trim));

    // No calibration with trim_cal clear
    case_name = "trim_cal clear";
    trim_balance = 16.4;
    write(4'h2, 8'h1a);
    write(4'h0, 8'h08);
    wait_status(0, 1'b1, 600, waited);
    cycles(500);
    check(trim == 5'd26 && !trim_done && !trim_fail && !busy, "code moved or flags set with trim_cal clear");
    write(4'h2, 8'h3a);
    wait_status(5, 1'b1, 2000, waited);
    check(waited > 0 && trim == 5'd17, $sformatf("calibration on setting trim_cal in lock ended at %0d", trim));

    // Band 4 counts 64.6, so it is on time but not 66/64 fast
    case_name = "search threshold";
    set_bands(402.7, 1.19);
    reset();
    wait_status(0, 1'b1, 600, waited);
    check(waited > 0 && band == 3'd5, $sformatf("band %0d, expected 5", band));

    // Every band slow
    case_name = "all bands slow";
    set_bands(160.0, 1.19);
    reset();
    cycles(64 + 4 * 68 + 10);
    check(cal_fail && !inj_en && preset && !busy, $sformatf("status 0x%02h inj_en %b", status, inj_en));
    cycles(200);
    check(!inj_en && !locked, "injection turned on after cal_fail");

    // Band 0 more than 1.25 times fast at N = 4
    case_name = "band 0 fast";
    set_bands(520.0, 1.19);
    reset();
    write(4'h0, 8'h04);
    cycles(64 + 4 * 68 + 10);
    check(cal_fail && !inj_en && band == 3'd0, $sformatf("status 0x%02h band %0d", status, band));

    $display("unit_failures = %0d", failures);
    $finish;
  end

  // Overall limit by count of reference cycles
  initial begin
    #2ms;
    $display("FAIL unit bench did not finish");
    $display("unit_failures = %0d", failures + 1);
    $finish;
  end

endmodule
