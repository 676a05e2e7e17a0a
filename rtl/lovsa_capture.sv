module lovsa_capture
  import lovsa_pkg::*;
(
  input  logic        clock,
  input  logic        reset_n,
  input  logic [7:0]  gray_rise,
  input  logic [7:0]  gray_fall,
  input  logic [3:0]  stage,
  output logic [15:0] ring_count,
  output logic [7:0]  cycle_count
);

  // two flip-flops, taken together
  logic [19:0] sample, held;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      sample <= '0;
      held   <= '0;
    end else begin
      sample <= {gray_rise, gray_fall, stage};
      held   <= sample;
    end

  // While stage3 is high the falling-edge counter last moved half an f/16 period ago, and while it
  // is low the rising-edge counter did, so the settled one is read.
  logic [7:0]  held_rise, held_fall, wraps;
  logic [3:0]  held_stage;
  logic [11:0] decoded, advance, raw_delta, jump;
  logic [15:0] raw_count, raw_reg;
  logic [7:0]  count_reg;
  logic [3:0]  ripple_error;

  assign {held_rise, held_fall, held_stage} = held;
  assign wraps   = held_stage[3] ? gray_to_binary(held_fall) : gray_to_binary(held_rise);
  assign decoded = {wraps, held_stage};

  // extend to 16 bits
  assign advance   = decoded - raw_reg[11:0];
  assign raw_count = raw_reg + {4'd0, advance};

  // A capture taken while the higher stage bits still ripple reads 2, 4 or 8 cycles low, and the
  // good one after it then shows a jump of about twice that between neighbouring deltas, which a
  // true frequency cannot make. The previous capture is corrected by the power of two nearest half
  // the jump, a tie rounding down.
  assign jump = advance - raw_delta;

  always_comb
    if ($signed(jump) >= 12'sd13)     ripple_error = 4'd8;
    else if ($signed(jump) >= 12'sd7) ripple_error = 4'd4;
    else if ($signed(jump) >= 12'sd3) ripple_error = 4'd2;
    else                              ripple_error = 4'd0;

  // two stale captures in a row are not corrected exactly
  assign ring_count = raw_reg + {12'd0, ripple_error};

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      raw_reg     <= '0;
      raw_delta   <= '0;
      count_reg   <= '0;
      cycle_count <= '0;
    end else begin
      raw_reg     <= raw_count;
      raw_delta   <= advance;
      count_reg   <= ring_count[7:0];
      cycle_count <= ring_count[7:0] - count_reg;
    end

endmodule
