module txpll_ctrl
  import txpll_ctrl_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,

  input  logic        reg_we,
  input  logic [1:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  input  logic        fb,
  input  logic        lockwin,

  output logic [2:0]  band,
  output logic [2:0]  icp_trim,
  output logic [3:0]  ndiv,
  output logic        preset_en,
  output logic [1:0]  preset_sel,
  output logic        loop_en,
  output logic        bias_en,
  output logic        lock,
  output logic        oor,
  output logic        cfg_err
);

  localparam int COUNT_BITS = FB_COUNT_BITS;

  // reset and crossings
  logic rst_sync_n;
  logic lockwin_sync;
  logic [COUNT_BITS-1:0] fb_now;

  reset_sync ref_reset (.clk(clk), .rst_n(rst_n), .rst_sync_n(rst_sync_n));
  sync2 lockwin_crossing (.clk(clk), .rst_n(rst_sync_n), .d(lockwin), .q(lockwin_sync));
  fb_counter fb_count (.fb(fb), .clk(clk), .rst_n(rst_n), .clk_rst_n(rst_sync_n), .count(fb_now));

  // registers
  logic       ovr_en;
  logic [2:0] ovr_band;
  logic       restart;
  logic       ndiv_legal;

  assign ndiv_legal = reg_wdata >= 16'(NDIV_MIN) && reg_wdata <= 16'(NDIV_MAX);

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      ndiv <= 4'(NDIV_RESET);
      ovr_en <= 1'b0;
      ovr_band <= 3'd0;
      icp_trim <= 3'(ICP_TRIM_RESET);
      cfg_err <= 1'b0;
      restart <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (reg_we && reg_addr == 2'(ADDR_NDIV)) begin
        if (ndiv_legal) begin
          ndiv <= reg_wdata[3:0];
          cfg_err <= 1'b0;
          restart <= 1'b1;
        end else begin
          cfg_err <= 1'b1;
        end
      end
      if (reg_we && reg_addr == 2'(ADDR_BAND_OVR)) begin
        ovr_en <= reg_wdata[3];
        ovr_band <= reg_wdata[2:0];
        restart <= 1'b1;
      end
      if (reg_we && reg_addr == 2'(ADDR_ICP_TRIM)) begin
        icp_trim <= reg_wdata[2:0];
        restart <= 1'b1;
      end
    end
  end

  // sequencer state
  state_t state;
  logic [7:0] timer;
  logic [COUNT_BITS-1:0] window_start;
  logic [COUNT_BITS-1:0] window_count;
  logic [1:0] trial;
  logic       lo_valid, hi_valid;
  logic [2:0] lo_band, hi_band;
  logic [COUNT_BITS-1:0] lo_count, hi_count;
  logic       check_up;
  logic       moved;
  logic       overridden;

  // lock detector state
  logic [6:0] clean_run;
  logic [2:0] dirty_run;
  logic [5:0] run_timer;
  logic [COUNT_BITS-1:0] run_start;
  logic [COUNT_BITS-1:0] run_count;

  assign window_count = fb_now - window_start;
  assign run_count = fb_now - run_start;

  // trial result merged with the bracket so far
  logic trial_slow;
  logic lo_valid_next, hi_valid_next;
  logic [2:0] lo_band_next, hi_band_next;
  logic [COUNT_BITS-1:0] lo_count_next, hi_count_next;
  logic keep_lo;

  assign trial_slow = window_count <= COUNT_BITS'(TRIAL_CYCLES);
  assign lo_valid_next = trial_slow | lo_valid;
  assign hi_valid_next = !trial_slow | hi_valid;
  assign lo_band_next = trial_slow ? band : lo_band;
  assign hi_band_next = trial_slow ? hi_band : band;
  assign lo_count_next = trial_slow ? window_count : lo_count;
  assign hi_count_next = trial_slow ? hi_count : window_count;
  assign keep_lo = lo_valid_next && (!hi_valid_next
                   || COUNT_BITS'(TRIAL_CYCLES) - lo_count_next <= hi_count_next - COUNT_BITS'(TRIAL_CYCLES));

  // edge check and lock checks
  logic edge_pass;
  logic run_end;
  logic run_in_bound;
  logic lock_lost;
  logic search_start;

  // after a move the edge facing the old band is checked when the new band was counted, because then
  // the target lies on that side. Band 0 is never tried, so a move onto it checks its lower edge.
  logic [2:0] next_band;
  logic next_check_up;

  assign next_band = check_up ? band + 1'b1 : band - 1'b1;
  assign next_check_up = ((lo_valid && lo_band == next_band) || (hi_valid && hi_band == next_band)) ? !check_up
                                                                                                   : check_up;

  assign edge_pass = check_up ? window_count >= COUNT_BITS'(EDGE_CYCLES + EDGE_GUARD)
                              : window_count <= COUNT_BITS'(EDGE_CYCLES - EDGE_GUARD);
  assign run_end = run_timer == 6'(RUN_CYCLES - 1);
  assign run_in_bound = run_count >= COUNT_BITS'(RUN_CYCLES - RUN_TOLERANCE)
                        && run_count <= COUNT_BITS'(RUN_CYCLES + RUN_TOLERANCE);
  assign lock_lost = state == STATE_LOCKED
                     && ((lockwin_sync && dirty_run == 3'(DIRTY_SAMPLES - 1)) || (run_end && !run_in_bound));
  assign search_start = state == STATE_BIAS ? timer == 8'(BIAS_CYCLES - 1) : restart || lock_lost;

  // the loop is released only after a passed edge check, overridden band or not
  logic loop_release;

  assign loop_release = state == STATE_EDGE_COUNT && timer == 8'(EDGE_CYCLES - 1) && edge_pass;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state <= STATE_BIAS;
      timer <= '0;
      band <= 3'(SEARCH_FIRST_BAND);
      preset_en <= 1'b1;
      preset_sel <= 2'(PRESET_MID);
      loop_en <= 1'b0;
      bias_en <= 1'b0;
      lock <= 1'b0;
      oor <= 1'b0;
      window_start <= '0;
      trial <= '0;
      lo_valid <= 1'b0;
      hi_valid <= 1'b0;
      lo_band <= '0;
      hi_band <= '0;
      lo_count <= '0;
      hi_count <= '0;
      check_up <= 1'b0;
      moved <= 1'b0;
      overridden <= 1'b0;
      clean_run <= '0;
      dirty_run <= '0;
      run_timer <= '0;
      run_start <= '0;
    end else begin
      bias_en <= 1'b1;
      timer <= timer + 1'b1;

      if (search_start) begin
        timer <= '0;
        preset_en <= 1'b1;
        preset_sel <= 2'(PRESET_MID);
        loop_en <= 1'b0;
        lock <= 1'b0;
        oor <= 1'b0;
        trial <= '0;
        lo_valid <= 1'b0;
        hi_valid <= 1'b0;
        moved <= 1'b0;
        overridden <= ovr_en;
        if (ovr_en) begin
          band <= ovr_band;
          state <= STATE_OVERRIDE_SETTLE;
        end else begin
          band <= 3'(SEARCH_FIRST_BAND);
          state <= STATE_TRIAL_SETTLE;
        end
      end else begin
        case (state)
          STATE_BIAS: ;

          STATE_TRIAL_SETTLE, STATE_EDGE_SETTLE, STATE_OVERRIDE_SETTLE:
            if (timer == 8'(SETTLE_CYCLES - 1)) begin
              timer <= '0;
              window_start <= fb_now;
              case (state)
                STATE_TRIAL_SETTLE: state <= STATE_TRIAL_COUNT;
                STATE_EDGE_SETTLE: state <= STATE_EDGE_COUNT;
                default: state <= STATE_OVERRIDE_COUNT;
              endcase
            end

          // overridden band counted at VDD/2 only to pick the edge to check
          STATE_OVERRIDE_COUNT:
            if (timer == 8'(TRIAL_CYCLES - 1)) begin
              timer <= '0;
              check_up <= trial_slow;
              preset_sel <= trial_slow ? 2'(PRESET_HIGH) : 2'(PRESET_LOW);
              state <= STATE_EDGE_SETTLE;
            end

          // binary search at VDD/2, band 4 first
          STATE_TRIAL_COUNT:
            if (timer == 8'(TRIAL_CYCLES - 1)) begin
              timer <= '0;
              lo_valid <= lo_valid_next;
              hi_valid <= hi_valid_next;
              lo_band <= lo_band_next;
              hi_band <= hi_band_next;
              lo_count <= lo_count_next;
              hi_count <= hi_count_next;
              if (trial == 2'd2) begin
                band <= keep_lo ? lo_band_next : hi_band_next;
                check_up <= keep_lo;
                preset_sel <= keep_lo ? 2'(PRESET_HIGH) : 2'(PRESET_LOW);
                state <= STATE_EDGE_SETTLE;
              end else begin
                band[2 - trial] <= trial_slow;
                band[1 - trial] <= 1'b1;
                trial <= trial + 1'b1;
                state <= STATE_TRIAL_SETTLE;
              end
            end

          // one edge on the target's side, then at most one move, and none from an overridden band
          STATE_EDGE_COUNT:
            if (timer == 8'(EDGE_CYCLES - 1)) begin
              timer <= '0;
              if (edge_pass) begin
                // released below
              end else if (overridden || moved || (check_up && band == 3'd7) || (!check_up && band == 3'd0)) begin
                preset_sel <= 2'(PRESET_MID);
                oor <= 1'b1;
                state <= STATE_OOR;
              end else begin
                band <= next_band;
                moved <= 1'b1;
                check_up <= next_check_up;
                preset_sel <= next_check_up ? 2'(PRESET_HIGH) : 2'(PRESET_LOW);
                state <= STATE_EDGE_SETTLE;
              end
            end

          // windows restart on every dirty sample, so lock follows the last one by one window
          STATE_ACQUIRE: begin
            if (lockwin_sync) begin
              clean_run <= '0;
              run_timer <= '0;
              run_start <= fb_now;
            end else begin
              if (clean_run != 7'h7f) clean_run <= clean_run + 1'b1;
              run_timer <= run_timer + 1'b1;
              if (run_end) begin
                run_timer <= '0;
                run_start <= fb_now;
                if (run_in_bound && clean_run + 1'b1 >= 7'(LOCK_SAMPLES)) begin
                  lock <= 1'b1;
                  dirty_run <= '0;
                  state <= STATE_LOCKED;
                end
              end
            end
          end

          STATE_LOCKED: begin
            dirty_run <= lockwin_sync ? dirty_run + 1'b1 : 3'd0;
            run_timer <= run_timer + 1'b1;
            if (run_end) begin
              run_timer <= '0;
              run_start <= fb_now;
            end
          end

          STATE_OOR: ;

          default: state <= STATE_BIAS;
        endcase

        if (loop_release) begin
          preset_en <= 1'b0;
          loop_en <= 1'b1;
          clean_run <= '0;
          run_timer <= '0;
          run_start <= fb_now;
          state <= STATE_ACQUIRE;
        end
      end
    end
  end

  // register read
  always_comb begin
    case (reg_addr)
      2'(ADDR_NDIV): reg_rdata = {12'd0, ndiv};
      2'(ADDR_BAND_OVR): reg_rdata = {12'd0, ovr_en, ovr_band};
      2'(ADDR_ICP_TRIM): reg_rdata = {13'd0, icp_trim};
      2'(ADDR_STATUS): reg_rdata = {4'd0, state, 1'b0, band, 1'b0, cfg_err, oor, lock};
      default: reg_rdata = 16'd0;
    endcase
  end

endmodule
