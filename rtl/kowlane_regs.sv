// APB register block
module kowlane_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       enable,
  output logic       restart,
  output logic       band_override,
  output logic [2:0] band_value,
  output logic [7:0] check_window,
  input  logic [2:0] band_search,
  input  logic       locked,
  input  logic       cal_done,
  input  logic       cal_fail,
  input  logic       lost_lock_set,
  input  logic       ref_lost_set,
  input  logic [7:0] count
);

  localparam logic [3:0] ADDR_CTRL     = 4'h0;
  localparam logic [3:0] ADDR_BAND     = 4'h1;
  localparam logic [3:0] ADDR_STATUS   = 4'h2;
  localparam logic [3:0] ADDR_COUNT    = 4'h3;
  localparam logic [3:0] ADDR_CHECKWIN = 4'h4;
  localparam logic [3:0] ADDR_ID       = 4'h5;
  localparam logic [7:0] ID_VALUE      = 8'h4B;

  logic write;
  logic lost_lock;
  logic ref_lost;

  assign write = psel && penable && pwrite;

  // Write side
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b0;
      restart       <= 1'b0;
      band_override <= 1'b0;
      band_value    <= '0;
      check_window  <= 8'd12;
      lost_lock     <= 1'b0;
      ref_lost      <= 1'b0;
    end else begin
      restart <= write && paddr == ADDR_CTRL && pwdata[1];

      if (write && paddr == ADDR_CTRL) begin
        enable        <= pwdata[0];
        band_override <= pwdata[2];
      end

      // The search result is copied in while no override is in force, so that setting
      // band_override alone freezes the band in use.
      if (write && paddr == ADDR_BAND) begin
        band_value <= pwdata[2:0];
      end else if (!band_override) begin
        band_value <= band_search;
      end

      if (write && paddr == ADDR_CHECKWIN) begin
        check_window <= pwdata;
      end

      // Sticky flags, a new event wins over a clear
      if (lost_lock_set) begin
        lost_lock <= 1'b1;
      end else if (write && paddr == ADDR_STATUS && pwdata[3]) begin
        lost_lock <= 1'b0;
      end

      if (ref_lost_set) begin
        ref_lost <= 1'b1;
      end else if (write && paddr == ADDR_STATUS && pwdata[4]) begin
        ref_lost <= 1'b0;
      end
    end
  end

  // Read side
  always_comb begin
    prdata = '0;
    if (psel && !pwrite) begin
      case (paddr)
        ADDR_CTRL:     prdata = {5'b0, band_override, 1'b0, enable};
        ADDR_BAND:     prdata = {5'b0, band_value};
        ADDR_STATUS:   prdata = {3'b0, ref_lost, lost_lock, cal_fail, cal_done, locked};
        ADDR_COUNT:    prdata = count;
        ADDR_CHECKWIN: prdata = check_window;
        ADDR_ID:       prdata = ID_VALUE;
        default:       prdata = '0;
      endcase
    end
  end

endmodule
