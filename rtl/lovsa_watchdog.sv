module lovsa_watchdog
  import lovsa_pkg::*;
(
  input  logic refclk,
  input  logic ref_reset_n,
  input  logic stage3,
  input  logic reset_n,
  output logic missing
);

  // reference side
  logic toggle;

  always_ff @(posedge refclk or negedge ref_reset_n)
    if (!ref_reset_n) toggle <= 1'b0;
    else              toggle <= ~toggle;

  // Two copies watch the toggle, one clocked on each edge of stage3, so the first sampling edge after
  // the last reference edge is at most half an f/16 period away. Each copy takes its first
  // synchroniser flip-flop on the opposite edge, which leaves half a period to resolve, and flags
  // after QUIET_EDGES of its own edges without a toggle. Either copy flags. A copy counts only once
  // it has seen a toggle after reset, because the reference domain leaves reset later.
  logic meta_rise, sync_rise, seen_rise, armed_rise;
  logic meta_fall, sync_fall, seen_fall, armed_fall;
  logic [QUIET_EDGES-1:0] quiet_rise, quiet_fall;

  // copy on rising edges
  always_ff @(negedge stage3 or negedge reset_n)
    if (!reset_n) meta_rise <= 1'b0;
    else          meta_rise <= toggle;

  always_ff @(posedge stage3 or negedge reset_n)
    if (!reset_n) begin
      sync_rise  <= 1'b0;
      seen_rise  <= 1'b0;
      armed_rise <= 1'b0;
      quiet_rise <= '0;
    end else begin
      sync_rise  <= meta_rise;
      seen_rise  <= sync_rise;
      if (sync_rise != seen_rise) begin
        armed_rise <= 1'b1;
        quiet_rise <= '0;
      end else if (armed_rise) begin
        quiet_rise <= {quiet_rise[QUIET_EDGES-2:0], 1'b1};
      end
    end

  // copy on falling edges
  always_ff @(posedge stage3 or negedge reset_n)
    if (!reset_n) meta_fall <= 1'b0;
    else          meta_fall <= toggle;

  always_ff @(negedge stage3 or negedge reset_n)
    if (!reset_n) begin
      sync_fall  <= 1'b0;
      seen_fall  <= 1'b0;
      armed_fall <= 1'b0;
      quiet_fall <= '0;
    end else begin
      sync_fall  <= meta_fall;
      seen_fall  <= sync_fall;
      if (sync_fall != seen_fall) begin
        armed_fall <= 1'b1;
        quiet_fall <= '0;
      end else if (armed_fall) begin
        quiet_fall <= {quiet_fall[QUIET_EDGES-2:0], 1'b1};
      end
    end

  // the two flags change on opposite edges, so their sum cannot glitch
  assign missing = quiet_rise[QUIET_EDGES-1] | quiet_fall[QUIET_EDGES-1];

endmodule
