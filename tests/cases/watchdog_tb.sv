// Reference watchdog against fb periods given on the command line
`timescale 1ns / 1ps

module watchdog_tb;

  logic       ref_clk = 1'b0;
  logic       ref_run = 1'b1;
  logic       fb = 1'b0;
  logic       rst_n = 1'b1;
  logic [2:0] ref_gray = '0;
  logic [2:0] ref_binary;
  logic [9:0] gray;
  logic       ref_lost;
  real        fb_period;
  int         rises = 0;

  kowlane_fbcount dut (.*);

  always begin
    #16;
    if (ref_run || ref_clk) ref_clk = !ref_clk;
  end

  for (genvar i = 0; i < 3; i++) begin : to_binary
    assign ref_binary[i] = ^ref_gray[2:i];
  end

  always @(posedge ref_clk) ref_gray <= (ref_binary + 3'd1) ^ ((ref_binary + 3'd1) >> 1);

  initial begin
    if (!$value$plusargs("fb_period=%f", fb_period)) fb_period = 32.0;
    #5;
    forever #(fb_period / 2.0) fb = !fb;
  end

  always @(posedge ref_lost) rises = rises + 1;

  initial begin
    #10 rst_n = 1'b0;
    #50 rst_n = 1'b1;

    // Running reference
    #20us;
    $display("RUNNING rises %0d", rises);

    // Stopped reference
    @(posedge ref_clk) #1;
    ref_run = 1'b0;
    #(8.0 * fb_period + 100.0);
    $display("STOPPED ref_lost %0d", ref_lost);
    #5us;
    ref_run = 1'b1;
    #(20.0 * 32.0 + 4.0 * fb_period);
    $display("RETURNED ref_lost %0d rises %0d", ref_lost, rises);
    $finish;
  end

endmodule
