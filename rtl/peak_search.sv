// Searches the 32 tuning codes for the highest detector level.
`timescale 1ns / 1ps

module peak_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       q,
  output logic [4:0] code,
  output logic       det_en,
  output logic       smp,
  output logic       swap,
  output logic       cmp_en,
  output logic       done
);

  localparam int TRACK_CYCLES = 20;
  localparam int SAMPLE_CYCLES = 2;
  localparam logic [4:0] RESET_CODE = 5'd16;
  localparam logic [4:0] LAST_CODE = 5'd31;

  typedef enum logic [3:0] {
    START,
    TRACK,
    SET,
    COMPARE_A,
    SETTLE_A,
    SWAP,
    COMPARE_B,
    SETTLE_B,
    SAMPLE,
    RELEASE,
    FINISH
  } state_t;

  state_t     state;
  logic [4:0] count;
  logic [4:0] best;
  logic       straight;  // q of the compare with swap low
  logic       crossed;   // q of the compare with swap high

  // NEXT CODE
  // After the last code the best one is applied and the search ends.
  task automatic move_on();
    if (code == LAST_CODE) begin
      state  <= FINISH;
      code   <= best;
      det_en <= 1'b0;
      swap   <= 1'b0;
      done   <= 1'b1;
    end else begin
      state <= SET;
      code  <= code + 5'd1;
    end
  endtask

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= START;
      count  <= '0;
      best   <= '0;
      straight <= 1'b0;
      crossed  <= 1'b0;
      code   <= RESET_CODE;
      det_en <= 1'b0;
      smp    <= 1'b0;
      swap   <= 1'b0;
      cmp_en <= 1'b0;
      done   <= 1'b0;
    end else begin
      case (state)
        // Code 0 is tracked straight from reset. smp rises on the same edge
        // as the code because nothing is held yet.
        START: begin
          state  <= TRACK;
          count  <= '0;
          code   <= '0;
          best   <= '0;
          det_en <= 1'b1;
          smp    <= 1'b1;
        end

        TRACK: begin
          count <= count + 5'd1;
          if (count == 5'(TRACK_CYCLES - 1)) begin
            state <= RELEASE;
            smp   <= 1'b0;
          end
        end

        SET: begin
          state  <= COMPARE_A;
          cmp_en <= 1'b1;
        end

        COMPARE_A: begin
          state  <= SETTLE_A;
          cmp_en <= 1'b0;
          if (swap) crossed <= q;
          else straight <= q;
        end

        // The latch's reset kicks env and hold. swap moves one cycle later,
        // once both have settled, so that the swap network does not carry a
        // kicked level from env onto hold. Each swap also shares the input
        // charge of env onto hold, so swap changes once a code and the next
        // code compares in the other order.
        SETTLE_A: begin
          state <= SWAP;
          swap  <= !swap;
        end

        SWAP: begin
          state  <= COMPARE_B;
          cmp_en <= 1'b1;
        end

        COMPARE_B: begin
          state  <= SETTLE_B;
          cmp_en <= 1'b0;
          if (swap) crossed <= q;
          else straight <= q;
        end

        // Keep only a code that wins both compares. A code that loses moves
        // on at once, since nothing is sampled.
        SETTLE_B: begin
          if (straight && !crossed) begin
            state <= SAMPLE;
            count <= '0;
            best  <= code;
            smp   <= 1'b1;
          end else begin
            move_on();
          end
        end

        // Two cycles, so that the follower recharges env and hold after a
        // 1 dB step at the slow, cold corner too.
        SAMPLE: begin
          count <= count + 5'd1;
          if (count == 5'(SAMPLE_CYCLES - 1)) begin
            state <= RELEASE;
            smp   <= 1'b0;
          end
        end

        // smp falls one edge before the code moves
        RELEASE: move_on();

        FINISH: state <= FINISH;

        default: state <= START;
      endcase
    end
  end

endmodule
