// Register block driven from a command file, for the comparison with the SystemRDL
`timescale 1ns / 1ps

module regs_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       psel = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0;
  logic [7:0] prdata;
  logic       enable, restart, band_override;
  logic [2:0] band_value;
  logic [7:0] check_window;
  logic [2:0] band_search = '0;
  logic       locked = 1'b0;
  logic       cal_done = 1'b0;
  logic       cal_fail = 1'b0;
  logic       lost_lock_set = 1'b0;
  logic       ref_lost_set = 1'b0;
  logic [7:0] count = '0;

  kowlane_regs dut (.*);

  always #16 clk = !clk;

  int restart_cycles = 0;
  always @(posedge clk) if (restart === 1'b1) restart_cycles = restart_cycles + 1;

  // Hardware flag pulse, one cycle, optionally beside a write
  task automatic set_pulse(input int which, input logic on);
    if (which == 0) lost_lock_set = on;
    else ref_lost_set = on;
  endtask

  task automatic apb_write(input logic [3:0] addr, input logic [7:0] data, input int pulse);
    @(posedge clk) #1;
    psel = 1'b1; pwrite = 1'b1; paddr = addr; pwdata = data;
    @(posedge clk) #1;
    penable = 1'b1;
    if (pulse >= 0) set_pulse(pulse, 1'b1);
    @(posedge clk) #1;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    if (pulse >= 0) set_pulse(pulse, 1'b0);
  endtask

  task automatic apb_read(input logic [3:0] addr);
    @(posedge clk) #1;
    psel = 1'b1; pwrite = 1'b0; paddr = addr;
    @(posedge clk) #1;
    penable = 1'b1;
    @(posedge clk);
    $display("READ %0d %0d", addr, prdata);
    #1;
    psel = 1'b0; penable = 1'b0;
  endtask

  string     path, command, name;
  int        file, items, addr, data, which;

  initial begin
    if (!$value$plusargs("commands=%s", path)) begin
      $display("ERROR no +commands file");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("ERROR cannot open %s", path);
      $finish;
    end

    #10 rst_n = 1'b0;
    #40 rst_n = 1'b1;
    repeat (2) @(posedge clk);

    while ($fscanf(file, "%s", command) == 1) begin
      if (command == "W") begin
        items = $fscanf(file, "%d %d", addr, data);
        apb_write(addr[3:0], data[7:0], -1);
      end else if (command == "C") begin
        items = $fscanf(file, "%d %d %d", which, addr, data);
        apb_write(addr[3:0], data[7:0], which);
      end else if (command == "R") begin
        items = $fscanf(file, "%d", addr);
        apb_read(addr[3:0]);
      end else if (command == "S") begin
        items = $fscanf(file, "%d", which);
        @(posedge clk) #1;
        set_pulse(which, 1'b1);
        @(posedge clk) #1;
        set_pulse(which, 1'b0);
      end else if (command == "H") begin
        items = $fscanf(file, "%s %d", name, data);
        @(posedge clk) #1;
        if (name == "band_search") band_search = data[2:0];
        else if (name == "locked") locked = data[0];
        else if (name == "cal_done") cal_done = data[0];
        else if (name == "cal_fail") cal_fail = data[0];
        else if (name == "count") count = data[7:0];
        else $display("ERROR unknown input %s", name);
        @(posedge clk);
      end else if (command == "O") begin
        @(posedge clk) #1;
        $display("OUT %0d %0d %0d %0d %0d", enable, band_override, band_value, check_window,
                 restart_cycles);
        restart_cycles = 0;
      end else begin
        $display("ERROR unknown command %s", command);
      end
    end
    $display("DONE");
    $finish;
  end

endmodule
