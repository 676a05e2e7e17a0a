module lovsa_regs
  import lovsa_pkg::*;
(
  input  logic        clock,
  input  logic        reset_n,

  // port
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  input  logic        reg_re,
  output logic [15:0] reg_rdata,

  // control
  output logic        enable,
  output logic        manual,
  output logic        relock_request,
  output logic [5:0]  ndiv,
  output logic        n_accepted,
  output logic [5:0]  manual_band,
  output logic [7:0]  manual_trim,

  // status
  input  logic        lock,
  input  logic        trim_valid,
  input  logic        ref_lost,
  input  logic        lol_event,
  input  logic        unreachable_event,
  input  logic [2:0]  state,
  input  logic [5:0]  band,
  input  logic [7:0]  trim,
  input  logic [7:0]  count_error
);

  logic lol_seen, ref_lost_seen, unreachable_seen, bad_n_seen;
  logic n_in_range, status_read;

  assign n_in_range  = reg_wdata >= 16'(N_MIN) && reg_wdata <= 16'(N_MAX);
  assign status_read = reg_re && reg_addr == ADDR_STATUS;

  // writes
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      enable         <= 1'b0;
      manual         <= 1'b0;
      relock_request <= 1'b0;
      ndiv           <= N_RESET;
      n_accepted     <= 1'b0;
      manual_band    <= BAND_START;
      manual_trim    <= TRIM_RESET;
    end else begin
      relock_request <= 1'b0;
      n_accepted     <= 1'b0;
      if (reg_we)
        case (reg_addr)
          ADDR_CTRL: begin
            enable         <= reg_wdata[0];
            relock_request <= reg_wdata[1];
            manual         <= reg_wdata[2];
          end
          ADDR_NDIV:
            if (n_in_range) begin
              ndiv       <= reg_wdata[5:0];
              n_accepted <= 1'b1;
            end
          ADDR_BAND: manual_band <= reg_wdata[5:0];
          ADDR_TRIM: manual_trim <= reg_wdata[7:0];
          default: ;
        endcase
    end

  // sticky status, a new event wins over the clear of the same cycle
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      lol_seen         <= 1'b0;
      ref_lost_seen    <= 1'b0;
      unreachable_seen <= 1'b0;
      bad_n_seen       <= 1'b0;
    end else begin
      lol_seen         <= (lol_seen && !status_read) || lol_event;
      ref_lost_seen    <= (ref_lost_seen && !status_read) || ref_lost;
      unreachable_seen <= (unreachable_seen && !status_read) || unreachable_event;
      bad_n_seen       <= (bad_n_seen && !status_read) || (reg_we && reg_addr == ADDR_NDIV && !n_in_range);
    end

  // reads
  always_comb
    case (reg_addr)
      ADDR_CTRL:   reg_rdata = {13'd0, manual, 1'b0, enable};
      ADDR_NDIV:   reg_rdata = {10'd0, ndiv};
      ADDR_BAND:   reg_rdata = {10'd0, band};
      ADDR_TRIM:   reg_rdata = {8'd0, trim};
      ADDR_STATUS: reg_rdata = {7'd0, state, trim_valid, bad_n_seen, unreachable_seen, ref_lost_seen,
                                lol_seen, lock};
      ADDR_COUNT:  reg_rdata = {8'd0, count_error};
      default:     reg_rdata = 16'd0;
    endcase

endmodule
