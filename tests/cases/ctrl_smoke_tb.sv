// Directed check of the sequencer against an ideal oscillator
`timescale 1ns / 1ps

module ctrl_smoke_tb;

  logic       ref_clk = 1'b0;
  logic       ref_run = 1'b1;
  logic       rst_n = 1'b1;
  logic       fb = 1'b0;
  logic       phase_ok = 1'b1;
  logic       psel = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0;
  logic [7:0] prdata;
  logic       pready;
  logic       en, cal, cp_en, div_rstb, locked;
  logic [2:0] band;

  kowlane_ctrl dut (.*);

  // Reference, stopped low when ref_run drops
  always begin
    #16;
    if (ref_run || ref_clk) ref_clk = !ref_clk;
  end

  // Oscillator in calibration at band_zero_mhz less band_step_mhz a band (band 4 is
  // exactly 500 MHz by default). With the loop closed it runs at exactly 500 MHz, offset
  // from the reference.
  real band_zero_mhz, band_step_mhz;
  int  expect_band;
  initial begin
    if (!$value$plusargs("band_zero_mhz=%f", band_zero_mhz)) band_zero_mhz = 580.0;
    if (!$value$plusargs("band_step_mhz=%f", band_step_mhz)) band_step_mhz = 20.0;
    if (!$value$plusargs("expect_band=%d", expect_band)) expect_band = 4;
    #7;
    forever begin
      if (!div_rstb) begin
        fb = 1'b0;
        @(posedge div_rstb);
      end
      #((cal === 1'b1) ? 8000.0 / (band_zero_mhz - band_step_mhz * band) : 16.0) fb = !fb;
    end
  end

  // APB
  task automatic apb_write(input logic [3:0] addr, input logic [7:0] data);
    @(posedge ref_clk) #1;
    psel = 1'b1; pwrite = 1'b1; paddr = addr; pwdata = data;
    @(posedge ref_clk) #1;
    penable = 1'b1;
    @(posedge ref_clk) #1;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [3:0] addr, output logic [7:0] data);
    @(posedge ref_clk) #1;
    psel = 1'b1; pwrite = 1'b0; paddr = addr;
    @(posedge ref_clk) #1;
    penable = 1'b1;
    @(posedge ref_clk);
    data = prdata;
    #1;
    psel = 1'b0; penable = 1'b0;
  endtask

  // State trace
  logic [2:0] state_seen [0:31];
  int         states = 0;
  always @(dut.sequencer.state) begin
    if (states < 32) state_seen[states] = dut.sequencer.state;
    states = states + 1;
    $display("%0.1f ns: state %0d, band %0d", $realtime, dut.sequencer.state, band);
  end

  int errors = 0;
  task automatic expect_true(input logic condition, input string what);
    if (condition !== 1'b1) begin
      errors = errors + 1;
      $display("FAIL %s", what);
    end
  endtask

  logic [7:0] value;
  realtime    lost_at, dropped_at;
  int         first_relock;

  initial begin
    #10;
    rst_n = 1'b0;
    #100;
    rst_n = 1'b1;
    repeat (8) @(posedge ref_clk);
    expect_true((^{prdata, pready, en, cal, cp_en, div_rstb, band, locked}) !== 1'bx,
                "outputs known after reset");
    states = 0;
    expect_true(!div_rstb && !en && !cal && !cp_en && !locked, "everything off after reset");
    apb_read(4'h5, value);
    expect_true(value == 8'h4B, "ID reads 0x4B");

    // Neither band beside the boundary locks
    if ($test$plusargs("no_lock")) begin
      phase_ok = 1'b0;
      apb_write(4'h0, 8'h01);
      wait (dut.sequencer.cal_fail);
      $display("cal_fail at %0.1f us, band %0d", $realtime / 1000.0, band);
      expect_true(states == 6 && state_seen[3] == 3'd4 && state_seen[4] == 3'd1
                  && state_seen[5] == 3'd4, "walk ACQUIRE START ACQUIRE");
      // START 1.5 us, SEARCH and CHECK 7.7 us, two time-outs of 65.5 us and a 0.5 us recentre
      expect_true($realtime > 140000.0 && $realtime < 142000.0, "cal_fail after two time-outs");
      expect_true(band == 3'd3 && cp_en && !cal, "parked in band 3 with the loop closed");
      apb_read(4'h2, value);
      expect_true(value == 8'h06, "STATUS cal_done and cal_fail");
      if (errors == 0) $display("PASS");
      $finish;
    end

    // Start-up to lock
    apb_write(4'h0, 8'h01);
    fork
      wait (locked);
      #60us;
    join_any
    expect_true(locked, "locked within 60 us");
    $display("locked at %0.1f us", $realtime / 1000.0);
    $display("band %0d", band);
    expect_true(states == 5 && state_seen[0] == 3'd1 && state_seen[1] == 3'd2
                && state_seen[2] == 3'd3 && state_seen[3] == 3'd4 && state_seen[4] == 3'd5,
                "walk START SEARCH CHECK ACQUIRE LOCKED");
    expect_true(band == expect_band[2:0], "expected band kept");
    apb_read(4'h2, value);
    expect_true(value == 8'h03, "STATUS locked and cal_done");
    // COUNT holds the last whole window; the window that set locked may still span
    // the calibration's last cycles, so read it after one window in lock
    repeat (130) @(posedge ref_clk);
    apb_read(4'h3, value);
    expect_true(value == 8'd128, "COUNT 128 after a window in lock");

    // Reference stopped for 10 us while locked
    @(posedge ref_clk) #2;
    ref_run = 1'b0;
    lost_at = $realtime;
    wait (!cp_en && !locked);
    dropped_at = $realtime;
    $display("pump off %0.1f ns after the last reference edge", dropped_at - lost_at);
    expect_true(dropped_at - lost_at < 250.0, "pump and locked off within 250 ns");
    #10us;
    first_relock = states;
    ref_run = 1'b1;
    fork
      wait (locked);
      #20us;
    join_any
    expect_true(locked, "relocked within 20 us of the reference's return");
    $display("relocked %0.1f us after the return", ($realtime - lost_at) / 1000.0 - 10.0);
    expect_true(states == first_relock + 2 && state_seen[first_relock] == 3'd4,
                "relock through ACQUIRE alone");
    apb_read(4'h2, value);
    expect_true(value == 8'h1B, "STATUS with lost_lock and ref_lost");
    apb_write(4'h2, 8'h18);
    apb_read(4'h2, value);
    expect_true(value == 8'h03, "sticky flags cleared");

    // Loss of phase_ok
    @(posedge ref_clk) #3;
    phase_ok = 1'b0;
    repeat (8) @(posedge ref_clk);
    expect_true(!locked && dut.sequencer.state == 3'd4, "four phase_ok misses leave LOCKED");
    phase_ok = 1'b1;

    if (errors == 0) $display("PASS");
    $finish;
  end

  initial begin
    #300us;
    $display("FAIL time-out");
    $finish;
  end

endmodule
