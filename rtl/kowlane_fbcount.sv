// Feedback-domain counter and reference watchdog.
// A free-running counter clocked by fb is kept in Gray code, so the reference domain can
// sample it through a plain two-flop synchroniser and never see more than one bit move.
// The watchdog watches a Gray count of reference cycles. When three fb cycles pass without
// a change, ref_lost is raised, and it drops again after four changes are seen.
module kowlane_fbcount (
  input  logic       fb,
  input  logic       rst_n,
  input  logic [2:0] ref_gray,
  output logic [9:0] gray,
  output logic       ref_lost
);

  logic       fb_rst_n;
  logic [2:0] ref_sync;
  logic [2:0] ref_last;
  logic       ref_seen;
  logic       armed;
  logic [1:0] quiet;
  logic [1:0] alive;
  logic [9:0] binary;
  logic [9:0] binary_next;

  // Reset release
  // Asserted at once from rst_n, released on fb, so the flops below come out of reset
  // defined even while the divider is held and fb does not toggle.
  kowlane_sync #(.WIDTH(1)) reset_sync (
    .clk  (fb),
    .rst_n(rst_n),
    .d    (1'b1),
    .q    (fb_rst_n)
  );

  // Gray counter
  for (genvar i = 0; i < 10; i++) begin : gray_to_binary
    assign binary[i] = ^gray[9:i];
  end

  assign binary_next = binary + 10'd1;

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      gray <= '0;
    end else begin
      gray <= binary_next ^ (binary_next >> 1);
    end
  end

  // Watchdog
  kowlane_sync #(.WIDTH(3)) ref_sync_flops (
    .clk  (fb),
    .rst_n(fb_rst_n),
    .d    (ref_gray),
    .q    (ref_sync)
  );

  assign ref_seen = ref_sync != ref_last;

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      ref_last <= '0;
      armed    <= 1'b0;
      quiet    <= '0;
      alive    <= '0;
      ref_lost <= 1'b0;
    end else begin
      ref_last <= ref_sync;

      // Arm on the first change, because the synchroniser still holds its reset value
      // for the first fb cycles and would look like a stopped reference.
      if (ref_seen) begin
        armed <= 1'b1;
      end

      if (ref_seen || !armed) begin
        quiet <= '0;
      end else if (quiet != 2'd3) begin
        quiet <= quiet + 2'd1;
      end

      // Hold ref_lost for four reference changes after the reference returns, so the
      // reference domain has time to synchronise it.
      if (!ref_lost) begin
        alive <= '0;
        if (armed && !ref_seen && quiet == 2'd2) begin
          ref_lost <= 1'b1;
        end
      end else if (ref_seen) begin
        alive <= alive + 2'd1;
        if (alive == 2'd3) begin
          ref_lost <= 1'b0;
        end
      end
    end
  end

endmodule
