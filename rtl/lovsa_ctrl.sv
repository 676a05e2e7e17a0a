module lovsa_ctrl
  import lovsa_pkg::*;
#(
  parameter int unsigned FCODE_LOW    = 85,
  parameter int unsigned FCODE_HIGH   = 426,
  parameter int unsigned FCODE_MID    = 256,
  parameter int unsigned FCODE_MIN    = 57,
  parameter int unsigned FCODE_MAX    = 455,
  parameter int unsigned TRIM_PRODUCT = 13300,
  parameter int unsigned TRIM_MIN     = 33,
  parameter int unsigned TRIM_MAX     = 255
) (
  input  logic        refclk,
  input  logic        rst_n,
  input  logic [3:0]  stage,
  input  logic [3:1]  stage_copy,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  input  logic        reg_re,
  output logic [15:0] reg_rdata,
  output logic [5:0]  band,
  output logic [7:0]  trim,
  output logic [8:0]  fcode,
  output logic        tune_force,
  output logic        pump_en,
  output logic        lock,
  output logic [7:0]  cycle_count
);

  logic       ref_reset_n, prescaler_reset_n;
  logic [7:0] gray_rise, gray_fall;
  logic       missing, ref_lost;
  logic [15:0] ring_count;

  logic       enable, manual, relock_request, n_accepted;
  logic [5:0] ndiv, manual_band;
  logic [7:0] manual_trim, count_error;
  logic       lol_event, unreachable_event;

  state_t     state;
  logic       trim_valid;

  // read only by the assertions that the model binds to this module
  /* verilator lint_off UNUSEDSIGNAL */
  logic       handover_go, cond_prescaler_ok, cond_ring_ok, relock_keep_trim;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [5:0] sequence_band;
  logic [7:0] sequence_trim;
  logic [8:0] sequence_fcode;
  logic [12:0] speed;
  logic [7:0]  kpd_scale, sequence_code;
  // the low six bits are the rounded-off fraction
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] scaled_code;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [9:0]  scaled_whole;
  logic       sequence_force, sequence_pump, sequence_lock;

  // resets, the prescaler domain released on a falling edge so that both Gray counters start in step
  lovsa_reset_sync ref_reset (
    .clock  (refclk),
    .rst_n  (rst_n),
    .reset_n(ref_reset_n)
  );

  lovsa_reset_sync #(.FALLING_EDGE(1'b1)) prescaler_reset (
    .clock  (stage[3]),
    .rst_n  (rst_n),
    .reset_n(prescaler_reset_n)
  );

  // prescaler domain
  lovsa_gray_counters gray_counters (
    .stage3   (stage[3]),
    .reset_n  (prescaler_reset_n),
    .gray_rise(gray_rise),
    .gray_fall(gray_fall)
  );

  lovsa_watchdog watchdog (
    .refclk     (refclk),
    .ref_reset_n(ref_reset_n),
    .stage3     (stage[3]),
    .reset_n    (prescaler_reset_n),
    .missing    (missing)
  );

  // reference domain
  lovsa_lost_sync lost_sync (
    .clock  (refclk),
    .reset_n(ref_reset_n),
    .set    (missing),
    .lost   (ref_lost)
  );

  lovsa_capture capture (
    .clock      (refclk),
    .reset_n    (ref_reset_n),
    .gray_rise  (gray_rise),
    .gray_fall  (gray_fall),
    .stage      (stage),
    .stage_copy (stage_copy),
    .ring_count (ring_count),
    .cycle_count(cycle_count)
  );

  lovsa_sequencer #(
    .FCODE_LOW   (FCODE_LOW),
    .FCODE_HIGH  (FCODE_HIGH),
    .FCODE_MID   (FCODE_MID),
    .FCODE_MIN   (FCODE_MIN),
    .FCODE_MAX   (FCODE_MAX),
    .TRIM_PRODUCT(TRIM_PRODUCT),
    .TRIM_MIN    (TRIM_MIN),
    .TRIM_MAX    (TRIM_MAX)
  ) sequencer (
    .clock            (refclk),
    .reset_n          (ref_reset_n),
    .run              (enable && !manual),
    .ndiv             (ndiv),
    .n_accepted       (n_accepted),
    .relock_request   (relock_request),
    .ref_lost         (ref_lost),
    .ring_count       (ring_count),
    .state            (state),
    .band             (sequence_band),
    .trim             (sequence_trim),
    .fcode            (sequence_fcode),
    .tune_force       (sequence_force),
    .pump_en          (sequence_pump),
    .lock             (sequence_lock),
    .trim_valid       (trim_valid),
    .handover_go      (handover_go),
    .cond_prescaler_ok(cond_prescaler_ok),
    .cond_ring_ok     (cond_ring_ok),
    .relock_keep_trim (relock_keep_trim),
    .lol_event        (lol_event),
    .unreachable_event(unreachable_event),
    .count_error      (count_error),
    .speed            (speed)
  );

  // The pump code is the K_VCO trim scaled by the detector-gain table, which the ring's speed index
  // and N address. The sequencer keeps the trim unscaled, since its handover slopes come from it.
  lovsa_kpd_table kpd_table (
    .speed(speed),
    .ndiv (ndiv),
    .scale(kpd_scale)
  );

  assign scaled_code   = sequence_trim * kpd_scale + 16'd32;
  assign scaled_whole  = scaled_code[15:6];
  // until a trim is valid the code stays at its reset value
  assign sequence_code = !trim_valid ? sequence_trim :
                         scaled_whole > 10'd255 ? 8'd255 : scaled_whole[7:0];

  lovsa_regs regs (
    .clock            (refclk),
    .reset_n          (ref_reset_n),
    .reg_addr         (reg_addr),
    .reg_wdata        (reg_wdata),
    .reg_we           (reg_we),
    .reg_re           (reg_re),
    .reg_rdata        (reg_rdata),
    .enable           (enable),
    .manual           (manual),
    .relock_request   (relock_request),
    .ndiv             (ndiv),
    .n_accepted       (n_accepted),
    .manual_band      (manual_band),
    .manual_trim      (manual_trim),
    .lock             (lock),
    .trim_valid       (trim_valid),
    .ref_lost         (ref_lost),
    .lol_event        (lol_event),
    .unreachable_event(unreachable_event),
    .state            (state),
    .band             (band),
    .trim             (trim),
    .count_error      (count_error)
  );

  // outputs, with the reference-loss gate acting while the reference clock is stopped
  assign band       = manual ? manual_band : sequence_band;
  assign trim       = manual ? manual_trim : sequence_code;
  assign fcode      = manual ? 9'(FCODE_MID) : sequence_fcode;
  assign tune_force = !manual && sequence_force;
  assign pump_en    = (manual ? enable : sequence_pump) && !ref_lost;
  assign lock       = sequence_lock && !ref_lost;

endmodule
