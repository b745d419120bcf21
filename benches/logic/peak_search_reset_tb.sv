`timescale 1ns / 1ps

module peak_search_reset_tb;

  localparam real PERIOD = 20.0;
  localparam int RESET_CYCLES = 4;
  localparam int RUN_CYCLES = 40;  // past release, into the compares of code 1 and 2

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       q = 1'bx;
  logic [4:0] code;
  logic       det_en;
  logic       smp;
  logic       swap;
  logic       cmp_en;
  logic       done;

  int unknown_outputs = 0;
  int samples = 0;

  peak_search dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic count_unknown(string when);
    logic [9:0] outputs;
    int         bits;
    outputs = {done, cmp_en, swap, smp, det_en, code};
    bits    = $countbits(outputs, 1'bx, 1'bz);
    samples++;
    if (bits > 0) begin
      unknown_outputs += bits;
      $display("  UNKNOWN %s at %.1f ns: done cmp_en swap smp det_en code = %b", when,
               $realtime, outputs);
    end
  endtask

  // Flops power up unknown and q is kept at x or z throughout, so only the
  // reset can make the outputs known.
  initial begin
    repeat (3) @(negedge clk);
    #3 rst_n = 1'b0;
    #1 count_unknown("reset asserted");
    repeat (RESET_CYCLES) begin
      @(posedge clk) #1 count_unknown("in reset after edge");
      @(negedge clk) count_unknown("in reset");
    end

    #4 rst_n = 1'b1;
    repeat (RUN_CYCLES) begin
      @(posedge clk) #1 count_unknown("after edge");
      @(negedge clk) q = q === 1'bx ? 1'bz : 1'bx;
      count_unknown("mid cycle");
    end

    $display("reset: %0d samples of 10 output bits", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
