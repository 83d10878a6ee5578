// Kowlane PLL control logic
module kowlane_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       phase_ok,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,
  output logic       en,
  output logic       cal,
  output logic       cp_en,
  output logic       div_rstb,
  output logic [2:0] band,
  output logic       locked
);

  logic       ref_rst_n;
  logic [2:0] ref_gray;
  logic [2:0] ref_binary;
  logic [9:0] fb_gray;
  logic [9:0] fb_gray_sync;
  logic [9:0] fb_count;
  logic       phase_ok_sync;
  logic       ref_lost_fb;
  logic       ref_lost_sync;

  logic       enable;
  logic       restart;
  logic       band_override;
  logic [2:0] band_value;
  logic [7:0] check_window;
  logic [2:0] band_search;
  logic       seq_cp_en;
  logic       seq_locked;
  logic       cal_done;
  logic       cal_fail;
  logic       lost_lock_set;
  logic       ref_lost_set;
  logic [7:0] count;

  assign pready = 1'b1;

  // Reference-domain reset release
  kowlane_sync #(.WIDTH(1)) ref_reset (
    .clk  (ref_clk),
    .rst_n(rst_n),
    .d    (1'b1),
    .q    (ref_rst_n)
  );

  // Reference cycle count for the watchdog
  // A plain toggle would alias to a still signal when fb runs near half the reference
  // frequency, so we pass three bits of Gray count, which can alias only when fb is eight
  // or more times slower than the reference.
  for (genvar i = 0; i < 3; i++) begin : ref_gray_to_binary
    assign ref_binary[i] = ^ref_gray[2:i];
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_gray <= '0;
    end else begin
      ref_gray <= (ref_binary + 3'd1) ^ ((ref_binary + 3'd1) >> 1);
    end
  end

  // Feedback domain
  kowlane_fbcount fbcount (
    .fb        (fb),
    .rst_n     (rst_n),
    .ref_gray  (ref_gray),
    .gray      (fb_gray),
    .ref_lost  (ref_lost_fb)
  );

  // Crossings into the reference domain
  kowlane_sync #(.WIDTH(10)) gray_sync (
    .clk  (ref_clk),
    .rst_n(ref_rst_n),
    .d    (fb_gray),
    .q    (fb_gray_sync)
  );

  for (genvar i = 0; i < 10; i++) begin : gray_to_binary
    assign fb_count[i] = ^fb_gray_sync[9:i];
  end

  kowlane_sync #(.WIDTH(1)) phase_sync (
    .clk  (ref_clk),
    .rst_n(ref_rst_n),
    .d    (phase_ok),
    .q    (phase_ok_sync)
  );

  kowlane_sync #(.WIDTH(1)) lost_sync (
    .clk  (ref_clk),
    .rst_n(ref_rst_n),
    .d    (ref_lost_fb),
    .q    (ref_lost_sync)
  );

  // Registers
  kowlane_regs regs (
    .clk          (ref_clk),
    .rst_n        (ref_rst_n),
    .psel         (psel),
    .penable      (penable),
    .pwrite       (pwrite),
    .paddr        (paddr),
    .pwdata       (pwdata),
    .prdata       (prdata),
    .enable       (enable),
    .restart      (restart),
    .band_override(band_override),
    .band_value   (band_value),
    .check_window (check_window),
    .band_search  (band_search),
    .locked       (seq_locked),
    .cal_done     (cal_done),
    .cal_fail     (cal_fail),
    .lost_lock_set(lost_lock_set),
    .ref_lost_set (ref_lost_set),
    .count        (count)
  );

  // Sequencer
  kowlane_sequencer sequencer (
    .clk          (ref_clk),
    .rst_n        (ref_rst_n),
    .enable       (enable),
    .band_override(band_override),
    .restart      (restart),
    .band_request (band_value),
    .check_window (check_window),
    .phase_ok     (phase_ok_sync),
    .fb_count     (fb_count),
    .ref_lost     (ref_lost_sync),
    .en           (en),
    .cal          (cal),
    .cp_en        (seq_cp_en),
    .div_rstb     (div_rstb),
    .locked       (seq_locked),
    .band         (band),
    .band_sel     (band_search),
    .cal_done     (cal_done),
    .cal_fail     (cal_fail),
    .lost_lock_set(lost_lock_set),
    .ref_lost_set (ref_lost_set),
    .count        (count)
  );

  // The watchdog acts straight from the fb domain, because with the reference stopped
  // the sequencer is not clocked.
  assign cp_en  = seq_cp_en && !ref_lost_fb;
  assign locked = seq_locked && !ref_lost_fb;

endmodule
