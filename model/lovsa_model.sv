`timescale 1ps/1fs

module lovsa_model;

  import lovsa_params::*;

  localparam int EDGES = 64;

  bit running = 0;
  bit ready = 0;

  // analog nets
  real vdd, vtune, vc1, vforce;
  real freq_hz, hold_v, sampled_rise_ps;
  real rise_ps, next_rise_ps;
  real charge_c, current_a, mark_ps;
  real edge_ps [EDGES];
  int  edges, samples;
  int  rises;
  logic ref_level, sample, pulse, refclk;

  // knobs
  real fine_bow = 0.0;
  real ring_fixed_hz = 0.0;
  real krail_hz_per_v = 0.0;
  real rail_dv;
  real stage_jitter_ps = 0.0;
  int  slip_total = 0;
  int  slip_per_window = 0;
  bit  slip_on = 0;
  int  slip_cycles = 0;

  // logic
  logic        rst_n = 1;
  logic [3:0]  stage;
  logic [3:1]  stage_copy;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 0;
  logic        reg_re = 0;
  logic [15:0] reg_rdata;
  logic [5:0]  band;
  logic [7:0]  trim;
  logic [8:0]  fcode;
  logic        tune_force, pump_en, lock;
  logic [7:0]  cycle_count;

  lovsa_supply supply (.vdd);

  lovsa_rail rail (.dv(rail_dv));

  lovsa_reference reference (.ref_level, .sample, .pulse, .refclk, .rise_ps, .next_rise_ps);

  lovsa_ring #(.EDGES(EDGES)) ring (
    .band, .vtune, .vdd, .fine_bow, .fixed_hz(ring_fixed_hz), .rail_dv, .krail_hz_per_v, .rises, .freq_hz,
    .edge_ps, .edges
  );

  lovsa_prescaler prescaler (.rises, .slip_total, .jitter_ps(stage_jitter_ps), .stage, .stage_copy);

  lovsa_sampler #(.EDGES(EDGES)) sampler (
    .sample, .rise_ps, .freq_hz, .edge_ps, .edges, .hold_v, .samples, .sampled_rise_ps
  );

  lovsa_pump pump (.pulse, .pump_en, .trim, .hold_v, .samples, .charge_c, .current_a, .mark_ps);

  lovsa_filter filter (.charge_c, .current_a, .mark_ps, .tune_force, .vforce, .vtune, .vc1);

  lovsa_dac dac (.ready, .fcode, .vforce);

  lovsa_ctrl ctrl (
    .refclk, .rst_n, .stage, .stage_copy, .reg_addr, .reg_wdata, .reg_we, .reg_re, .reg_rdata,
    .band, .trim, .fcode, .tune_force, .pump_en, .lock, .cycle_count
  );

  // case file
  typedef string words_t [$];

  string case_path;
  real     command_ps [$];
  words_t  command_words [$];
  real     end_ps = -1.0;
  int      log_fd = 0;

  function automatic void case_error(int line, string item, string message);
    $fatal(1, "case file %s line %0d, item %s: %s", case_path, line, item, message);
  endfunction

  function automatic real case_real(string text, int line, string item, real low, real high);
    real value;
    if (!is_real_text(text) || $sscanf(text, "%f", value) != 1)
      case_error(line, item, $sformatf("'%s' is not a number", text));
    if (value < low || value > high)
      case_error(line, item, $sformatf("%g lies outside %g .. %g", value, low, high));
    return value;
  endfunction

  function automatic int case_int(string text, int line, string item, int low, int high);
    int value;
    if (text.len() > 2 && text.substr(0, 1) == "0x") begin
      for (int i = 2; i < text.len(); i++) begin
        byte c = text.getc(i);
        if (!((c >= "0" && c <= "9") || (c >= "a" && c <= "f") || (c >= "A" && c <= "F")) || text.len() > 10)
          case_error(line, item, $sformatf("'%s' is not an integer", text));
      end
      void'($sscanf(text.substr(2, text.len() - 1), "%h", value));
    end else begin
      if (!is_int_text(text) || text.len() > 9 || $sscanf(text, "%d", value) != 1)
        case_error(line, item, $sformatf("'%s' is not an integer", text));
    end
    if (value < low || value > high)
      case_error(line, item, $sformatf("%0d lies outside %0d .. %0d", value, low, high));
    return value;
  endfunction

  function automatic void need(words_t words, int count, int line);
    if (words.size() != count)
      case_error(line, words[1], $sformatf("needs %0d value(s), has %0d", count - 2, words.size() - 2));
  endfunction

  // every command is checked before the run starts
  function automatic void check_command(words_t words, int line);
    string name;
    if (words.size() < 2) case_error(line, words[0], "has no command");
    case (words[1])
      "write": begin
        need(words, 4, line);
        void'(case_int(words[2], line, "write", 0, 7));
        void'(case_int(words[3], line, "write", 0, 65535));
      end
      "read": begin
        need(words, 3, line);
        void'(case_int(words[2], line, "read", 0, 7));
      end
      "reset", "end": need(words, 2, line);
      // read before the run, so that a bad file stops it at once
      "rail_noise": begin
        need(words, 3, line);
        void'(case_real(words[0], line, "rail_noise", 0.0, 0.0));
        if (rail.span_ps() > 0.0) case_error(line, "rail_noise", "is given twice");
        rail.load(words[2]);
      end
      "ref":
        if (!(words.size() == 3 && words[2] == "start")
            && !(words.size() == 4 && words[2] == "stop" && (words[3] == "high" || words[3] == "low")))
          case_error(line, "ref", "must be 'ref start', 'ref stop high' or 'ref stop low'");
      "vdd": begin
        need(words, 3, line);
        void'(case_real(words[2], line, "vdd", 0.0, 1.5));
      end
      "vdd_ramp": begin
        need(words, 4, line);
        void'(case_real(words[2], line, "vdd_ramp", 0.0, 1.5));
        void'(case_real(words[3], line, "vdd_ramp", 0.0, 1.0e9));
      end
      "vdd_sine": begin
        need(words, 4, line);
        void'(case_real(words[2], line, "vdd_sine", -1.0, 1.0));
        void'(case_real(words[3], line, "vdd_sine", 1.0e-3, 1.0e11));
      end
      "set": begin
        need(words, 4, line);
        name = words[2];
        case (name)
          "f_ref_hz": void'(case_real(words[3], line, name, 1.0e6, 1.0e10));
          "fine_bow": void'(case_real(words[3], line, name, -1.0, 1.0));
          "krail_hz_per_v": void'(case_real(words[3], line, name, 0.0, 1.0e12));
          "ring_fixed_hz": begin
            real value = case_real(words[3], line, name, 0.0, 3.0e10);
            if (value != 0.0 && value < 1.0e9) case_error(line, name, "must be 0 or 1e9 .. 3e10");
          end
          "slip_cycles_per_window": void'(case_int(words[3], line, name, -16, 16));
          "stage_jitter_ps": void'(case_real(words[3], line, name, 0.0, 1000.0));
          "capture_delay_ps": void'(case_real(words[3], line, name, 0.0, 4000.0));
          "seed": void'(case_int(words[3], line, name, 0, 999999999));
          "phase_step_ps": void'(case_real(words[3], line, name, -2000.0, 2000.0));
          "vtune_init_v": void'(case_real(words[3], line, name, 0.0, 1.0));
          "ring_phase_init": void'(case_real(words[3], line, name, -0.5, 0.5));
          default: case_error(line, name, "is not a model knob");
        endcase
      end
      default: case_error(line, words[1], "is not a command");
    endcase
  endfunction

  function automatic void load_case(string file);
    int fd;
    int number = 0;
    string text;
    words_t words;
    real last_ps = 0.0;
    case_path = file;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "case file %s: cannot open the file", file);
    while ($fgets(text, fd) > 0) begin
      real time_ps;
      number++;
      words = split(text);
      if (words.size() == 0 || words[0].getc(0) == "#") continue;
      if (end_ps >= 0.0) case_error(number, words[0], "command after end");
      time_ps = case_real(words[0], number, "TIME_NS", 0.0, 1.0e9) * 1000.0;
      if (time_ps < last_ps) case_error(number, words[0], "time runs backwards");
      check_command(words, number);
      last_ps = time_ps;
      command_ps.push_back(time_ps);
      command_words.push_back(words);
      if (words[1] == "end") end_ps = time_ps;
    end
    $fclose(fd);
    if (end_ps < 0.0) $fatal(1, "case file %s, item end: missing", file);
    if (rail.span_ps() > 0.0 && rail.span_ps() < end_ps)
      $fatal(1, "case file %s, item rail_noise: the sequence ends at %g ns, before the end at %g ns", file,
             rail.span_ps() / 1000.0, end_ps / 1000.0);
  endfunction

  // register port, one refclk cycle a transfer
  task automatic register_write(int address, int data);
    reg_addr = address[2:0];
    reg_wdata = data[15:0];
    reg_we = 1;
    @(posedge refclk);
    #(1.0);
    reg_we = 0;
  endtask

  // read data is taken before the edge that sees the strobe, because a read of STATUS clears its sticky bits
  task automatic register_read(int address);
    reg_addr = address[2:0];
    reg_re = 1;
    #(0.001);
    lovsa_events::note("read", $sformatf("%0d 0x%04h", address, reg_rdata));
    @(posedge refclk);
    #(1.0);
    reg_re = 0;
  endtask

  task automatic hold_reset();
    rst_n = 0;
    #(2.0 * reference.period_ps);
    rst_n = 1;
  endtask

  task automatic set_knob(string name, string text);
    real value;
    void'($sscanf(text, "%f", value));
    case (name)
      "f_ref_hz": reference.set_frequency(value);
      "fine_bow": fine_bow = value;
      "krail_hz_per_v": krail_hz_per_v = value;
      "ring_fixed_hz": ring_fixed_hz = value;
      "slip_cycles_per_window": begin
        slip_per_window = int'(value);
        slip_on = 1;
        slip_cycles = 0;
      end
      "stage_jitter_ps": stage_jitter_ps = value;
      "capture_delay_ps": reference.set_capture_delay(value);
      "seed": prescaler.reseed(longint'(value));
      "phase_step_ps": reference.step_phase(value);
      "vtune_init_v": filter.set_nodes(value);
      "ring_phase_init": ring.set_phase(value, next_rise_ps);
      default: ;
    endcase
  endtask

  task automatic play();
    foreach (command_ps[i]) begin
      words_t words = command_words[i];
      real value, duration;
      if (command_ps[i] > $realtime) #(command_ps[i] - $realtime);
      case (words[1])
        "write": register_write(case_int(words[2], 0, "write", 0, 7), case_int(words[3], 0, "write", 0, 65535));
        "read": register_read(case_int(words[2], 0, "read", 0, 7));
        "reset": hold_reset();
        "ref": if (words[2] == "start") reference.start(); else reference.stop(words[3] == "high" ? 1 : 0);
        "vdd": begin
          void'($sscanf(words[2], "%f", value));
          supply.set_level(value);
        end
        "vdd_ramp": begin
          void'($sscanf(words[2], "%f", value));
          void'($sscanf(words[3], "%f", duration));
          supply.ramp(value, duration * 1000.0);
        end
        "vdd_sine": begin
          void'($sscanf(words[2], "%f", value));
          void'($sscanf(words[3], "%f", duration));
          supply.add_sine(value, duration);
        end
        "set": set_knob(words[2], words[3]);
        default: ;
      endcase
    end
  endtask

  // extra cycles for the count every 256 reference cycles
  always @(posedge ref_level) if (slip_on) begin
    slip_cycles++;
    if (slip_cycles == 256) begin
      slip_cycles = 0;
      slip_total += slip_per_window;
    end
  end

  // log, one row a reference rising edge
  function automatic string state_name(logic [2:0] s);
    case (s)
      3'd0: return "idle";
      3'd1: return "start";
      3'd2: return "search";
      3'd3: return "trim";
      3'd4: return "handover";
      3'd5: return "settle";
      3'd6: return "locked";
      default: return "unreachable";
    endcase
  endfunction

  always @(ctrl.state) if (running) lovsa_events::note("state", state_name(ctrl.state));

  function automatic real latest_edge();
    return edges > 0 ? edge_ps[(edges - 1) % EDGES] : -1.0e30;
  endfunction

  // nearest n1 rising edge on either side of the reference edge
  function automatic real phase_error(real reference_ps);
    real earlier = -1.0e30;
    real later = 1.0e30;
    for (int i = 1; i <= EDGES && i <= edges; i++) begin
      real candidate = edge_ps[(edges - i) % EDGES];
      if (candidate > reference_ps) later = candidate;
      else begin
        earlier = candidate;
        break;
      end
    end
    return (later - reference_ps < reference_ps - earlier) ? later - reference_ps : earlier - reference_ps;
  endfunction

  always @(posedge ref_level) if (running && log_fd != 0) begin
    automatic real reference_ps = rise_ps;
    automatic real row_vtune = vtune;
    automatic real row_vc1 = vc1;
    automatic real row_freq = freq_hz;
    automatic logic [5:0] row_band = band;
    automatic logic [7:0] row_trim = trim;
    automatic logic [8:0] row_fcode = fcode;
    automatic logic row_force = tune_force;
    automatic logic row_pump_en = pump_en;
    automatic logic row_lock = lock;
    automatic logic [2:0] row_state = ctrl.state;
    automatic logic row_trim_valid = ctrl.trim_valid;
    while (running && latest_edge() <= reference_ps) @(edges);
    while (running && sampled_rise_ps != reference_ps) @(samples);
    if (running)
      $fwrite(log_fd, "%.6f,%.4f,%.1f,%.6f,%.6f,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%.6f\n",
              reference_ps / 1000.0, phase_error(reference_ps), row_freq, row_vtune, row_vc1,
              row_band, row_trim, row_fcode, row_force, row_pump_en, row_lock, row_state,
              row_trim_valid, hold_v);
  end

  // run
  initial begin
    string params_file, log_file, events_file;
    real step;
    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "no +params=FILE given");
    if (!$value$plusargs("case=%s", case_path)) $fatal(1, "no +case=FILE given");
    if (!$value$plusargs("log=%s", log_file)) $fatal(1, "no +log=FILE given");
    if ($value$plusargs("step_ps=%f", step)) begin
      if (!(step >= 0.1 && step <= 20.0)) $fatal(1, "+step_ps=%g lies outside 0.1 .. 20", step);
      step_ps = step;
    end
    load(params_file);
    load_case(case_path);
    supply.power_up();
    ready = 1;

    log_fd = $fopen(log_file, "w");
    if (log_fd == 0) $fatal(1, "cannot write the log %s", log_file);
    $fwrite(log_fd, "time_ns,phase_error_ps,freq_hz,vtune_v,vc1_v,band,trim,fcode,force,pump_en,lock,state,trim_valid,held_v\n");
    if ($value$plusargs("events=%s", events_file)) begin
      lovsa_events::fd = $fopen(events_file, "w");
      if (lovsa_events::fd == 0) $fatal(1, "cannot write the events file %s", events_file);
    end

    running = 1;
    fork
      hold_reset();
      play();
      begin
        #(end_ps);
        running = 0;
        $display("assertion_failures = %0d", lovsa_events::assertion_failures);
        // the stock main of --binary prints its own report after this line unless told to be quiet
        $c("Verilated::threadContextp()->quiet(true);");
        $fclose(log_fd);
        log_fd = 0;
        if (lovsa_events::fd != 0) $fclose(lovsa_events::fd);
        lovsa_events::fd = 0;
      end
    join_none

    // one step of the analog blocks in signal-flow order
    while (running) begin
      supply.step();
      rail.step();
      filter.step();
      ring.step();
      reference.step();
      #(step_ps);
    end
  end

endmodule
