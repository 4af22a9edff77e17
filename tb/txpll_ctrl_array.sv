`timescale 1ps/1ps
// independent copies of the logic, each closed around its own loop of the plant
module txpll_ctrl_array #(
  parameter int LOOPS = 1,
  parameter int TOGGLES = 10
) (
  input  logic                          clk /*verilator public_flat_rw*/,
  input  logic                          rst_n /*verilator public_flat_rw*/,
  input  logic [LOOPS-1:0]              reg_we /*verilator public_flat_rw*/,
  input  logic [2*LOOPS-1:0]            reg_addr /*verilator public_flat_rw*/,
  input  logic [16*LOOPS-1:0]           reg_wdata /*verilator public_flat_rw*/,
  output logic [16*LOOPS-1:0]           reg_rdata /*verilator public_flat_rw*/,
  input  logic [LOOPS-1:0]              lockwin /*verilator public_flat_rw*/,
  input  logic [LOOPS-1:0]              fb_level /*verilator public_flat_rw*/,
  input  logic [5*LOOPS-1:0]            fb_count /*verilator public_flat_rw*/,
  input  logic [16*TOGGLES*LOOPS-1:0]   fb_at_ps /*verilator public_flat_rw*/,
  output logic [3*LOOPS-1:0]            band /*verilator public_flat_rw*/,
  output logic [3*LOOPS-1:0]            icp_trim /*verilator public_flat_rw*/,
  output logic [4*LOOPS-1:0]            ndiv /*verilator public_flat_rw*/,
  output logic [LOOPS-1:0]              preset_en /*verilator public_flat_rw*/,
  output logic [2*LOOPS-1:0]            preset_sel /*verilator public_flat_rw*/,
  output logic [LOOPS-1:0]              loop_en /*verilator public_flat_rw*/,
  output logic [LOOPS-1:0]              bias_en /*verilator public_flat_rw*/,
  output logic [LOOPS-1:0]              lock /*verilator public_flat_rw*/,
  output logic [LOOPS-1:0]              oor /*verilator public_flat_rw*/,
  output logic [LOOPS-1:0]              cfg_err /*verilator public_flat_rw*/
);

  for (genvar k = 0; k < LOOPS; k++) begin : loop
    logic fb;

    fb_source #(.TOGGLES(TOGGLES)) source (
      .clk(clk), .level(fb_level[k]), .count(fb_count[5*k +: 5]),
      .at_ps(fb_at_ps[16*TOGGLES*k +: 16*TOGGLES]), .fb(fb)
    );

    txpll_ctrl ctrl (
      .clk(clk), .rst_n(rst_n),
      .reg_we(reg_we[k]), .reg_addr(reg_addr[2*k +: 2]), .reg_wdata(reg_wdata[16*k +: 16]),
      .reg_rdata(reg_rdata[16*k +: 16]),
      .fb(fb), .lockwin(lockwin[k]),
      .band(band[3*k +: 3]), .icp_trim(icp_trim[3*k +: 3]), .ndiv(ndiv[4*k +: 4]),
      .preset_en(preset_en[k]), .preset_sel(preset_sel[2*k +: 2]), .loop_en(loop_en[k]),
      .bias_en(bias_en[k]), .lock(lock[k]), .oor(oor[k]), .cfg_err(cfg_err[k])
    );
  end

endmodule
