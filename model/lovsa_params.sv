`timescale 1ps/1fs

package lovsa_params;

  // integration step of the analog blocks, set by the runner
  real step_ps = 5.0;

  string path;
  string corner;
  real vdd_v, temp_c;
  real t_sample_s, t_pulse_on_s, t_pulse_off_s, t_refclk_s;
  real t_stage_s [4];
  real r_filter_ohm, c1_f, c2_f, r_force_ohm;
  real kpush_hz_per_v;
  int  ring_codes [$];
  real ring_vtune [$];
  real ring_freq_hz [$];
  real held_freq_hz [$];
  real held_phase [$];
  real held_v [$];
  int  pump_codes [$];
  real pump_vin_v [$];
  real pump_i_a [$];
  int  dac_codes [$];
  real dac_v [$];

  // trim points of the fine_bow secant
  localparam real BOW_LOW_V = 0.175;
  localparam real BOW_HIGH_V = 0.475;

  typedef string words_t [$];

  int    line_numbers [$];
  string line_texts [$];
  int    cursor;

  function automatic void fail(int line, string item, string message);
    if (line > 0)
      $fatal(1, "parameter file %s line %0d, item %s: %s", path, line, item, message);
    else
      $fatal(1, "parameter file %s, item %s: %s", path, item, message);
  endfunction

  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\r" || c == "\n";
  endfunction

  function automatic words_t split(string text);
    words_t words;
    string word = "";
    for (int i = 0; i < text.len(); i++) begin
      if (is_space(text.getc(i))) begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, text.substr(i, i)};
      end
    end
    if (word.len() > 0) words.push_back(word);
    return words;
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // strict decimal syntax so that $sscanf never accepts a partial number
  function automatic bit is_real_text(string text);
    int i = 0;
    int digits = 0;
    if (text.len() == 0) return 0;
    if (text.getc(0) == "+" || text.getc(0) == "-") i++;
    while (i < text.len() && is_digit(text.getc(i))) begin i++; digits++; end
    if (i < text.len() && text.getc(i) == ".") begin
      i++;
      while (i < text.len() && is_digit(text.getc(i))) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text.getc(i) == "e" || text.getc(i) == "E")) begin
      int exponent = 0;
      i++;
      if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
      while (i < text.len() && is_digit(text.getc(i))) begin i++; exponent++; end
      if (exponent == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_int_text(string text);
    int i = 0;
    if (text.len() == 0) return 0;
    if (text.getc(0) == "+" || text.getc(0) == "-") i++;
    if (i == text.len()) return 0;
    for (; i < text.len(); i++) if (!is_digit(text.getc(i))) return 0;
    return 1;
  endfunction

  function automatic real to_real(string text, int line, string item);
    real value;
    if (!is_real_text(text) || $sscanf(text, "%f", value) != 1)
      fail(line, item, $sformatf("'%s' is not a number", text));
    if (value != value || value > 1.0e300 || value < -1.0e300)
      fail(line, item, $sformatf("'%s' is not finite", text));
    return value;
  endfunction

  function automatic int to_int(string text, int line, string item);
    int value;
    if (!is_int_text(text) || text.len() > 9 || $sscanf(text, "%d", value) != 1)
      fail(line, item, $sformatf("'%s' is not an integer", text));
    return value;
  endfunction

  function automatic void check_range(real value, real low, real high, int line, string item);
    if (value < low || value > high)
      fail(line, item, $sformatf("%g lies outside %g .. %g", value, low, high));
  endfunction

  // item reader
  function automatic words_t next_item(string item, int fields);
    words_t words;
    if (cursor >= line_texts.size()) fail(0, item, "missing at the end of the file");
    words = split(line_texts[cursor]);
    if (words[0] != item)
      fail(line_numbers[cursor], item, $sformatf("expected here, found '%s'", words[0]));
    if (fields >= 0 && words.size() != fields + 1)
      fail(line_numbers[cursor], item, $sformatf("needs %0d value(s), has %0d", fields, words.size() - 1));
    cursor++;
    return words;
  endfunction

  function automatic real read_scalar(string item, real low, real high);
    words_t words = next_item(item, 1);
    int line = line_numbers[cursor - 1];
    real value = to_real(words[1], line, item);
    check_range(value, low, high, line, item);
    return value;
  endfunction

  // a list item is its name, a count, then exactly that many values
  function automatic words_t read_list(string item, int expected, int least);
    words_t words = next_item(item, -1);
    words_t values;
    int line = line_numbers[cursor - 1];
    int count;
    if (words.size() < 2) fail(line, item, "has no count");
    count = to_int(words[1], line, item);
    if (expected >= 0 && count != expected)
      fail(line, item, $sformatf("count %0d, expected %0d", count, expected));
    if (count < least) fail(line, item, $sformatf("count %0d, needs at least %0d", count, least));
    if (words.size() != count + 2)
      fail(line, item, $sformatf("count %0d but %0d value(s) follow", count, words.size() - 2));
    for (int i = 2; i < words.size(); i++) values.push_back(words[i]);
    return values;
  endfunction

  function automatic void read_reals(string item, int expected, int least, real low, real high,
                                     bit increasing, ref real target [$]);
    words_t values = read_list(item, expected, least);
    int line = line_numbers[cursor - 1];
    target.delete();
    foreach (values[i]) begin
      real value = to_real(values[i], line, item);
      check_range(value, low, high, line, item);
      if (increasing && i > 0 && value <= target[i - 1])
        fail(line, item, $sformatf("value %0d (%g) is not above the one before", i + 1, value));
      target.push_back(value);
    end
  endfunction

  function automatic void read_codes(string item, int least, int low, int high, ref int target [$]);
    words_t values = read_list(item, -1, least);
    int line = line_numbers[cursor - 1];
    target.delete();
    foreach (values[i]) begin
      int value = to_int(values[i], line, item);
      check_range(value, low, high, line, item);
      if (i > 0 && value <= target[i - 1])
        fail(line, item, $sformatf("code %0d (%0d) is not above the one before", i + 1, value));
      target.push_back(value);
    end
  endfunction

  function automatic void load(string file);
    int fd;
    int number = 0;
    string text;
    words_t words;
    path = file;
    line_numbers.delete();
    line_texts.delete();
    cursor = 0;

    fd = $fopen(file, "r");
    if (fd == 0) fail(0, "lovsa-params", "cannot open the file");
    while ($fgets(text, fd) > 0) begin
      number++;
      words = split(text);
      if (words.size() == 0) continue;
      if (words[0].getc(0) == "#") continue;
      line_numbers.push_back(number);
      line_texts.push_back(text);
    end
    $fclose(fd);

    // header and scalars
    words = next_item("lovsa-params", 1);
    if (words[1] != "1") fail(line_numbers[0], "lovsa-params", $sformatf("version '%s', expected 1", words[1]));
    words = next_item("corner", 1);
    corner = words[1];
    for (int i = 0; i < corner.len(); i++) begin
      byte c = corner.getc(i);
      if (!((c >= "a" && c <= "z") || (c >= "A" && c <= "Z") || is_digit(c) || c == "_" || c == "." || c == "+" || c == "-"))
        fail(line_numbers[cursor - 1], "corner", $sformatf("'%s' is not a single word", corner));
    end
    vdd_v = read_scalar("vdd_v", 0.5, 0.9);
    temp_c = read_scalar("temp_c", -50.0, 150.0);
    t_sample_s = read_scalar("t_sample_s", 0.0, 1.0e-9);
    t_pulse_on_s = read_scalar("t_pulse_on_s", 0.0, 2.0e-9);
    t_pulse_off_s = read_scalar("t_pulse_off_s", -1.0e-9, 1.0e-9);
    t_refclk_s = read_scalar("t_refclk_s", 0.0, 1.0e-9);
    for (int k = 0; k < 4; k++) t_stage_s[k] = read_scalar($sformatf("t_stage%0d_s", k), 0.0, 1.0e-9);
    r_filter_ohm = read_scalar("r_filter_ohm", 1.0e3, 1.0e5);
    c1_f = read_scalar("c1_f", 1.0e-12, 1.0e-10);
    c2_f = read_scalar("c2_f", 1.0e-14, 1.0e-12);
    r_force_ohm = read_scalar("r_force_ohm", 10.0, 5.0e3);
    kpush_hz_per_v = read_scalar("kpush_hz_per_v", -1.0e12, 1.0e12);

    // ring
    read_codes("ring_codes", 2, 0, 63, ring_codes);
    read_reals("ring_vtune", -1, 2, 0.0, 1.0, 1, ring_vtune);
    read_reals("ring_freq_hz", ring_codes.size() * ring_vtune.size(), 1, 1.0e9, 3.0e10, 0, ring_freq_hz);

    // detector
    read_reals("held_freq_hz", -1, 1, 1.0e9, 3.0e10, 1, held_freq_hz);
    read_reals("held_phase", -1, 2, -0.5, 0.5, 1, held_phase);
    if (held_phase[held_phase.size() - 1] >= 0.5)
      fail(line_numbers[cursor - 1], "held_phase", "the last phase must lie below 0.5");
    read_reals("held_v", held_freq_hz.size() * held_phase.size(), 1, -1.0, 1.0, 0, held_v);
    foreach (held_v[i])
      if (held_v[i] <= -1.0 || held_v[i] >= 1.0)
        fail(line_numbers[cursor - 1], "held_v", $sformatf("value %0d (%g) is not below 1 V in size", i + 1, held_v[i]));

    // pump
    read_codes("pump_codes", 2, 1, 255, pump_codes);
    read_reals("pump_vin_v", -1, 2, -1.0, 1.0, 1, pump_vin_v);
    read_reals("pump_i_a", pump_codes.size() * pump_vin_v.size(), 1, -1.0e-4, 1.0e-4, 0, pump_i_a);
    foreach (pump_i_a[i])
      if (pump_i_a[i] <= -1.0e-4 || pump_i_a[i] >= 1.0e-4)
        fail(line_numbers[cursor - 1], "pump_i_a", $sformatf("value %0d (%g) is not below 1e-4 A in size", i + 1, pump_i_a[i]));

    // force dac
    read_codes("dac_codes", 2, 0, 511, dac_codes);
    read_reals("dac_v", dac_codes.size(), 2, 0.0, 1.0, 0, dac_v);

    words = next_item("end", 0);
    if (cursor < line_texts.size()) begin
      words = split(line_texts[cursor]);
      fail(line_numbers[cursor], words[0], "extra item after end");
    end
  endfunction

  // interpolation helpers
  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real clamp(real x, real low, real high);
    return x < low ? low : (x > high ? high : x);
  endfunction

  function automatic int segment(const ref real points [$], input real x);
    int last = points.size() - 2;
    for (int i = 0; i < last; i++) if (x < points[i + 1]) return i;
    return last;
  endfunction

  function automatic int code_segment(const ref int codes [$], input real x);
    int last = codes.size() - 2;
    for (int i = 0; i < last; i++) if (x < codes[i + 1]) return i;
    return last;
  endfunction

  // ring
  function automatic real fine_measured(int row, real vtune);
    int columns = ring_vtune.size();
    real v = clamp(vtune, ring_vtune[0], ring_vtune[columns - 1]);
    int j = segment(ring_vtune, v);
    real a = ring_freq_hz[row * columns + j];
    real b = ring_freq_hz[row * columns + j + 1];
    return a + (b - a) * (v - ring_vtune[j]) / (ring_vtune[j + 1] - ring_vtune[j]);
  endfunction

  // bow is the fraction by which the local slope leaves the secant at the two trim points
  function automatic real fine(int row, real vtune, real bow);
    real low, high, slope, v;
    if (bow == 0.0) return fine_measured(row, vtune);
    low = fine_measured(row, BOW_LOW_V);
    high = fine_measured(row, BOW_HIGH_V);
    slope = (high - low) / (BOW_HIGH_V - BOW_LOW_V);
    v = clamp(vtune, ring_vtune[0], ring_vtune[ring_vtune.size() - 1]);
    return low + slope * (v - BOW_LOW_V)
         + bow * slope / (BOW_HIGH_V - BOW_LOW_V) * (v - BOW_LOW_V) * (v - BOW_HIGH_V);
  endfunction

  // period linear in code between measured codes and beyond them on the end segments, f linear in vtune
  // and clamped at the measured ends
  // each measured code is held as a quadratic in vtune while vtune stays inside one segment, so the ring
  // need not search the tables every step
  typedef struct {
    int  band;
    real bow;
    real v_low, v_high;
    real weight;
    real a0, a1, a2, b0, b1, b2;
  } ring_line_t;

  function automatic void fine_line(int row, int j, real bow, output real c0, output real c1, output real c2);
    int columns = ring_vtune.size();
    real low, high, slope, curve;
    if (bow == 0.0) begin
      real fa = ring_freq_hz[row * columns + j];
      real fb = ring_freq_hz[row * columns + j + 1];
      c1 = (fb - fa) / (ring_vtune[j + 1] - ring_vtune[j]);
      c0 = fa - c1 * ring_vtune[j];
      c2 = 0.0;
    end else begin
      low = fine_measured(row, BOW_LOW_V);
      high = fine_measured(row, BOW_HIGH_V);
      slope = (high - low) / (BOW_HIGH_V - BOW_LOW_V);
      curve = bow * slope / (BOW_HIGH_V - BOW_LOW_V);
      c2 = curve;
      c1 = slope - curve * (BOW_LOW_V + BOW_HIGH_V);
      c0 = low - slope * BOW_LOW_V + curve * BOW_LOW_V * BOW_HIGH_V;
    end
  endfunction

  function automatic ring_line_t ring_line(int band, real vtune, real bow);
    ring_line_t line;
    int columns = ring_vtune.size();
    int i = code_segment(ring_codes, band);
    real first = ring_vtune[0];
    real last = ring_vtune[columns - 1];
    int j;
    real v;
    line.band = band;
    line.bow = bow;
    line.weight = real'(band - ring_codes[i]) / (ring_codes[i + 1] - ring_codes[i]);
    if (vtune < first || vtune >= last) begin
      // clamped ends are constant
      v = vtune < first ? first : last;
      line.v_low = vtune < first ? -1.0e30 : last;
      line.v_high = vtune < first ? first : 1.0e30;
      line.a0 = fine(i, v, bow);
      line.b0 = fine(i + 1, v, bow);
      line.a1 = 0.0;
      line.a2 = 0.0;
      line.b1 = 0.0;
      line.b2 = 0.0;
    end else begin
      j = segment(ring_vtune, vtune);
      line.v_low = bow == 0.0 ? ring_vtune[j] : first;
      line.v_high = bow == 0.0 ? ring_vtune[j + 1] : last;
      fine_line(i, j, bow, line.a0, line.a1, line.a2);
      fine_line(i + 1, j, bow, line.b0, line.b1, line.b2);
    end
    return line;
  endfunction

  function automatic real line_frequency(ring_line_t line, real vtune, real vdd);
    real fa = line.a0 + vtune * (line.a1 + vtune * line.a2);
    real fb = line.b0 + vtune * (line.b1 + vtune * line.b2);
    return 1.0 / ((1.0 - line.weight) / fa + line.weight / fb) + kpush_hz_per_v * (vdd - vdd_v);
  endfunction

  // detector, periodic in phase
  function automatic real held_row(int row, real u);
    int q = held_phase.size();
    real first = held_phase[0];
    real last = held_phase[q - 1];
    real ua, ub, va, vb;
    u = u - $floor(u + 0.5);
    if (u < first || u >= last) begin
      ua = last;
      ub = first + 1.0;
      va = held_v[row * q + q - 1];
      vb = held_v[row * q];
      if (u < first) u = u + 1.0;
    end else begin
      int j = segment(held_phase, u);
      ua = held_phase[j];
      ub = held_phase[j + 1];
      va = held_v[row * q + j];
      vb = held_v[row * q + j + 1];
    end
    return va + (vb - va) * (u - ua) / (ub - ua);
  endfunction

  function automatic real held(real frequency, real u);
    int p = held_freq_hz.size();
    real f, a, b;
    int i;
    if (p == 1) return held_row(0, u);
    f = clamp(frequency, held_freq_hz[0], held_freq_hz[p - 1]);
    i = segment(held_freq_hz, f);
    a = held_row(i, u);
    b = held_row(i + 1, u);
    return a + (b - a) * (f - held_freq_hz[i]) / (held_freq_hz[i + 1] - held_freq_hz[i]);
  endfunction

  // pump, clamped in vin at the current limit
  function automatic real pump_row(int row, real vin);
    int s = pump_vin_v.size();
    real v = clamp(vin, pump_vin_v[0], pump_vin_v[s - 1]);
    int j = segment(pump_vin_v, v);
    real a = pump_i_a[row * s + j];
    real b = pump_i_a[row * s + j + 1];
    return a + (b - a) * (v - pump_vin_v[j]) / (pump_vin_v[j + 1] - pump_vin_v[j]);
  endfunction

  function automatic real pump_current(int code, real vin);
    int i = code_segment(pump_codes, code);
    real a = pump_row(i, vin);
    real b = pump_row(i + 1, vin);
    return a + (b - a) * (code - pump_codes[i]) / (pump_codes[i + 1] - pump_codes[i]);
  endfunction

  // force dac
  function automatic real dac_voltage(int code);
    int i = code_segment(dac_codes, code);
    return dac_v[i] + (dac_v[i + 1] - dac_v[i]) * (code - dac_codes[i]) / (dac_codes[i + 1] - dac_codes[i]);
  endfunction

endpackage
