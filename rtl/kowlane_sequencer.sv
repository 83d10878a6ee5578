// Start-up sequencer, band search and lock detector, clocked by the reference.
// After enable it holds the loop in calibration at vmid, finds the band by a binary search
// on 32-cycle fb counts, checks that band over 128 cycles and then closes the loop. Lock is
// declared from the synchronised phase_ok and a 128-cycle count, and watched afterwards
// with a running count error that starts at the moment of lock.
module kowlane_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       band_override,
  input  logic       restart,
  input  logic [2:0] band_request,
  input  logic [7:0] check_window,
  input  logic       phase_ok,
  input  logic [9:0] fb_count,
  input  logic       ref_lost,
  output logic       en,
  output logic       cal,
  output logic       cp_en,
  output logic       div_rstb,
  output logic       locked,
  output logic [2:0] band,
  output logic [2:0] band_sel,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       lost_lock_set,
  output logic       ref_lost_set,
  output logic [7:0] count
);

  typedef enum logic [2:0] {
    OFF     = 3'd0,
    START   = 3'd1,
    SEARCH  = 3'd2,
    CHECK   = 3'd3,
    ACQUIRE = 3'd4,
    LOCKED  = 3'd5
  } state_t;

  // After enable, 48 cycles (1.5 us): at power-up the filter, returned to vdd, starts
  // with vctrl near vdd, and in the startup bench at ss_hot vmid was still 40 mV short
  // of its level 440 ns after enable. A retry only recentres vctrl from inside the window.
  localparam logic [7:0] START_LAST    = 8'd47;
  localparam logic [7:0] RECENTRE_LAST = 8'd15;
  localparam logic [7:0] SETTLE_LAST = 8'd3;
  localparam logic [7:0] SEARCH_LAST = 8'd35;
  localparam logic [7:0] CHECK_LAST  = 8'd131;
  localparam logic [7:0] WINDOW_LAST = 8'd127;
  localparam logic [6:0] PHASE_RUN   = 7'd64;

  state_t     state, state_next;
  logic [7:0] timer, timer_next;
  logic [1:0] step, step_next;
  logic [2:0] sar, sar_next;
  logic [2:0] band_sel_next;
  logic [2:0] other_band, other_band_next;
  logic       have_fast, have_fast_next;
  logic       have_slow, have_slow_next;
  logic [5:0] fast_dist, fast_dist_next;
  logic [5:0] slow_dist, slow_dist_next;
  logic [9:0] snapshot, snapshot_next;
  logic [9:0] expected, expected_next;
  logic [6:0] phase_run, phase_run_next;
  logic [1:0] miss_run, miss_run_next;
  logic [3:0] windows, windows_next;
  logic       tried_other, tried_other_next;
  logic       retry, retry_next;
  logic       cal_done_next, cal_fail_next;
  logic [7:0] count_next;
  logic       ref_lost_last;

  logic [9:0] window_delta;
  logic [7:0] window_count;
  logic [7:0] check_error;
  logic       count_good;
  logic [9:0] lock_error;
  logic       lock_slip;
  logic       fast;
  logic       decide;
  logic       start_fresh;
  logic       acquire_entry;

  // Window arithmetic
  assign window_delta = fb_count - snapshot;
  assign window_count = (window_delta > 10'd255) ? 8'd255 : window_delta[7:0];
  assign check_error  = (window_count >= 8'd128) ? window_count - 8'd128 : 8'd128 - window_count;
  assign count_good   = (window_count >= 8'd127) && (window_count <= 8'd129);
  assign fast         = window_count > 8'd32;

  // Running count error since lock, within -2..+2 while locked
  assign lock_error = fb_count - expected;
  assign lock_slip  = (lock_error > 10'd2) && (lock_error < 10'd1022);

  always_comb begin
    state_next       = state;
    timer_next       = timer + 8'd1;
    step_next        = step;
    sar_next         = sar;
    band_sel_next    = band_sel;
    other_band_next  = other_band;
    have_fast_next   = have_fast;
    have_slow_next   = have_slow;
    fast_dist_next   = fast_dist;
    slow_dist_next   = slow_dist;
    snapshot_next    = snapshot;
    expected_next    = expected + 10'd1;
    windows_next     = windows;
    tried_other_next = tried_other;
    retry_next       = retry;
    cal_done_next    = cal_done;
    cal_fail_next    = cal_fail;
    count_next       = count;
    lost_lock_set    = 1'b0;
    ref_lost_set     = 1'b0;
    decide           = 1'b0;
    start_fresh      = 1'b0;
    acquire_entry    = 1'b0;

    if (phase_ok) begin
      phase_run_next = (phase_run == PHASE_RUN) ? PHASE_RUN : phase_run + 7'd1;
      miss_run_next  = '0;
    end else begin
      phase_run_next = '0;
      miss_run_next  = (miss_run == 2'd3) ? 2'd3 : miss_run + 2'd1;
    end

    // Reference loss, seen once the reference is back
    if (enable && state != OFF && ref_lost && !ref_lost_last) begin
      lost_lock_set = 1'b1;
      ref_lost_set  = 1'b1;
    end

    if (!enable) begin
      state_next = OFF;
      timer_next = '0;
    end else if (restart) begin
      start_fresh = 1'b1;
    end else if (ref_lost && state != OFF) begin
      // Hold until the fb domain sees the reference again. A calibration in progress
      // starts over, because its counts ran across the gap.
      if (state == ACQUIRE || state == LOCKED) begin
        acquire_entry = 1'b1;
      end else if (state == START) begin
        timer_next = '0;
      end else begin
        start_fresh = 1'b1;
      end
    end else begin
      case (state)
        OFF: begin
          start_fresh = 1'b1;
        end

        START: begin
          if (timer == (retry ? RECENTRE_LAST : START_LAST)) begin
            if (retry || band_override) begin
              acquire_entry = 1'b1;
            end else begin
              state_next     = SEARCH;
              timer_next     = '0;
              step_next      = '0;
              sar_next       = '0;
              band_sel_next  = 3'd4;
              have_fast_next = 1'b0;
              have_slow_next = 1'b0;
            end
          end
        end

        SEARCH: begin
          if (timer == SETTLE_LAST) begin
            snapshot_next = fb_count;
          end

          if (timer == SEARCH_LAST) begin
            timer_next = '0;

            // Keep the trial bit when the ring is too fast
            if (fast) begin
              sar_next       = band_sel;
              have_fast_next = 1'b1;
              fast_dist_next = (window_count > 8'd95) ? 6'd63 : 6'(window_count - 8'd32);
            end else begin
              have_slow_next = 1'b1;
              slow_dist_next = 6'(8'd32 - window_count);
            end

            // Band 0 is never a trial of the three binary steps, so measure it when
            // every trial was slow.
            case (step)
              2'd0: begin
                band_sel_next = sar_next | 3'b010;
                step_next     = 2'd1;
              end
              2'd1: begin
                band_sel_next = sar_next | 3'b001;
                step_next     = 2'd2;
              end
              2'd2: begin
                if (!have_fast_next) begin
                  band_sel_next = 3'd0;
                  step_next     = 2'd3;
                end else begin
                  decide = 1'b1;
                end
              end
              default: begin
                decide = 1'b1;
              end
            endcase

            // Nearer of the two bands beside the boundary, the slower one on a tie
            if (decide) begin
              state_next = CHECK;
              if (!have_slow_next) begin
                band_sel_next   = 3'd7;
                other_band_next = 3'd6;
              end else if (!have_fast_next) begin
                band_sel_next   = 3'd0;
                other_band_next = 3'd1;
              end else if (fast_dist_next < slow_dist_next) begin
                band_sel_next   = sar_next;
                other_band_next = sar_next + 3'd1;
              end else begin
                band_sel_next   = sar_next + 3'd1;
                other_band_next = sar_next;
              end
            end
          end
        end

        CHECK: begin
          if (timer == SETTLE_LAST) begin
            snapshot_next = fb_count;
          end

          if (timer == CHECK_LAST) begin
            count_next    = window_count;
            acquire_entry = 1'b1;
            if (check_error <= check_window) begin
              cal_done_next = 1'b1;
            end else begin
              cal_fail_next    = 1'b1;
              tried_other_next = 1'b1;
            end
          end
        end

        ACQUIRE: begin
          if (timer == WINDOW_LAST) begin
            timer_next    = '0;
            count_next    = window_count;
            snapshot_next = fb_count;

            if (count_good && phase_run_next == PHASE_RUN) begin
              state_next    = LOCKED;
              expected_next = fb_count + 10'd1;
            end else begin
              windows_next = windows + 4'd1;

              // On a time-out, try the other band after a short START that recentres vctrl
              if (windows == 4'd15) begin
                if (!tried_other) begin
                  state_next       = START;
                  timer_next       = '0;
                  tried_other_next = 1'b1;
                  retry_next       = 1'b1;
                  band_sel_next    = other_band;
                  other_band_next  = band_sel;
                end else begin
                  cal_fail_next = 1'b1;
                end
              end
            end
          end
        end

        LOCKED: begin
          if (timer == WINDOW_LAST) begin
            timer_next    = '0;
            count_next    = window_count;
            snapshot_next = fb_count;
          end

          if ((miss_run == 2'd3 && !phase_ok) || lock_slip) begin
            lost_lock_set = 1'b1;
            acquire_entry = 1'b1;
          end
        end

        default: begin
          state_next = OFF;
        end
      endcase
    end

    if (start_fresh) begin
      state_next       = START;
      timer_next       = '0;
      retry_next       = 1'b0;
      tried_other_next = band_override;
      cal_done_next    = 1'b0;
      cal_fail_next    = 1'b0;
      band_sel_next    = 3'd4;
    end

    if (acquire_entry) begin
      state_next     = ACQUIRE;
      timer_next     = '0;
      windows_next   = '0;
      retry_next     = 1'b0;
      snapshot_next  = fb_count;
      phase_run_next = '0;
    end
  end

  // State and counters
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= OFF;
      timer         <= '0;
      step          <= '0;
      sar           <= '0;
      band_sel      <= '0;
      other_band    <= '0;
      have_fast     <= 1'b0;
      have_slow     <= 1'b0;
      fast_dist     <= '0;
      slow_dist     <= '0;
      snapshot      <= '0;
      expected      <= '0;
      phase_run     <= '0;
      miss_run      <= '0;
      windows       <= '0;
      tried_other   <= 1'b0;
      retry         <= 1'b0;
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
      count         <= '0;
      ref_lost_last <= 1'b0;
    end else begin
      state         <= state_next;
      timer         <= timer_next;
      step          <= step_next;
      sar           <= sar_next;
      band_sel      <= band_sel_next;
      other_band    <= other_band_next;
      have_fast     <= have_fast_next;
      have_slow     <= have_slow_next;
      fast_dist     <= fast_dist_next;
      slow_dist     <= slow_dist_next;
      snapshot      <= snapshot_next;
      expected      <= expected_next;
      phase_run     <= phase_run_next;
      miss_run      <= miss_run_next;
      windows       <= windows_next;
      tried_other   <= tried_other_next;
      retry         <= retry_next;
      cal_done      <= cal_done_next;
      cal_fail      <= cal_fail_next;
      count         <= count_next;
      ref_lost_last <= ref_lost;
    end
  end

  // Outputs, registered so that the analog controls never glitch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en       <= 1'b0;
      div_rstb <= 1'b0;
      cal      <= 1'b0;
      cp_en    <= 1'b0;
      locked   <= 1'b0;
      band     <= '0;
    end else begin
      en       <= state_next != OFF;
      div_rstb <= state_next != OFF;
      cal      <= state_next == START || state_next == SEARCH || state_next == CHECK;
      cp_en    <= state_next == ACQUIRE || state_next == LOCKED;
      locked   <= state_next == LOCKED;
      band     <= band_override ? band_request : band_sel_next;
    end
  end

endmodule
