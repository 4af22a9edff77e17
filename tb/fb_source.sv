`timescale 1ps/1ps
// fb edges for one reference cycle, timed from the ref edge by the bench
module fb_source #(
  parameter int TOGGLES = 10
) (
  input  logic                  clk,
  input  logic                  level,
  input  logic [4:0]            count,
  input  logic [16*TOGGLES-1:0] at_ps,
  output logic                  fb
);
  /*verilator no_inline_module*/

  initial fb = 1'b0;

  // the bench rewrites the inputs in mid-cycle, so they are copied at the ref edge
  always @(posedge clk) begin
    automatic int last = 0;
    automatic int toggles = int'(count);
    automatic logic [16*TOGGLES-1:0] times = at_ps;
    fb = level;
    for (int index = 0; index < toggles; index++) begin
      automatic int at = int'(times[16*index +: 16]);
      #(at - last);
      fb = !fb;
      last = at;
    end
  end

endmodule
