// Packs the hardened search logic into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

// Bit order of both vectors, most significant bit first, so every d_cosim
// node list follows the same order:
//
// | vector | bits | signals                                    |
// |--------|------|--------------------------------------------|
// | in     | 2:0  | q, rst_n, clk                              |
// | out    | 9:0  | done, cmp_en, swap, smp, det_en, code[4:0] |
module peak_search_cosim (
  input  logic [2:0] in,
  output logic [9:0] out
);

  osarel_logic search_logic (
    .clk   (in[0]),
    .rst_n (in[1]),
    .q     (in[2]),
    .code  (out[4:0]),
    .det_en(out[5]),
    .smp   (out[6]),
    .swap  (out[7]),
    .cmp_en(out[8]),
    .done  (out[9])
  );

endmodule
