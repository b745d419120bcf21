`timescale 1ns / 1ps

module osarel_logic_reset_tb;

  localparam real PERIOD = 20.0;
  localparam int RESET_CYCLES = 4;
  localparam int RUN_CYCLES = 40;     // past release, into the compares of code 1 and 2
  localparam int SYNC_EDGES = 2;      // edges that the synchroniser holds the search in reset
  localparam logic [4:0] RESET_CODE = 5'd16;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       q = 1'bx;
  logic [4:0] code;
  logic       det_en;
  logic       smp;
  logic       swap;
  logic       cmp_en;
  logic       done;

  int failures = 0;
  int unknown_outputs = 0;
  int samples = 0;

  osarel_logic dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // CHECKS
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

  task automatic expect_outputs(string when, logic [4:0] want_code, logic want_det_en,
                                logic want_smp);
    count_unknown(when);
    if (code !== want_code || det_en !== want_det_en || smp !== want_smp || swap !== 1'b0 ||
        cmp_en !== 1'b0 || done !== 1'b0) begin
      failures++;
      $display("  FAIL %s at %.1f ns: code=%0d det_en=%b smp=%b swap=%b cmp_en=%b done=%b", when,
               $realtime, code, det_en, smp, swap, cmp_en, done);
    end
  endtask

  task automatic expect_reset(string when);
    expect_outputs(when, RESET_CODE, 1'b0, 1'b0);
  endtask

  // RELEASE
  // rst_n has just risen. The outputs keep their reset values through the
  // synchroniser's edges, up to 1 ns before the next one, and tracking of
  // code 0 starts on that next edge.
  task automatic expect_release(string when);
    repeat (SYNC_EDGES) @(posedge clk) #1 expect_reset({when, ", synchroniser edge"});
    #(PERIOD - 2.0) expect_reset({when, ", before the first step"});
    @(posedge clk) #1 expect_outputs({when, ", first step"}, 5'd0, 1'b1, 1'b1);
  endtask

  task automatic run_search();
    repeat (RUN_CYCLES) begin
      @(posedge clk) #1 count_unknown("after edge");
      @(negedge clk) q = q === 1'bx ? 1'bz : 1'bx;
      count_unknown("mid cycle");
    end
  endtask

  // Reset asserted between edges must clear every output at once.
  task automatic assert_reset(real delay);
    @(negedge clk) #(delay) rst_n = 1'b0;
    #1 expect_reset("asserted between edges");
  endtask

  // CASES
  // Flops power up unknown and q is kept at x or z throughout, so only the
  // reset can make the outputs known.
  initial begin
    repeat (3) @(negedge clk);
    assert_reset(3.0);
    repeat (RESET_CYCLES) begin
      @(posedge clk) #1 expect_reset("in reset after edge");
      @(negedge clk) expect_reset("in reset");
    end

    @(posedge clk) #1 rst_n = 1'b1;
    expect_release("released 1 ns after an edge");
    run_search();

    assert_reset(7.0);
    repeat (2) @(posedge clk);
    #(PERIOD - 1.0) rst_n = 1'b1;
    expect_release("released 1 ns before an edge");
    run_search();

    // a 2 ns pulse in the middle of the search
    assert_reset(3.0);
    #1 rst_n = 1'b1;
    expect_release("released after a short pulse");
    run_search();

    $display("reset: %0d samples of 10 output bits", samples);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
