// Asserts the search's reset at once and releases it on the second clock edge.
`timescale 1ns / 1ps

module reset_synchroniser (
  input  logic clk,
  input  logic rst_n,       // asynchronous
  output logic rst_sync_n
);

  logic first;

  // rst_n can rise close to an edge and leave the first flop metastable. The
  // second flop still holds its low level through that edge, so the search
  // only leaves reset one cycle later, from a settled value.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first      <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      first      <= 1'b1;
      rst_sync_n <= first;
    end
  end

endmodule
