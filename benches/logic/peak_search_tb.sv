`timescale 1ns / 1ps

module peak_search_tb;

  localparam real PERIOD = 20.0;
  localparam int TRACK_CYCLES = 20;
  localparam int SAMPLE_CYCLES = 2;
  localparam int HOLD_CYCLES = 20;   // checked after done
  localparam int MESSAGE_LIMIT = 8;  // printed per case
  localparam real MV = 1.0e-3;
  localparam real BASE = 0.55;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       q;
  logic [4:0] code;
  logic       det_en;
  logic       smp;
  logic       swap;
  logic       cmp_en;
  logic       done;

  int    failures = 0;
  int    cycle;
  int    case_failures;
  string case_name;

  peak_search dut (.*);

  detector_model model (
    .code,
    .det_en,
    .smp,
    .swap,
    .cmp_en,
    .q
  );

  always #(PERIOD / 2) clk = ~clk;

  // REPORTING
  function automatic void fail(string message);
    failures++;
    case_failures++;
    if (case_failures <= MESSAGE_LIMIT)
      $display("  FAIL %s at %.1f ns: %s", case_name, $realtime, message);
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // EDGE ORDER
  // Old values are read in the active region of the clock edge, before the
  // DUT's nonblocking updates land. Only the first edge after reset may move
  // smp together with the code. smp may rise with swap, since hold then tracks
  // env for a whole cycle, but must not fall with it: a swap edge would land
  // its charge on hold as the hold freezes.
  logic [4:0] old_code;
  logic       old_smp;
  logic       old_swap;
  logic       old_det_en;
  logic       old_done;

  always @(posedge clk) begin
    old_code   = code;
    old_smp    = smp;
    old_swap   = swap;
    old_det_en = det_en;
    old_done   = done;
    #1;
    if (rst_n && smp !== old_smp && !(old_det_en === 1'b0 && old_done === 1'b0)) begin
      if (code !== old_code) fail("smp moved on a code edge");
      if (swap !== old_swap && smp === 1'b0) fail("smp fell on a swap edge");
    end
  end

  // PROFILES
  function automatic void load_sharp(int peak, real height, real slope);
    for (int index = 0; index < 32; index++)
      model.level[index] = BASE + height - slope * (index > peak ? index - peak : peak - index);
  endfunction

  function automatic void load_tail(int peak, real rise, real fall);
    for (int index = 0; index < 32; index++)
      model.level[index] = index <= peak ? BASE + rise * index
                                         : BASE + rise * peak - fall * (index - peak);
  endfunction

  // Plateau on codes 14 to 18, spread over 0.2 mV, with 2 mV steps outside.
  function automatic void load_flat();
    for (int index = 0; index < 32; index++) begin
      if (index < 14) model.level[index] = BASE + 20.0 * MV - 2.0 * MV * (14 - index);
      else if (index > 18) model.level[index] = BASE + 20.0 * MV - 2.0 * MV * (index - 18);
    end
    model.level[14] = BASE + 19.80 * MV;
    model.level[15] = BASE + 19.90 * MV;
    model.level[16] = BASE + 20.00 * MV;
    model.level[17] = BASE + 19.85 * MV;
    model.level[18] = BASE + 19.95 * MV;
  endfunction

  // PER-CYCLE EXPECTATION
  task automatic check_reset_values(string when);
    if (code !== 5'd16 || det_en !== 1'b0 || smp !== 1'b0 || swap !== 1'b0 ||
        cmp_en !== 1'b0 || done !== 1'b0)
      fail($sformatf("%s: outputs code=%0d det_en=%b smp=%b swap=%b cmp_en=%b done=%b",
                     when, code, det_en, smp, swap, cmp_en, done));
  endtask

  task automatic expect_outputs(int cycle, logic [4:0] want_code, logic want_det_en,
                                logic want_smp, logic want_swap, logic want_cmp_en,
                                logic want_done);
    if (code !== want_code) fail($sformatf("cycle %0d code %0d, expected %0d", cycle, code, want_code));
    if (det_en !== want_det_en) fail($sformatf("cycle %0d det_en %b", cycle, det_en));
    if (smp !== want_smp) fail($sformatf("cycle %0d smp %b, expected %b", cycle, smp, want_smp));
    if (swap !== want_swap) fail($sformatf("cycle %0d swap %b", cycle, swap));
    if (cmp_en !== want_cmp_en) fail($sformatf("cycle %0d cmp_en %b", cycle, cmp_en));
    if (done !== want_done) fail($sformatf("cycle %0d done %b", cycle, done));
  endtask

  // one clock, its outputs checked at the falling edge
  task automatic next_cycle(logic [4:0] want_code, logic want_det_en, logic want_smp,
                            logic want_swap, logic want_cmp_en, logic want_done);
    @(negedge clk);
    expect_outputs(cycle, want_code, want_det_en, want_smp, want_swap, want_cmp_en, want_done);
    cycle++;
  endtask

  // A code wins when its level beats the held level by more than the offset
  // magnitude, whatever the offset sign.
  function automatic bit wins(int candidate);
    return model.level[candidate] - model.hold > magnitude(model.offset);
  endfunction

  // CASE
  task automatic run_case(string name, real offset_mv, real bias_mv, bit exact);
    int   best = 0;
    int   chosen;
    bit   first;
    bit   keep = 1'b0;
    real  tolerance;

    case_name       = name;
    case_failures   = 0;
    model.offset    = offset_mv * MV;
    model.hold_bias = bias_mv * MV;
    model.hold      = model.START_LEVEL;
    for (int index = 1; index < 32; index++)
      if (model.level[index] > model.level[best]) best = index;
    tolerance = magnitude(model.offset) + magnitude(model.hold_bias);

    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    check_reset_values("in reset");
    rst_n = 1'b1;

    // Code 0 is tracked, then released. Each later code runs SET, COMPARE_A,
    // SETTLE_A, SWAP, COMPARE_B and SETTLE_B; a kept code adds its sample
    // cycles and RELEASE, and a lost one moves on after SETTLE_B. swap changes
    // once a code, on the edge that ends SETTLE_A, so odd codes compare
    // straight first and even codes swapped first.
    cycle = 0;
    repeat (TRACK_CYCLES) next_cycle(5'd0, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0);
    next_cycle(5'd0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0);
    for (int current = 1; current < 32; current++) begin
      first = current % 2 == 0;
      for (int phase = 0; phase < 6; phase++)
        next_cycle(5'(current), 1'b1, 1'b0, phase >= 3 ? !first : first, phase == 1 || phase == 4,
                   1'b0);
      keep = wins(current);
      if (keep) begin
        repeat (SAMPLE_CYCLES) next_cycle(5'(current), 1'b1, 1'b1, !first, 1'b0, 1'b0);
        next_cycle(5'(current), 1'b1, 1'b0, !first, 1'b0, 1'b0);
      end
    end
    @(negedge clk);
    chosen = code;
    repeat (HOLD_CYCLES) begin
      expect_outputs(cycle, 5'(chosen), 1'b0, 1'b0, 1'b0, 1'b0, 1'b1);
      cycle++;
      @(negedge clk);
    end

    if (exact && chosen != best)
      fail($sformatf("chose code %0d, best is %0d", chosen, best));
    if (model.level[chosen] < model.level[best] - tolerance)
      fail($sformatf("chose code %0d at %.3f mV below code %0d, dead zone %.3f mV", chosen,
                     (model.level[best] - model.level[chosen]) / MV, best, tolerance / MV));
    $display("case %s: offset %.2f mV, hold bias %.2f mV, chose %0d, best %0d, failures %0d",
             name, offset_mv, bias_mv, chosen, best, case_failures);
  endtask

  // Reset asserted between clock edges must clear every output at once.
  task automatic run_reset_mid_search();
    case_name     = "reset_mid_search";
    case_failures = 0;
    load_sharp(5, 20.0 * MV, 3.0 * MV);
    model.offset    = 1.55 * MV;
    model.hold_bias = 0.0;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (TRACK_CYCLES + 40) @(negedge clk);
    #3 rst_n = 1'b0;
    #1 check_reset_values("after asynchronous reset");
    repeat (2) @(negedge clk);
    check_reset_values("held in reset");
    $display("case %s: failures %0d", case_name, case_failures);
  endtask

  // CASES
  initial begin
    load_sharp(13, 24.0 * MV, 4.0 * MV);
    run_case("sharp_middle_positive", 1.55, 0.33, 1'b1);
    run_case("sharp_middle_negative", -1.55, -0.33, 1'b1);

    load_tail(9, 3.0 * MV, 1.0 * MV);
    run_case("slow_tail_negative", -2.05, 0.0, 1'b1);
    run_case("slow_tail_positive", 2.05, 0.33, 1'b1);

    load_flat();
    run_case("flat_positive", 1.55, 0.33, 1'b0);
    run_case("flat_negative", -1.55, -0.33, 1'b0);
    run_case("flat_negative_high_bias", -1.55, 0.62, 1'b0);

    load_tail(0, 0.0, 2.0 * MV);
    run_case("edge_low_positive", 1.55, 0.33, 1'b1);
    load_tail(0, 0.0, 1.0 * MV);
    run_case("edge_low_negative", -2.05, -0.33, 1'b1);

    load_tail(31, 2.0 * MV, 0.0);
    run_case("edge_high_positive", 1.55, 0.33, 1'b1);
    run_case("edge_high_negative", -1.55, -0.33, 1'b1);

    run_reset_mid_search();

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
