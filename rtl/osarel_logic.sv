// Search logic of the IP as the flow hardens it.
`timescale 1ns / 1ps

module osarel_logic (
  input  logic       clk,
  input  logic       rst_n,   // asynchronous, from outside the IP
  // q takes no synchroniser. The comparator is fired by cmp_en and read one
  // whole cycle later, so q has settled at the sampling edge and is not an
  // asynchronous crossing.
  input  logic       q,
  output logic [4:0] code,
  output logic       det_en,
  output logic       smp,
  output logic       swap,
  output logic       cmp_en,
  output logic       done
);

  logic rst_sync_n;

  reset_synchroniser synchroniser (
    .clk,
    .rst_n,
    .rst_sync_n
  );

  peak_search search (
    .clk,
    .rst_n(rst_sync_n),
    .q,
    .code,
    .det_en,
    .smp,
    .swap,
    .cmp_en,
    .done
  );

endmodule
