// Reset test probe: kowlane_ctrl's ports with locked and band[2] never driven
module reset_probe (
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

  assign pready = 1'b1;
  assign prdata = '0;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      en       <= 1'b0;
      cal      <= 1'b0;
      cp_en    <= 1'b0;
      div_rstb <= 1'b0;
      band[1:0] <= '0;
    end else begin
      en <= 1'b1;
    end
  end

endmodule
