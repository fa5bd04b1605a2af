// The controller takes annularclock from reset to lock and keeps it there. After 64 cycles of
// bias and preset settling it picks the lowest band whose DIV count over 64 reference cycles is
// 66 or more, by a three-step binary search in open loop, then loads that band's pump code and
// turns injection on. Lock is declared after 64 consecutive armed cycles without WIDE, and a loss
// of lock, a lost reference or a new n or band restarts the sequence. With trim_cal set, every lock
// is followed by a search for the TRIM code at which the EARLY majority changes sign.
module ac_controller (
  input  logic       refb,
  input  logic       rst_n,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  input  logic       div,
  input  logic       reflost,
  input  logic       armedq,
  input  logic       wideq,
  input  logic       earlyq,
  output logic       en,
  output logic       preset,
  output logic       inj_en,
  output logic [2:0] band,
  output logic [2:0] nsel,
  output logic [2:0] icp,
  output logic [4:0] trim,
  output logic [6:0] status
);

  `include "ac_icp_reset.svh"

  localparam logic [4:0] TRIM_RESET = 5'd16;

  localparam logic [6:0] SETTLE_LAST = 7'd63;
  localparam logic [6:0] NSEL_LOAD   = 7'd3;
  localparam logic [6:0] WINDOW_OPEN = 7'd3;
  localparam logic [6:0] WINDOW_SHUT = 7'd67;
  localparam logic [7:0] COUNT_MIN   = 8'd66;
  localparam logic [7:0] COUNT_MAX   = 8'd80;
  localparam logic [5:0] LOCK_LAST   = 6'd63;
  localparam logic [4:0] LOSS_LIMIT  = 5'd4;
  localparam logic [4:0] TRIM_LAST   = 5'd31;
  localparam logic [5:0] EARLY_HALF  = 6'd16;

  typedef enum logic [2:0] {SETTLE, SEARCH, ACQUIRE, LOCKED, FAILED} state_t;
  typedef enum logic [1:0] {TRIM_IDLE, TRIM_COUNT, TRIM_WAIT} trim_state_t;

  state_t      state;
  trim_state_t trim_state;

  logic [6:0]  timer;
  logic [1:0]  step;
  logic        band_reached;
  logic [2:0]  search_low;
  logic [2:0]  search_high;
  logic [7:0]  window_start;
  logic [5:0]  lock_count;
  logic [14:0] miss_history;

  logic [3:0]  n;
  logic        n_refused;
  logic [2:0]  band_request;
  logic        band_manual;
  logic        trim_cal;
  logic [2:0]  icp_table [8];

  logic [4:0]  trim_preset;
  logic [4:0]  trim_previous;
  logic        trim_blocked;
  logic        trim_have_sign;
  logic        trim_was_early;
  logic [4:0]  armed_count;
  logic [5:0]  early_count;

  logic        lost;
  logic        ref_lost;
  logic        cal_fail;
  logic        locked;
  logic        trim_done;
  logic        trim_fail;
  logic        busy;

  // Lost reference
  // REFLOST clears inj_en and locked and sets ref_lost at once, because with REFB stopped
  // nothing here is clocked. Its release comes through two flops on REFB.
  logic       lost_or_reset;
  logic [1:0] reflost_sync;
  logic       reference_lost;

  assign lost_or_reset = reflost | ~rst_n;

  always_ff @(posedge refb or posedge lost_or_reset)
    if (lost_or_reset) reflost_sync <= 2'b11;
    else               reflost_sync <= {reflost_sync[0], 1'b0};

  assign reference_lost = reflost_sync[1];

  // The synchroniser also holds through reset, so ref_lost waits for its first release.
  logic reference_seen;

  always_ff @(posedge refb or negedge rst_n)
    if (!rst_n)               reference_seen <= 1'b0;
    else if (!reference_lost) reference_seen <= 1'b1;

  assign ref_lost = reference_lost & reference_seen;

  // Held flags from the divider
  logic [2:0] flag_meta;
  logic [2:0] flag_sync;
  logic       armed;
  logic       wide;
  logic       early;

  always_ff @(posedge refb or negedge rst_n)
    if (!rst_n) begin
      flag_meta <= '0;
      flag_sync <= '0;
    end else begin
      flag_meta <= {armedq, wideq, earlyq};
      flag_sync <= flag_meta;
    end

  assign {armed, wide, early} = flag_sync;

  // DIV count into the REFB domain
  logic [7:0] div_gray;
  logic [7:0] gray_meta;
  logic [7:0] gray_sync;
  logic [7:0] div_total;
  logic [7:0] window_count;

  // 8 bits hold a window of the fastest ring the line bench has shown (1524 MHz at N = 4, 244 edges).
  ac_div_count #(.WIDTH(8)) counter (
    .div   (div),
    .rst_n (rst_n),
    .gray  (div_gray)
  );

  always_ff @(posedge refb or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= div_gray;
      gray_sync <= gray_meta;
    end

  always_comb
    for (int i = 0; i < 8; i++) div_total[i] = ^(gray_sync >> i);

  assign window_count = div_total - window_start;

  // Search arithmetic
  logic       band_fast;
  logic [2:0] next_low;
  logic [2:0] next_high;
  logic [2:0] next_band;

  assign band_fast = window_count >= COUNT_MIN;
  assign next_low  = band_fast ? search_low : band + 3'd1;
  assign next_high = band_fast ? band : search_high;
  assign next_band = next_low + ((next_high - next_low) >> 1);

  // Loss of lock over the last 16 cycles
  logic [15:0] miss_next;
  logic [4:0]  miss_total;
  logic        loss;

  assign miss_next = {miss_history[14:0], wide | ~armed};

  always_comb begin
    miss_total = '0;
    for (int i = 0; i < 16; i++) miss_total = miss_total + {4'd0, miss_next[i]};
  end

  assign loss = state == LOCKED && miss_total >= LOSS_LIMIT;

  // Majority of EARLY over 32 armed cycles
  logic [5:0] early_total;
  logic       count_done;
  logic       majority_early;
  logic       majority_late;

  assign early_total    = early_count + {5'd0, early};
  assign count_done     = trim_state == TRIM_COUNT && armed && armed_count == TRIM_LAST;
  assign majority_early = early_total > EARLY_HALF;
  assign majority_late  = early_total < EARLY_HALF;

  // Register writes
  logic write_n;
  logic n_valid;
  logic write_band;
  logic write_trim;
  logic write_status;
  logic restart;

  assign write_n      = reg_we && reg_addr == 4'h0;
  assign n_valid      = reg_wdata[3:0] >= 4'd4 && reg_wdata[3:0] <= 4'd8;
  assign write_band   = reg_we && reg_addr == 4'h1;
  assign write_trim   = reg_we && reg_addr == 4'h2;
  assign write_status = reg_we && reg_addr == 4'h3;

  logic       table_access;
  logic [2:0] table_index;

  assign {table_access, table_index} = reg_addr;

  logic unused_write_bits;
  assign unused_write_bits = &{1'b0, reg_wdata[7:6]};

  assign restart = (write_n && n_valid) || write_band || reference_lost || loss;

  always_ff @(posedge refb or negedge rst_n)
    if (!rst_n) begin
      icp_table[0] <= ICP_RESET_BAND0;
      icp_table[1] <= ICP_RESET_BAND1;
      icp_table[2] <= ICP_RESET_BAND2;
      icp_table[3] <= ICP_RESET_BAND3;
      icp_table[4] <= ICP_RESET_BAND4;
      icp_table[5] <= ICP_RESET_BAND5;
      icp_table[6] <= ICP_RESET_BAND6;
      icp_table[7] <= ICP_RESET_BAND7;
    end else if (reg_we && table_access) begin
      icp_table[table_index] <= reg_wdata[2:0];
    end

  // Sequencer
  always_ff @(posedge refb or negedge rst_n)
    if (!rst_n) begin
      state          <= SETTLE;
      timer          <= '0;
      step           <= '0;
      search_low     <= '0;
      search_high    <= '0;
      window_start   <= '0;
      lock_count     <= '0;
      miss_history   <= '0;
      en             <= 1'b0;
      band           <= '0;
      nsel           <= 3'd4;
      icp            <= ICP_RESET_BAND0;
      trim           <= TRIM_RESET;
      n              <= 4'd8;
      n_refused      <= 1'b0;
      band_request   <= '0;
      band_manual    <= 1'b0;
      trim_cal       <= 1'b1;
      trim_state     <= TRIM_IDLE;
      trim_preset    <= TRIM_RESET;
      trim_previous  <= TRIM_RESET;
      trim_blocked   <= 1'b0;
      band_reached   <= 1'b0;
      trim_have_sign <= 1'b0;
      trim_was_early <= 1'b0;
      armed_count    <= '0;
      early_count    <= '0;
      trim_done      <= 1'b0;
      trim_fail      <= 1'b0;
      cal_fail       <= 1'b0;
      lost           <= 1'b0;
    end else begin
      en <= 1'b1;

      if (restart) begin
        state      <= SETTLE;
        timer      <= '0;
        trim       <= trim_preset;
        trim_state <= TRIM_IDLE;
        trim_done  <= 1'b0;
        trim_fail  <= trim_blocked;
        cal_fail   <= 1'b0;
        if (loss || (reference_lost && state == LOCKED)) lost <= 1'b1;

        // A calibration that walked the loop out of lock is not tried again until
        // the trim register is written, so that the loop relocks on its preset code.
        if (loss && trim_state != TRIM_IDLE) begin
          trim_blocked <= 1'b1;
          trim_fail    <= 1'b1;
        end
      end else begin
        case (state)

          // Bias and preset settling
          SETTLE: begin
            timer <= timer + 1'b1;
            // NSEL moves only once the divider's retimed INJ_EN is surely low.
            if (timer == NSEL_LOAD) nsel <= 3'(n - 4'd4);
            if (timer == SETTLE_LAST) begin
              timer <= '0;
              if (band_manual) begin
                band  <= band_request;
                icp   <= icp_table[band_request];
                state <= ACQUIRE;
              end else begin
                step         <= '0;
                band_reached <= 1'b0;
                search_low   <= 3'd0;
                search_high  <= 3'd7;
                band         <= 3'd3;
                state        <= SEARCH;
              end
            end
          end

          // Band search, three halvings and a check of the chosen band
          SEARCH: begin
            timer <= timer + 1'b1;
            if (timer == WINDOW_OPEN) window_start <= div_total;
            if (timer == WINDOW_SHUT) begin
              timer <= '0;
              // A band below 7 is chosen only after it has counted 66 or more, so the recount
              // fails only above 80, or when no count at all reached 66.
              if (band_fast) band_reached <= 1'b1;
              if (step != 2'd3) begin
                search_low  <= next_low;
                search_high <= next_high;
                band        <= next_band;
                step        <= step + 1'b1;
              end else if ((band_reached || band_fast) && window_count <= COUNT_MAX) begin
                icp        <= icp_table[band];
                lock_count <= '0;
                state      <= ACQUIRE;
              end else begin
                cal_fail <= 1'b1;
                state    <= FAILED;
              end
            end
          end

          // Acquisition
          ACQUIRE: begin
            if (armed && !wide) begin
              lock_count <= lock_count + 1'b1;
              if (lock_count == LOCK_LAST) begin
                state        <= LOCKED;
                miss_history <= '0;
                timer        <= '0;
                if (trim_cal && !trim_blocked) begin
                  trim_state     <= TRIM_COUNT;
                  trim_have_sign <= 1'b0;
                  armed_count    <= '0;
                  early_count    <= '0;
                end
              end
            end else begin
              lock_count <= '0;
            end
          end

          // Lock and offset calibration
          LOCKED: begin
            miss_history <= miss_next[14:0];

            case (trim_state)
              TRIM_COUNT: begin
                if (armed) begin
                  armed_count <= armed_count + 1'b1;
                  early_count <= early_total;
                end
                if (count_done) begin
                  armed_count    <= '0;
                  early_count    <= '0;
                  trim_have_sign <= 1'b1;
                  trim_was_early <= majority_early;
                  if (!majority_early && !majority_late) begin
                    trim_done  <= 1'b1;
                    trim_state <= TRIM_IDLE;
                  end else if (trim_have_sign && majority_early != trim_was_early) begin
                    // Sign changed: the last count points back to the previous code.
                    trim       <= trim_previous;
                    trim_done  <= 1'b1;
                    trim_state <= TRIM_IDLE;
                  end else if (majority_early ? trim == 5'd0 : trim == 5'd31) begin
                    trim_fail  <= 1'b1;
                    trim_state <= TRIM_IDLE;
                  end else begin
                    trim_previous <= trim;
                    trim          <= majority_early ? trim - 1'b1 : trim + 1'b1;
                    timer         <= '0;
                    trim_state    <= TRIM_WAIT;
                  end
                end
              end

              TRIM_WAIT: begin
                timer <= timer + 1'b1;
                if (timer[4:0] == TRIM_LAST) trim_state <= TRIM_COUNT;
              end

              default: ;
            endcase
          end

          default: ;
        endcase
      end

      // Register fields
      if (write_n) begin
        n_refused <= !n_valid;
        if (n_valid) n <= reg_wdata[3:0];
      end

      if (write_band) begin
        band_request <= reg_wdata[2:0];
        band_manual  <= reg_wdata[3];
      end

      if (write_trim) begin
        trim         <= reg_wdata[4:0];
        trim_preset  <= reg_wdata[4:0];
        trim_cal     <= reg_wdata[5];
        trim_blocked <= 1'b0;
        if (!reg_wdata[5]) begin
          trim_state <= TRIM_IDLE;
        end else if (state == LOCKED && !restart && trim_state == TRIM_IDLE) begin
          trim_state     <= TRIM_COUNT;
          trim_have_sign <= 1'b0;
          armed_count    <= '0;
          early_count    <= '0;
          trim_done      <= 1'b0;
          trim_fail      <= 1'b0;
        end
      end

      if (write_status && reg_wdata[1]) lost <= 1'b0;
    end

  // Injection and lock, cleared at once by REFLOST
  // REFLOST falls at any phase of REFB, but restart holds D low until the synchroniser
  // releases, so the asynchronous release cannot leave either flop set.
  always_ff @(posedge refb or posedge lost_or_reset)
    if (lost_or_reset) begin
      inj_en <= 1'b0;
      locked <= 1'b0;
    end else begin
      inj_en <= (state == ACQUIRE || state == LOCKED) && !restart;
      locked <= state == LOCKED && !restart;
    end

  always_ff @(posedge refb or negedge rst_n)
    if (!rst_n) preset <= 1'b1;
    else        preset <= !((state == ACQUIRE || state == LOCKED) && !restart);

  assign busy   = state == SETTLE || state == SEARCH || state == ACQUIRE || trim_state != TRIM_IDLE;
  assign status = {trim_fail, trim_done, busy, ref_lost, cal_fail, lost, locked};

  // Read back
  always_comb begin
    reg_rdata = '0;
    case (reg_addr)
      4'h0:    reg_rdata = {n_refused, 3'd0, n};
      4'h1:    reg_rdata = {4'd0, band_manual, band};
      4'h2:    reg_rdata = {2'd0, trim_cal, trim};
      4'h3:    reg_rdata = {1'b0, status};
      default: if (table_access) reg_rdata = {5'd0, icp_table[table_index]};
    endcase
  end

endmodule
