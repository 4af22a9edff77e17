`timescale 1ps/1ps
// every output must be known from the reset edge on, with fb idle and then running
module reset_test;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic fb = 1'b0;
  logic fb_running = 1'b0;
  logic lockwin = 1'b0;
  logic [1:0] reg_addr = 2'd3;
  logic [15:0] reg_rdata;
  logic [2:0] band, icp_trim;
  logic [3:0] ndiv;
  logic [1:0] preset_sel;
  logic preset_en, loop_en, bias_en, lock, oor, cfg_err;

  txpll_ctrl dut (
    .clk(clk), .rst_n(rst_n), .reg_we(1'b0), .reg_addr(reg_addr), .reg_wdata(16'd0), .reg_rdata(reg_rdata),
    .fb(fb), .lockwin(lockwin), .band(band), .icp_trim(icp_trim), .ndiv(ndiv), .preset_en(preset_en),
    .preset_sel(preset_sel), .loop_en(loop_en), .bias_en(bias_en), .lock(lock), .oor(oor), .cfg_err(cfg_err)
  );

  always #10000 clk = !clk;
  always #3571 if (fb_running) fb = !fb;

  localparam int OUTPUTS = 11;
  logic [OUTPUTS-1:0] unknown = '0;
  logic checking = 1'b0;

  always @(negedge clk or posedge checking) if (checking) begin
    unknown[0] |= $isunknown(band);
    unknown[1] |= $isunknown(icp_trim);
    unknown[2] |= $isunknown(ndiv);
    unknown[3] |= $isunknown(preset_en);
    unknown[4] |= $isunknown(preset_sel);
    unknown[5] |= $isunknown(loop_en);
    unknown[6] |= $isunknown(bias_en);
    unknown[7] |= $isunknown(lock);
    unknown[8] |= $isunknown(oor);
    unknown[9] |= $isunknown(cfg_err);
    for (int addr = 0; addr < 4; addr++) begin
      reg_addr = 2'(addr);
      #1 unknown[10] |= $isunknown(reg_rdata);
    end
    reg_addr = 2'd3;
  end

  initial begin
    #5000 rst_n = 1'b0;
    #1000 checking = 1'b1;
    repeat (5) @(posedge clk);
    #3000 rst_n = 1'b1;
    repeat (100) @(posedge clk);
    fb_running = 1'b1;
    repeat (400) @(posedge clk);
    $display("reset test: band %0d preset_en %0d preset_sel %0d bias_en %0d state %0d", band, preset_en, preset_sel,
             bias_en, reg_rdata[11:8]);
    $display("unknown_outputs %0d", $countones(unknown));
    $finish;
  end
endmodule
