module lovsa_capture
  import lovsa_pkg::*;
(
  input  logic        clock,
  input  logic        reset_n,
  input  logic [7:0]  gray_rise,
  input  logic [7:0]  gray_fall,
  input  logic [3:0]  stage,
  input  logic [3:1]  stage_copy,
  output logic [15:0] ring_count,
  output logic [7:0]  cycle_count
);

  // two flip-flops, taken together
  logic [22:0] sample, held;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      sample <= '0;
      held   <= '0;
    end else begin
      sample <= {gray_rise, gray_fall, stage_copy, stage};
      held   <= sample;
    end

  logic [7:0]  held_rise, held_fall, wraps;
  logic [3:1]  held_copy;
  logic [3:0]  held_stage, low_bits;
  logic [11:0] decoded, advance;
  logic [15:0] raw_count, raw_reg;
  logic [7:0]  count_reg;

  assign {held_rise, held_fall, held_copy, held_stage} = held;

  // While bit k-1 reads low, stage k may still wait for its carry, so its copy from the last rising
  // edge of stage k-1 is read instead. A stale stage 0 then goes with stale higher bits, which keeps
  // the low bits one consistent count.
  assign low_bits[0] = held_stage[0];
  for (genvar k = 1; k < 4; k++) begin : decode
    assign low_bits[k] = low_bits[k - 1] ? held_stage[k] : held_copy[k];
  end

  // The decoded bit 3 picks the Gray count that has settled. While it is high the falling-edge count
  // last moved half an f/16 period ago, and while it is low the rising-edge count did. The raw
  // stage 3 is not used, because it can still wait for its carry after the count has wrapped.
  assign wraps   = low_bits[3] ? gray_to_binary(held_fall) : gray_to_binary(held_rise);
  assign decoded = {wraps, low_bits};

  // extend to 16 bits
  assign advance    = decoded - raw_reg[11:0];
  assign raw_count  = raw_reg + {4'd0, advance};
  assign ring_count = raw_reg;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      raw_reg     <= '0;
      count_reg   <= '0;
      cycle_count <= '0;
    end else begin
      raw_reg     <= raw_count;
      count_reg   <= ring_count[7:0];
      cycle_count <= ring_count[7:0] - count_reg;
    end

endmodule
