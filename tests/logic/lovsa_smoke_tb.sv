`timescale 1ps / 1fs

module lovsa_smoke_tb;
  import lovsa_pkg::*;

  // ideal ring: f = f0 + step*band + kv*(vtune - 0.325), counts on a grid of 250 MHz / 256
  localparam real REF_HALF_PS = 2000.0;
  localparam real UNIT_HZ = 250.0e6 / 256.0;
  real stage_delay_base_ps = 3.0;
  real stage_delay_ps;
  initial begin
    $timeformat(-12, 0, "", 0);
    void'($value$plusargs("stage_delay_ps=%f", stage_delay_base_ps));
    stage_delay_ps = stage_delay_base_ps;
  end

  function automatic real vforce_of(input int code);
    return 0.10 + 0.45 * code / 511.0;
  endfunction

  // 8082 and 8220 grid units at the two trim codes of band 37, 82 units a band
  real kv_hz_per_v, step_hz, f0_hz;
  initial begin
    kv_hz_per_v = 138.0 * UNIT_HZ / (vforce_of(426) - vforce_of(85));
    step_hz     = 82.0 * UNIT_HZ;
    f0_hz       = 8082.0 * UNIT_HZ - 37.0 * step_hz - kv_hz_per_v * (vforce_of(85) - 0.325);
  end

  // Concave stand-in for the fine path, 1.4 GHz/V at 0.178 V and saturating toward the top of the
  // range, 157 MHz from 0.178 to 0.469 V and zero at mid-range like the linear one
  localparam real CONCAVE_VOLTS = 0.124;
  localparam real CONCAVE_SPAN_HZ = 217.6e6;
  bit concave = 1'b0;

  function automatic real fine_hz(input real v);
    if (!concave) return kv_hz_per_v * (v - 0.325);
    return CONCAVE_SPAN_HZ * ($exp(-(0.325 - 0.15) / CONCAVE_VOLTS) - $exp(-(v - 0.15) / CONCAVE_VOLTS));
  endfunction

  // expected results, worked by hand from the figures above
  localparam int BAND_32 = 37;
  localparam int BAND_24 = 12;
  localparam int BAND_28 = 25;
  // At N = 24 the target (6144) lies 43 units above band 12's mid-range (6101) and 39 below band 13's
  // (6183), against half a band step of 41, so a cold start ends in band 13, and the 64-cycle search
  // counts decide whether a relock starts in band 12 or in the nearer band 13; either is right. At N = 32
  // the target (8192) lies 41 units from the mid-ranges of bands 37 and 38, so either is right there.
  localparam int TRIM_EXPECTED = 128;   // round(13300*341/(256*138))
  localparam int CODE_32 = 357;         // 85 + round((8192 - 8082)*341/138)
  localparam int CODE_32_UP = 154;      // 85 + round((8192 - 8164)*341/138), band 38
  localparam int CODE_24 = 159;         // 85 + round((6144 - 6114)*341/138), band 13
  localparam int CODE_28 = 258;         // 85 + round((7168 - 7098)*341/138)
  localparam int TRIM_CONCAVE = 107;    // round(13300*341/(256*166)), 162.2 MHz between the trim points
  localparam int COUNTS_CONCAVE = 8;

  logic        refclk = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  stage;
  logic [3:1]  stage_copy;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;
  logic        reg_re = 1'b0;
  logic [15:0] reg_rdata;
  logic [5:0]  band;
  logic [7:0]  trim;
  logic [8:0]  fcode;
  logic        tune_force, pump_en, lock;
  logic [7:0]  cycle_count;

  lovsa_ctrl dut (.*);

  // reference, which can stop at either level
  bit ref_running = 1'b1;
  realtime last_rise = 0;

  initial forever begin
    #(REF_HALF_PS);
    if (ref_running) refclk = ~refclk;
    if (refclk) last_rise = $realtime;
  end

  // ring and prescaler stand-in
  real vtune = 0.325;
  real ring_fixed_hz = 0.0;
  real ring_offset_hz = 0.0;
  real ring_phase_step_ps = 0.0;
  real frequency_hz;
  int unsigned ring_cycles = 0;

  event ring_edge;

  initial begin : ring
    real next_edge_ps;
    next_edge_ps = 0.0;
    forever begin
      if (tune_force) vtune = vforce_of(int'(fcode));
      frequency_hz = ring_fixed_hz > 0.0 ? ring_fixed_hz
                     : f0_hz - ring_offset_hz + step_hz * real'(band) + fine_hz(vtune);
      next_edge_ps = next_edge_ps + 1.0e12 / frequency_hz + ring_phase_step_ps;
      ring_phase_step_ps = 0.0;
      #(next_edge_ps - $realtime);
      ring_cycles++;
      -> ring_edge;
    end
  end

  // Bit k settles k + 1 stage delays after the ring edge, after the bit below it as in the ripple.
  // Each edge forks a process that holds its own count. A delayed nonblocking assignment in an
  // always block whose event comes again within the delay lands the value of the latest event in
  // Verilator 5.046, which moved stage 3 a ring period early once four stage delays exceeded it.
  logic stage0 = 1'b0, stage1 = 1'b0, stage2 = 1'b0, stage3 = 1'b0;
  assign stage = {stage3, stage2, stage1, stage0};

  // Copy k takes the complement of bit k on the rising edge of bit k - 1, one stage delay later.
  logic copy1 = 1'b0, copy2 = 1'b0, copy3 = 1'b0;
  assign stage_copy = {copy3, copy2, copy1};

  // count that the stage bits settle to, for telling stale captures
  int unsigned settled_cycles = 0;

  always @(ring_edge)
    fork
      automatic int unsigned count = ring_cycles;
      automatic real delay_ps = stage_delay_ps;
      begin
        #(delay_ps);
        settled_cycles <= count;
        stage0 <= count[0];

        #(delay_ps);
        stage1 <= count[1];
        if (count[0]) copy1 <= !count[1];

        #(delay_ps);
        stage2 <= count[2];
        if (count[1:0] == 2'b10) copy2 <= !count[2];

        #(delay_ps);
        stage3 <= count[3];
        if (count[2:0] == 3'b100) copy3 <= !count[3];
      end
    join_none

  // results
  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %0t ps: %s", $time, what);
    end
  endtask

  // rules that hold at every cycle
  int overlap_cycles = 0;
  int bad_handovers = 0;
  always @(posedge refclk) begin
    if (pump_en && tune_force) overlap_cycles++;
    if (dut.handover_go && !(dut.cond_prescaler_ok && dut.cond_ring_ok)) bad_handovers++;
  end

  // the last handover
  int handovers = 0;
  int handover_band, handover_trim, handover_code;
  bit handover_conditions;
  always @(posedge refclk)
    if (dut.handover_go) begin
      handovers++;
      handover_band = int'(band);
      handover_trim = int'(dut.sequence_trim);
      handover_code = int'(fcode);
      handover_conditions = dut.cond_prescaler_ok && dut.cond_ring_ok;
    end

  // judged between reference edges, clear of the testbench's own writes of rst_n
  int idle_force_cycles = 0;
  always @(negedge refclk)
    if ((!rst_n || (dut.state == STATE_IDLE && !dut.manual)) && (tune_force || pump_en || int'(fcode) != 256))
      idle_force_cycles++;

  // codes of the handover counts since the last start
  int handover_codes[$];
  always @(posedge refclk)
    if (dut.sequencer.closes && dut.state == STATE_HANDOVER) handover_codes.push_back(int'(fcode));

  int losses = 0;
  always @(posedge dut.ref_lost) losses++;

  int relock_starts = 0;
  always @(posedge refclk)
    if (dut.relock_keep_trim) relock_starts++;

  state_t state_before = STATE_IDLE;
  always @(posedge refclk) begin
    if (dut.state != state_before && $test$plusargs("trace"))
      $display("%0t ps: state %0d -> %0d, band %0d, fcode %0d, trim %0d", $time, state_before, dut.state,
               band, fcode, trim);
    state_before <= dut.state;
    if (dut.sequencer.closes && dut.state != STATE_IDLE && $test$plusargs("trace"))
      $display("%0t ps: window of state %0d, band %0d, fcode %0d, %0d ring cycles", $time, dut.state, band,
               fcode, dut.sequencer.window_cycles);
  end

  // register port
  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge refclk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge refclk);
    reg_we    = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [15:0] data);
    @(negedge refclk);
    reg_addr = address;
    reg_re   = 1'b1;
    #1;
    data = reg_rdata;
    @(negedge refclk);
    reg_re = 1'b0;
  endtask

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge refclk);
  endtask

  // waits for lock and returns the reference cycles taken, or -1
  task automatic wait_lock(input int limit, output int cycles);
    cycles = -1;
    for (int i = 0; i < limit; i++) begin
      @(posedge refclk);
      if (lock) begin
        cycles = i + 1;
        break;
      end
    end
  endtask

  task automatic reset_and_start(input int n);
    logic [15:0] data;
    rst_n = 1'b0;
    wait_cycles(4);
    check(!tune_force && !pump_en && int'(fcode) == 256, "no force and no pump in reset");
    @(negedge refclk);
    rst_n = 1'b1;
    wait_cycles(4);
    read_register(ADDR_STATUS, data);
    check(data == 16'h0000, $sformatf("STATUS after reset %h", data));
    check(!tune_force && !pump_en && int'(fcode) == 256, "no force and no pump in idle after reset");
    if (n != 32) write_register(ADDR_NDIV, 16'(n));
    handovers = 0;
    handover_codes.delete();
    write_register(ADDR_CTRL, 16'h0001);
  endtask

  task automatic stop_reference(input bit level);
    realtime first_missing, lock_fall;
    int cycles;
    logic [15:0] data;
    string level_name;
    level_name = level ? "high" : "low";
    if (level) @(posedge refclk);
    else @(negedge refclk);
    ref_running = 1'b0;
    first_missing = last_rise + 2.0 * REF_HALF_PS;
    fork
      wait (!lock);
      #(20.0 * REF_HALF_PS);
    join_any
    disable fork;
    lock_fall = $realtime;
    $display("reference stopped %s: lock low %.2f reference periods after the first missing edge",
             level_name, (lock_fall - first_missing) / (2.0 * REF_HALF_PS));
    check(!lock && !pump_en, $sformatf("reference stopped %s clears lock and pump_en", level_name));
    check(lock_fall - first_missing <= 6.0 * REF_HALF_PS, "lock low within three reference periods");
    #(2.0e6);
    ref_running = 1'b1;
    wait_lock(2000, cycles);
    $display("reference back: lock after %0d cycles", cycles);
    check(cycles > 0, "relock after the reference returns");
    read_register(ADDR_STATUS, data);
    check(data[2] && data[5], $sformatf("ref_lost sticky and trim_valid after the dropout, STATUS %h", data));
  endtask

  task automatic cold_start(input int n, input int band_expected, input int code_expected,
                            input int band_other = -1, input int code_other = -1);
    bit other;
    int cycles;
    reset_and_start(n);
    wait_lock(2400, cycles);
    $display("cold start N=%0d at %.0f ps a stage: lock after %0d cycles, band %0d, trim %0d, handover code %0d, %0d handover counts",
             n, stage_delay_ps, cycles, handover_band, handover_trim, handover_code, dut.sequencer.handover_count);
    check(cycles > 0, $sformatf("N=%0d cold start reaches lock", n));
    check(handovers == 1 && handover_conditions, $sformatf("N=%0d handover with both conditions", n));
    other = handover_band == band_other;
    check(handover_band == band_expected || other,
          $sformatf("N=%0d band %0d, expected %0d", n, handover_band, band_expected));
    check(handover_trim == TRIM_EXPECTED, $sformatf("N=%0d trim %0d, expected %0d", n, handover_trim, TRIM_EXPECTED));
    // the pump code is the trim scaled by the detector-gain table
    check(int'(trim) == ((handover_trim * int'(dut.kpd_scale) + 32) >> 6 > 255 ? 255 :
                         (handover_trim * int'(dut.kpd_scale) + 32) >> 6),
          $sformatf("N=%0d pump code %0d from trim %0d and scale %0d", n, trim, handover_trim, dut.kpd_scale));
    check(handover_code == (other ? code_other : code_expected),
          $sformatf("N=%0d handover code %0d in band %0d, expected %0d", n, handover_code, handover_band,
                    other ? code_other : code_expected));
    check(dut.trim_valid, $sformatf("N=%0d trim_valid after cold start", n));
  endtask

  function automatic string code_list();
    string text = "";
    foreach (handover_codes[i]) text = {text, $sformatf(" %0d", handover_codes[i])};
    return text;
  endfunction

  // Lock on the concave path is judged on the stand-in's own frequency at the handover code, which a
  // count within the handover tolerance of 256N puts within one grid unit more of the target.
  task automatic check_concave(input string what, input int n, input int cycles, input int band_expected);
    real error_units;
    error_units = (f0_hz - ring_offset_hz + step_hz * handover_band + fine_hz(vforce_of(handover_code))
                   - n * 250.0e6) / UNIT_HZ;
    $display("%s: lock after %0d cycles, band %0d, trim %0d, codes%s, %.1f grid units from the target",
             what, cycles, handover_band, handover_trim, code_list(), error_units);
    check(cycles > 0, $sformatf("%s reaches lock", what));
    check(handovers == 1 && handover_conditions, $sformatf("%s hands over with both conditions", what));
    check(handover_codes.size() <= COUNTS_CONCAVE,
          $sformatf("%s within %0d handover counts (%0d)", what, COUNTS_CONCAVE, handover_codes.size()));
    check(handover_band == band_expected, $sformatf("%s band %0d, expected %0d", what, handover_band, band_expected));
    check(error_units >= -(lovsa_pkg::RING_TOLERANCE + 1.0) && error_units <= lovsa_pkg::RING_TOLERANCE + 1.0,
          $sformatf("%s ring within %0d grid units at handover", what, lovsa_pkg::RING_TOLERANCE + 1));
  endtask

  // The ring is moved by offset_hz, so that the target sits at a chosen point of the band.
  task automatic cold_start_concave(input int n, input real offset_hz, input int band_expected);
    int cycles;
    concave = 1'b1;
    ring_offset_hz = offset_hz;
    reset_and_start(n);
    wait_lock(4000, cycles);
    check_concave($sformatf("concave cold start N=%0d, ring moved by %.0f MHz", n, -offset_hz / 1.0e6), n, cycles,
                  band_expected);
    check(handover_trim >= TRIM_CONCAVE - 1 && handover_trim <= TRIM_CONCAVE,
          $sformatf("concave N=%0d trim %0d, expected %0d or one below", n, handover_trim, TRIM_CONCAVE));
  endtask

  // Ripple sweep in manual mode at N = 32, the ring one cycle per 256 reference cycles fast, so the
  // capture phase walks over one ring cycle in every window. Every window holds both ends at one phase,
  // so the ring phase is stepped by 17/256 of a cycle after each judged window and the window that
  // holds the step is not judged.
  localparam int SWEEP_WINDOWS = 16;
  bit sweeping = 1'b0;
  bit judge_window;
  int windows_closed, windows_judged, windows_missed;
  int sweep_captures, sweep_stale, cycle_misses;

  always @(posedge refclk)
    if (sweeping) begin
      if (windows_closed > 0) begin
        sweep_captures++;
        if (stage != settled_cycles[3:0]) sweep_stale++;
        if (cycle_count < 8'd31 || cycle_count > 8'd33) cycle_misses++;
      end
      if (dut.sequencer.closes) begin
        windows_closed++;
        if (judge_window) begin
          windows_judged++;
          if (dut.sequencer.window_error != 18'sd1) begin
            windows_missed++;
            $display("- ripple sweep at %.0f ps a stage: window error %0d", stage_delay_ps,
                     dut.sequencer.window_error);
          end
          ring_phase_step_ps = 17.0 / 256.0 * 1.0e12 / frequency_hz;
        end
        judge_window = !judge_window;
      end
    end

  task automatic ripple_sweep(input real delay_ps);
    rst_n = 1'b0;
    ring_fixed_hz = 8193.0 * UNIT_HZ;
    stage_delay_ps = delay_ps;
    wait_cycles(4);
    @(negedge refclk);
    rst_n = 1'b1;
    write_register(ADDR_CTRL, 16'h0005);

    // the first window holds the reset
    judge_window    = 1'b0;
    windows_closed  = 0;
    windows_judged  = 0;
    windows_missed  = 0;
    sweep_captures  = 0;
    sweep_stale     = 0;
    cycle_misses    = 0;
    sweeping = 1'b1;
    wait (windows_judged == SWEEP_WINDOWS);
    sweeping = 1'b0;

    $display("ripple sweep at %.0f ps a stage: %.2f%% of captures stale, %0d of %0d windows off +1, %0d cycle counts off 32 by more than one",
             delay_ps, 100.0 * sweep_stale / sweep_captures, windows_missed, windows_judged, cycle_misses);
    check(windows_missed == 0, $sformatf("every window +1 at %.0f ps a stage", delay_ps));
    check(cycle_misses == 0, $sformatf("every cycle_count within one of 32 at %.0f ps a stage", delay_ps));
    ring_fixed_hz = 0.0;
    stage_delay_ps = stage_delay_base_ps;
  endtask

  initial begin
    logic [15:0] data;
    int cycles, trim_before, band_before;

    // cold start at N = 32
    cold_start(32, BAND_32, CODE_32, BAND_32 + 1, CODE_32_UP);

    // lock held over a few windows with vtune frozen
    wait_cycles(4 * 256);
    check(lock, "lock held for four windows after lock");

    // NDIV writes with read-back
    write_register(ADDR_NDIV, 16'd23);
    read_register(ADDR_NDIV, data);
    check(data == 16'd32, $sformatf("NDIV write of 23 refused, reads %0d", data));
    read_register(ADDR_STATUS, data);
    check(data[4] && data[0], $sformatf("bad_n set and lock kept after 23, STATUS %h", data));
    read_register(ADDR_STATUS, data);
    check(!data[4], "bad_n clears on a STATUS read");

    write_register(ADDR_NDIV, 16'd33);
    read_register(ADDR_NDIV, data);
    check(data == 16'd32, $sformatf("NDIV write of 33 refused, reads %0d", data));
    read_register(ADDR_STATUS, data);
    check(data[4] && data[0], $sformatf("bad_n set and lock kept after 33, STATUS %h", data));

    write_register(ADDR_NDIV, 16'd32);
    read_register(ADDR_NDIV, data);
    check(data == 16'd32, $sformatf("NDIV write of 32 accepted, reads %0d", data));
    wait_lock(2000, cycles);
    $display("relock after a write of 32: lock after %0d cycles, band %0d", cycles, band);
    check(cycles > 0 && (band == 6'(BAND_32) || band == 6'(BAND_32 + 1)), "relock after a write of 32");

    write_register(ADDR_NDIV, 16'd24);
    read_register(ADDR_NDIV, data);
    check(data == 16'd24, $sformatf("NDIV write of 24 accepted, reads %0d", data));
    wait_lock(2000, cycles);
    $display("relock from N=32 to 24: lock after %0d cycles, band %0d, trim %0d, %0d handover counts",
             cycles, band, trim, dut.sequencer.handover_count);
    check(cycles > 0 && (band == 6'(BAND_24) || band == 6'(BAND_24 + 1)), "relock from N=32 to 24");
    check(int'(dut.sequence_trim) == 228,
          $sformatf("relock trim %0d, expected round(128*32*32/(24*24)) = 228", dut.sequence_trim));

    // relock request after lock
    trim_before = int'(dut.sequence_trim);
    band_before = int'(band);
    relock_starts = 0;
    write_register(ADDR_CTRL, 16'h0003);
    wait_cycles(3);
    check(!lock && relock_starts == 1, "relock request drops lock and keeps the trim");
    read_register(ADDR_CTRL, data);
    check(data == 16'h0001, $sformatf("CTRL relock bit reads 0, CTRL %h", data));
    wait_lock(2000, cycles);
    $display("relock on request: lock after %0d cycles, band %0d, trim %0d", cycles, band, trim);
    check(cycles > 0, "relock on request reaches lock");
    check(int'(dut.sequence_trim) == trim_before && int'(band) == band_before, "relock on request keeps band and trim");

    // enable low
    write_register(ADDR_CTRL, 16'h0000);
    wait_cycles(3);
    check(dut.state == STATE_IDLE && !tune_force && !pump_en && !lock && int'(fcode) == 256,
          "enable low goes idle without force or pump");

    // cold starts at N = 28, where ripple reads put the trim 3% off before their correction
    cold_start(28, BAND_28, CODE_28);
    stage_delay_ps = 10.0;
    cold_start(28, BAND_28, CODE_28);
    stage_delay_ps = stage_delay_base_ps;

    // cold start at N = 24
    cold_start(24, BAND_24 + 1, CODE_24);

    // a 3 MHz step of the ring after lock is lost and found again
    ring_offset_hz = 3.0e6;
    relock_starts = 0;
    wait_cycles(600);
    read_register(ADDR_STATUS, data);
    check(data[1] && relock_starts == 1, $sformatf("3 MHz step declares loss of lock and relocks, STATUS %h", data));
    wait_lock(2000, cycles);
    check(cycles > 0, "relock after loss of lock");

    // reference stopped at each level after lock, then back after 2 us
    wait_cycles(300);
    stop_reference(1'b1);
    stop_reference(1'b0);

    check(losses == 2, $sformatf("two reference losses flagged (%0d)", losses));
    ring_offset_hz = 0.0;

    // no flag with the ring 10% off either way
    ring_fixed_hz = 8.8e9;
    wait_cycles(2000);
    ring_fixed_hz = 5.4e9;
    wait_cycles(2000);
    check(losses == 2, $sformatf("no reference loss with the ring at 8.8 and 5.4 GHz (%0d)", losses));

    // a ring that ignores band and tune makes the trim fail
    ring_fixed_hz = 7.0e9;
    reset_and_start(28);
    wait_cycles(1200);
    read_register(ADDR_STATUS, data);
    $display("ring fixed at 7 GHz: state %0d, STATUS %h", dut.state, data);
    check(dut.state == STATE_UNREACHABLE && data[3] && !data[5], "fixed ring ends unreachable without trim_valid");
    check(tune_force && !pump_en && int'(fcode) == 256, "unreachable forces mid-range with the pump off");
    ring_fixed_hz = 0.0;
    write_register(ADDR_CTRL, 16'h0003);
    wait_lock(2400, cycles);
    $display("relock request after unreachable: lock after %0d cycles, band %0d, trim %0d, state %0d",
             cycles, handover_band, handover_trim, dut.state);
    check(cycles > 0, "relock request after unreachable runs a cold start to lock");
    check(handover_trim == TRIM_EXPECTED,
          $sformatf("trim of that cold start %0d, expected %0d", handover_trim, TRIM_EXPECTED));

    // an N write during band search restarts the cold start
    reset_and_start(32);
    relock_starts = 0;
    wait_cycles(300);
    check(dut.state == STATE_SEARCH, "band search running before the N write");
    write_register(ADDR_NDIV, 16'd32);
    wait_cycles(3);
    check(dut.state == STATE_START && relock_starts == 0, "N write during the search restarts the cold start");
    wait_lock(2400, cycles);
    check(cycles > 0 && handover_trim == TRIM_EXPECTED && relock_starts == 0, "cold start after the restart locks");

    // 8 GHz beyond the top band, 6 GHz within reach
    ring_offset_hz = 2.5e9;
    reset_and_start(32);
    wait_cycles(2000);
    read_register(ADDR_STATUS, data);
    $display("ring 2.5 GHz low at N=32: state %0d, band %0d, STATUS %h", dut.state, band, data);
    check(dut.state == STATE_UNREACHABLE && band == 6'd63 && data[3] && data[5],
          "N=32 beyond band 63 ends unreachable with the trim kept");
    write_register(ADDR_NDIV, 16'd24);
    wait_lock(2400, cycles);
    $display("then N=24: lock after %0d cycles, band %0d", cycles, band);
    check(cycles > 0, "an N write after unreachable relocks");
    ring_offset_hz = 0.0;

    // Concave fine path. With the ring 30 MHz fast the target lies 10 to 12 MHz above mid-range, on the
    // flat part where the trim points' secant misleads. With the ring 44 MHz slow at N = 28 it lies 45 MHz
    // above, beyond the top of band 25 though inside the secant's reach, so the code reaches the end
    // of the range and the band moves up.
    cold_start_concave(32, -30.0e6, BAND_32);
    handovers = 0;
    handover_codes.delete();
    write_register(ADDR_NDIV, 16'd24);
    wait_cycles(3);
    check(!lock, "N write on the concave path drops lock");
    wait_lock(3000, cycles);
    check_concave("concave relock from N=32 to 24", 24, cycles, BAND_24);
    cold_start_concave(24, -30.0e6, BAND_24);
    cold_start_concave(28, 44.0e6, BAND_28 + 1);
    concave = 1'b0;
    ring_offset_hz = 0.0;

    // ripple sweep
    ripple_sweep(0.0);
    ripple_sweep(3.0);
    ripple_sweep(10.0);
    ripple_sweep(20.0);
    ripple_sweep(40.0);

    check(idle_force_cycles == 0, $sformatf("no force or pump in reset or idle (%0d cycles)", idle_force_cycles));
    check(overlap_cycles == 0, $sformatf("pump_en and tune_force never together (%0d cycles)", overlap_cycles));
    check(bad_handovers == 0, $sformatf("no handover without both conditions (%0d)", bad_handovers));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "logic smoke test failed");
    $finish;
  end

endmodule
