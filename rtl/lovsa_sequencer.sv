module lovsa_sequencer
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
  input  logic        clock,
  input  logic        reset_n,
  input  logic        run,
  input  logic [5:0]  ndiv,
  input  logic        n_accepted,
  input  logic        relock_request,
  input  logic        ref_lost,
  input  logic [15:0] ring_count,
  output state_t      state,
  output logic [5:0]  band,
  output logic [7:0]  trim,
  output logic [8:0]  fcode,
  output logic        tune_force,
  output logic        pump_en,
  output logic        lock,
  output logic        trim_valid,
  output logic        handover_go,
  output logic        cond_prescaler_ok,
  output logic        cond_ring_ok,
  output logic        relock_keep_trim,
  output logic        lol_event,
  output logic        unreachable_event,
  output logic [7:0]  count_error,
  output logic [12:0] speed
);

  localparam logic [8:0]  CODE_LOW   = 9'(FCODE_LOW);
  localparam logic [8:0]  CODE_HIGH  = 9'(FCODE_HIGH);
  localparam logic [8:0]  CODE_MID   = 9'(FCODE_MID);
  localparam logic [8:0]  CODE_MIN   = 9'(FCODE_MIN);
  localparam logic [8:0]  CODE_MAX   = 9'(FCODE_MAX);
  localparam logic [8:0]  CODE_SPLIT = 9'((FCODE_LOW + FCODE_HIGH) / 2);
  localparam logic [29:0] TRIM_NUMERATOR = 30'(TRIM_PRODUCT * (FCODE_HIGH - FCODE_LOW));

  // Step cycles at which a window reads its first and its last sample. Cycle 0 of a step is the
  // first cycle with the step's band and code applied. The high trim code waits one cycle after the
  // last low sample, so that sample is taken with the low code still applied.
  localparam logic [9:0] START_END    = 10'(START_CYCLES - 1);
  localparam logic [9:0] FORCE_END    = 10'(FORCE_SETTLE - 1);
  localparam logic [9:0] SEARCH_OPEN  = 10'(BAND_SETTLE + COUNT_LAG);
  localparam logic [9:0] SEARCH_CLOSE = 10'(BAND_SETTLE + COUNT_LAG + SHORT_COUNT);
  localparam logic [9:0] LONG_OPEN    = 10'(FORCE_SETTLE + COUNT_LAG);
  localparam logic [9:0] LONG_CLOSE   = 10'(FORCE_SETTLE + COUNT_LAG + LONG_COUNT);
  localparam logic [9:0] TRIM_SWITCH  = 10'(FORCE_SETTLE + LONG_COUNT);
  localparam logic [9:0] HIGH_OPEN    = 10'(2 * FORCE_SETTLE + LONG_COUNT + 1 + COUNT_LAG);
  localparam logic [9:0] HIGH_CLOSE   = 10'(2 * FORCE_SETTLE + 2 * LONG_COUNT + 1 + COUNT_LAG);
  localparam logic [9:0] FREE_OPEN    = 10'(COUNT_LAG);
  localparam logic [9:0] FREE_CLOSE   = 10'(COUNT_LAG + LONG_COUNT);
  localparam logic [9:0] SETTLE_END   = 10'(LOCK_SETTLE - 1);

  localparam int unsigned HANDOVER_BITS = $clog2(HANDOVER_COUNTS + 1);
  localparam logic [HANDOVER_BITS-1:0] LAST_COUNT = HANDOVER_BITS'(HANDOVER_COUNTS - 1);

  entry_t      entry;
  job_t        job;
  logic [9:0]  cycle;
  logic        relocking;
  logic        ref_lost_before, ref_returned, restart;

  // window
  logic [15:0] window_start, window_cycles;
  logic [11:0] window_edges;
  logic        edge_shift, borrow_end, borrow_start;
  logic signed [17:0] window_error;
  logic        opens, closes;
  logic [7:0]  error_saturated;

  // search
  logic [5:0]  search_base, search_bits, trial_bits, kept_bits, search_final;
  logic [2:0]  search_bit;
  logic        search_window, keep, widen;
  logic [12:0] count_short, count_last, count_kept, count_mid, count_up;
  logic        kept_last, kept_any, start_up;
  logic signed [13:0] step_measured;
  logic [7:0]  step, step_next;
  logic [5:0]  band_found, n_band, window_low, band_predicted;

  // trim
  logic [15:0] count_low, count_high;
  logic [7:0]  trim_cold;
  logic [5:0]  n_trim;
  logic        trim_bad, trim_fits;

  // handover
  logic [HANDOVER_BITS-1:0] handover_count;
  logic        band_moved, first_in_band, cond_ring_now, cond_prescaler_now, edge_miss;
  logic [8:0]  base_code, code_previous, partner_code, code_clamped;
  logic [15:0] base_count, count_previous, partner_count;
  logic signed [10:0] slope_code;
  logic signed [17:0] slope_count, secant_code, secant_count;
  logic        slope_scaled;
  logic        use_trim_slope, secant_ok;
  logic signed [11:0] code_offset, code_candidate;
  logic        code_above, code_below, code_end, move_up, band_room, end_up, end_down, end_move;
  logic [8:0]  code_step, code_next;

  // nearest measured points below and above the target
  logic        below_valid, above_valid, last_below, last_above;
  logic [8:0]  below_code, above_code, bracket_span, bracket_offset, bracket_code;
  logic [9:0]  below_weight, above_weight, point_weight;
  logic        point_below, bracket_next, bracket_closed;

  // lock
  logic signed [3:0]  lock_sum;
  logic signed [18:0] lock_sum_next;
  logic        lol_now;

  // divider
  logic        divide_start, divide_done, divide_overflow;
  logic [9:0]  quotient;
  logic [29:0] numerator;
  logic [23:0] denominator;
  logic [13:0] multiplicand;
  logic [8:0]  multiplier;
  logic [22:0] product;
  logic [11:0] n_squared, n_trim_squared;
  logic signed [17:0] distance;
  logic [13:0] distance_magnitude;
  logic [8:0]  slope_code_magnitude;
  logic [16:0] slope_count_magnitude;
  logic        code_negative;
  logic [3:0]  n_step;
  logic [9:0]  band_jump;

  // windows
  assign window_cycles = ring_count - window_start;

  // The f/16 edge count is taken on the edge that lies furthest from the window's opening phase: the
  // wrap of the low four bits for an opening phase of 4 to 11, else their half-way point 8 cycles
  // on. A count within 4 cycles of 256N then holds exactly 16N of those edges wherever it opens.
  // Moving both ends back by 8 cycles borrows from bit 4 only where bit 3 is low.
  assign edge_shift   = window_start[3] ~^ window_start[2];
  assign borrow_end   = edge_shift && !ring_count[3];
  assign borrow_start = edge_shift && !window_start[3];
  assign window_edges = ring_count[15:4] - window_start[15:4] - {11'd0, borrow_end} + {11'd0, borrow_start};

  assign window_error  = $signed({2'b00, window_cycles}) - $signed({4'd0, ndiv, 8'd0});
  assign error_saturated = window_error > 18'sd127  ? 8'sd127 :
                           window_error < -18'sd127 ? -8'sd127 : window_error[7:0];

  always_comb begin
    opens  = 1'b0;
    closes = 1'b0;
    case (state)
      STATE_SEARCH: begin
        opens  = cycle == SEARCH_OPEN;
        closes = cycle == SEARCH_CLOSE;
      end
      STATE_TRIM: begin
        opens  = cycle == LONG_OPEN || cycle == HIGH_OPEN;
        closes = cycle == LONG_CLOSE || cycle == HIGH_CLOSE;
      end
      STATE_HANDOVER: begin
        opens  = job == JOB_NONE && cycle == LONG_OPEN;
        closes = job == JOB_NONE && cycle == LONG_CLOSE;
      end
      // back-to-back windows, each one's last sample is the next one's first
      STATE_IDLE, STATE_LOCKED, STATE_UNREACHABLE: begin
        closes = cycle == FREE_CLOSE;
        opens  = cycle == FREE_OPEN || closes;
      end
      default: ;
    endcase
  end

  // band search
  assign count_short  = window_cycles > 16'd8191 ? 13'd8191 : window_cycles[12:0];
  assign trial_bits   = search_bits | (6'd1 << search_bit);
  assign keep         = window_cycles <= {4'd0, ndiv, 6'd0};
  assign kept_bits    = keep ? trial_bits : search_bits;
  assign search_final = search_base + kept_bits;
  assign widen        = search_window && (kept_bits == 6'd0 || kept_bits == 6'd7)
                        && search_final != 6'd0 && search_final != 6'd63;

  // The last two trials of a search are always neighbouring bands, so their counts give the band step.
  assign step_measured = kept_last ? $signed({1'b0, count_short}) - $signed({1'b0, count_last})
                                   : $signed({1'b0, count_last}) - $signed({1'b0, count_short});
  assign step_next = step_measured < 14'sd1   ? 8'd1 :
                     step_measured > 14'sd255 ? 8'd255 : step_measured[7:0];

  // mid-range count of the final band, one step below the last trial if no trial was kept
  assign count_mid = keep     ? count_short :
                     kept_any ? count_kept  :
                     count_short > {5'd0, step_next} ? count_short - {5'd0, step_next} : 13'd0;

  // The search ends on the highest band whose mid-range count is at or below the target. The trim
  // of a cold start and the handover of a relock take the band above instead where that band's
  // mid-range count, estimated one band step up, lies nearer the target, so the loop locks within
  // half a band step of mid-range and keeps room for drift at either end of the tune range.
  assign count_up = count_mid + {5'd0, step_next};
  assign start_up = search_final != 6'd63
                    && {2'b00, ndiv, 6'd0} > {1'b0, count_mid}
                    && {2'b00, ndiv, 6'd0} - {1'b0, count_mid} > {7'd0, step_next[7:1]};

  // handover judgement
  assign cond_ring_now      = window_error >= -18'(RING_TOLERANCE) && window_error <= 18'(RING_TOLERANCE);
  assign cond_prescaler_now = window_edges == {2'b00, ndiv, 4'd0};

  // Only a ring tolerance wider than a quarter f/16 period (4 cycles) can meet the ring condition and
  // miss the edge count by the window's placement. Such a count is taken again rather than corrected,
  // because a correction would aim at the same edge.
  assign edge_miss = cond_ring_now && !cond_prescaler_now;

  // A judged point replaces the bracket end on its side. With both ends known the next code comes from
  // regula falsi on their distances from the target, else from the slope below.
  assign point_below  = window_error[17];
  assign point_weight = point_below ? (-window_error > 18'sd1023 ? 10'd1023 : 10'(-window_error))
                                    : (window_error > 18'sd1023 ? 10'd1023 : window_error[9:0]);
  assign bracket_next = point_below ? above_valid : below_valid;

  // correction slope: the nearer trim point on the first correction of a cold start, the trim slope
  // on the first correction of a relock or after a band move, then the last two points, which lie on
  // one side of the target until it is bracketed
  always_comb begin
    use_trim_slope = 1'b0;
    partner_code   = code_previous;
    partner_count  = count_previous;
    if (first_in_band) begin
      if (relocking || band_moved) begin
        use_trim_slope = 1'b1;
      end else if (fcode <= CODE_SPLIT) begin
        partner_code  = CODE_LOW;
        partner_count = count_low;
      end else begin
        partner_code  = CODE_HIGH;
        partner_count = count_high;
      end
    end
  end

  assign secant_code  = $signed({9'd0, fcode}) - $signed({9'd0, partner_code});
  assign secant_count = $signed({2'b00, window_cycles}) - $signed({2'b00, partner_count});
  assign secant_ok    = secant_code != 18'sd0 && secant_count != 18'sd0
                        && secant_code[17] == secant_count[17];

  // lock detector on single windows and on their sum
  assign lock_sum_next = 19'(lock_sum) + 19'(window_error);
  assign lol_now = state == STATE_LOCKED && closes
                   && (window_error > 18'(LOCK_TOLERANCE) || window_error < -18'(LOCK_TOLERANCE)
                       || lock_sum_next > 19'(LOCK_TOLERANCE) || lock_sum_next < -19'(LOCK_TOLERANCE));

  // divider work
  assign n_squared      = {6'd0, ndiv} * {6'd0, ndiv};
  assign n_trim_squared = {6'd0, n_trim} * {6'd0, n_trim};
  // both channels lie in 24 to 32
  assign n_step         = ndiv > n_band ? 4'(ndiv - n_band) : 4'(n_band - ndiv);
  assign band_jump      = n_step * n_band;

  assign distance = $signed({4'd0, ndiv, 8'd0}) - $signed({2'b00, base_count});
  assign distance_magnitude = distance[17] ? (-distance > 18'sd16383 ? 14'd16383 : 14'(-distance))
                                           : (distance > 18'sd16383 ? 14'd16383 : distance[13:0]);
  assign slope_code_magnitude  = slope_code[10]  ? 9'(-slope_code)   : slope_code[8:0];
  assign slope_count_magnitude = slope_count[17] ? 17'(-slope_count) : slope_count[16:0];
  assign code_negative = distance[17] ^ slope_code[10] ^ slope_count[17];

  assign product = {9'd0, multiplicand} * {14'd0, multiplier};

  always_comb begin
    multiplicand = '0;
    multiplier   = '0;
    numerator    = '0;
    denominator  = '0;
    case (job)
      JOB_TRIM_COLD: begin
        numerator   = TRIM_NUMERATOR;
        denominator = {count_high - count_low, 8'd0};
      end
      JOB_TRIM_RELOCK: begin
        multiplicand = {2'd0, n_trim_squared};
        multiplier   = {1'b0, trim_cold};
        numerator    = {7'd0, product};
        denominator  = {12'd0, n_squared};
      end
      // The period, not the frequency, is linear in the band code, so the band step measured at
      // N_band is scaled by N_band / N for the new channel.
      JOB_BAND: begin
        multiplicand = {6'd0, step};
        multiplier   = {3'd0, ndiv};
        numerator    = {14'd0, band_jump, 6'd0};
        denominator  = {10'd0, product[13:0]};
      end
      JOB_CODE: begin
        multiplicand = distance_magnitude;
        multiplier   = slope_code_magnitude;
        numerator    = slope_scaled ? {product[21:0], 8'd0} : {7'd0, product};
        denominator  = {7'd0, slope_count_magnitude};
      end
      JOB_BRACKET: begin
        multiplicand = {4'd0, below_weight};
        multiplier   = bracket_span;
        numerator    = {7'd0, product};
        denominator  = {13'd0, {1'b0, below_weight} + {1'b0, above_weight}};
      end
      default: ;
    endcase
  end

  lovsa_divider #(
    .NUMERATOR_BITS(30),
    .DENOMINATOR_BITS(24),
    .QUOTIENT_BITS(10)
  ) divider (
    .clock      (clock),
    .reset_n    (reset_n),
    .start      (divide_start),
    .numerator  (numerator),
    .denominator(denominator),
    .done       (divide_done),
    .quotient   (quotient),
    .overflow   (divide_overflow)
  );

  assign trim_fits = !divide_overflow && quotient >= 10'(TRIM_MIN) && quotient <= 10'(TRIM_MAX);

  // handover code from the divider
  assign code_offset    = code_negative ? -$signed({2'b00, quotient}) : $signed({2'b00, quotient});
  assign code_candidate = $signed({3'd0, base_code}) + code_offset;
  // A first code on an end of the range already moves the band, since the loop could not track there.
  assign code_above     = divide_overflow ? !code_negative : code_candidate >= $signed({3'd0, CODE_MAX});
  assign code_below     = divide_overflow ? code_negative : code_candidate <= $signed({3'd0, CODE_MIN});
  assign code_clamped   = code_above ? CODE_MAX : code_below ? CODE_MIN : code_candidate[8:0];

  // After a count, a code that rounds back onto the last one steps by one code instead, and one held
  // at the end of the range moves the band.
  assign code_end  = code_clamped == fcode && (code_negative ? fcode == CODE_MIN : fcode == CODE_MAX);
  assign code_step = code_clamped != fcode ? code_clamped : code_negative ? fcode - 9'd1 : fcode + 9'd1;
  assign move_up   = closes ? end_up : !code_negative;
  assign band_room = move_up ? band != 6'd63 : band != 6'd0;

  // A count that meets the handover at an end of the tune range leaves the loop no room to track, so
  // the band moves once and the handover starts again in the next band.
  assign end_up   = fcode == CODE_MAX;
  assign end_down = fcode == CODE_MIN;
  assign end_move = (end_up || end_down) && !band_moved && band_room;

  // Regula falsi is kept strictly inside the bracket, so every count narrows it. The ends are
  // measured codes, which lie inside FCODE_MIN..FCODE_MAX.
  assign bracket_span   = above_code - below_code;
  assign bracket_closed = {1'b0, above_code} <= {1'b0, below_code} + 10'd1;
  assign bracket_offset = quotient == 10'd0 ? 9'd1 :
                          quotient >= {1'b0, bracket_span} ? bracket_span - 9'd1 : quotient[8:0];
  assign bracket_code   = below_code + bracket_offset;
  assign code_next      = job == JOB_BRACKET ? bracket_code : handover_count != '0 ? code_step : code_clamped;

  // relock band from the band step, for the new N
  always_comb begin
    if (divide_overflow || quotient > 10'd63)
      band_predicted = ndiv > n_band ? 6'd63 : 6'd0;
    else if (ndiv > n_band)
      band_predicted = {1'b0, band_found} + {1'b0, quotient[5:0]} > 7'd63 ? 6'd63 : band_found + quotient[5:0];
    else
      band_predicted = band_found < quotient[5:0] ? 6'd0 : band_found - quotient[5:0];
  end

  // next step
  assign ref_returned = ref_lost_before && !ref_lost;
  assign restart = n_accepted || relock_request || (ref_returned && state != STATE_UNREACHABLE);

  always_comb begin
    entry = ENTER_NONE;
    if (!run) begin
      if (state != STATE_IDLE) entry = ENTER_IDLE;
    end else if (ref_lost)
      entry = ENTER_NONE;
    else if (state == STATE_IDLE)
      entry = ENTER_COLD;
    else if (restart && trim_valid)
      entry = ENTER_RELOCK;
    else if (restart)
      entry = ENTER_COLD;
    else
      case (state)
        STATE_START:
          if (!relocking) begin
            if (cycle == START_END) entry = ENTER_SEARCH;
          end else if (job == JOB_NONE && cycle >= FORCE_END) begin
            entry = ENTER_WINDOW;
          end
        STATE_SEARCH:
          if (closes && search_bit == 3'd0) begin
            if (widen)           entry = ENTER_SEARCH;
            else if (!relocking) entry = ENTER_TRIM;
            else if (trim_bad)   entry = ENTER_UNREACHABLE;
            else                 entry = ENTER_HANDOVER;
          end
        STATE_TRIM:
          if (closes && cycle == HIGH_CLOSE && window_cycles <= count_low)
            entry = ENTER_UNREACHABLE;
          else if (divide_done && job == JOB_TRIM_COLD && trim_fits)
            entry = ENTER_HANDOVER;
          else if (divide_done && job == JOB_TRIM_COLD)
            entry = ENTER_UNREACHABLE;
        STATE_HANDOVER:
          if (divide_done && job == JOB_BRACKET) begin
            if (bracket_closed) entry = ENTER_UNREACHABLE;
            else                entry = ENTER_FORCE;
          end else if (divide_done && job == JOB_CODE) begin
            // a count on the end of the range would move the band anyway, so the band moves at once
            if (!(code_above || code_below))                 entry = ENTER_FORCE;
            else if (!band_moved && band_room)               entry = ENTER_MOVE;
            else if (handover_count != '0 && !code_end)      entry = ENTER_FORCE;
            else                                             entry = ENTER_UNREACHABLE;
          end else if (closes) begin
            if (cond_ring_now && cond_prescaler_now && end_move) entry = ENTER_MOVE;
            else if (cond_ring_now && cond_prescaler_now) entry = ENTER_SETTLE;
            else if (handover_count == LAST_COUNT)   entry = ENTER_UNREACHABLE;
            else if (edge_miss)                      entry = ENTER_RECOUNT;
            else                                     entry = ENTER_CORRECT;
          end
        STATE_SETTLE:
          if (cycle == SETTLE_END) entry = ENTER_LOCKED;
        STATE_LOCKED:
          if (lol_now) entry = ENTER_RELOCK;
        default: ;
      endcase
  end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state             <= STATE_IDLE;
      band              <= BAND_START;
      trim              <= TRIM_RESET;
      fcode             <= CODE_MID;
      tune_force        <= 1'b0;
      pump_en           <= 1'b0;
      lock              <= 1'b0;
      trim_valid        <= 1'b0;
      handover_go       <= 1'b0;
      cond_prescaler_ok <= 1'b0;
      cond_ring_ok      <= 1'b0;
      relock_keep_trim  <= 1'b0;
      lol_event         <= 1'b0;
      unreachable_event <= 1'b0;
      count_error       <= '0;
      job               <= JOB_NONE;
      divide_start      <= 1'b0;
      cycle             <= '0;
      relocking         <= 1'b0;
      ref_lost_before   <= 1'b0;
      window_start      <= '0;
      search_base       <= '0;
      search_bits       <= '0;
      search_bit        <= '0;
      search_window     <= 1'b0;
      count_last        <= '0;
      count_kept        <= '0;
      kept_last         <= 1'b0;
      kept_any          <= 1'b0;
      step              <= 8'd1;
      band_found        <= BAND_START;
      n_band            <= N_RESET;
      window_low        <= '0;
      count_low         <= '0;
      count_high        <= '0;
      trim_cold         <= TRIM_RESET;
      n_trim            <= N_RESET;
      trim_bad          <= 1'b0;
      handover_count    <= '0;
      band_moved        <= 1'b0;
      first_in_band     <= 1'b0;
      below_valid       <= 1'b0;
      above_valid       <= 1'b0;
      last_below        <= 1'b0;
      last_above        <= 1'b0;
      below_code        <= CODE_LOW;
      above_code        <= CODE_HIGH;
      below_weight      <= '0;
      above_weight      <= '0;
      base_code         <= CODE_MID;
      base_count        <= '0;
      code_previous     <= CODE_MID;
      count_previous    <= '0;
      slope_code        <= '0;
      slope_count       <= '0;
      slope_scaled      <= 1'b0;
      lock_sum          <= '0;
      speed             <= '0;
    end else begin
      handover_go       <= 1'b0;
      relock_keep_trim  <= 1'b0;
      lol_event         <= 1'b0;
      unreachable_event <= 1'b0;
      divide_start      <= 1'b0;
      ref_lost_before   <= ref_lost;

      // The reference has only just come back, so the sequence holds until the restart.
      if (ref_lost) begin
        lock    <= 1'b0;
        pump_en <= 1'b0;
      end else begin
        if (cycle != '1) cycle <= cycle + 10'd1;

        if (opens) window_start <= ring_count;
        if (closes && state != STATE_SEARCH) count_error <= error_saturated;

        // work inside a step
        case (state)
          STATE_START:
            if (divide_done)
              case (job)
                JOB_BAND: begin
                  window_low <= band_predicted < 6'd4 ? 6'd0 :
                                band_predicted > 6'd59 ? 6'd56 : band_predicted - 6'd4;
                  job        <= JOB_NONE;
                end
                default: ;
              endcase

          // the relock trim is worked out while the search runs
          STATE_SEARCH: begin
            if (divide_done && job == JOB_TRIM_RELOCK) begin
              job      <= JOB_NONE;
              trim_bad <= !trim_fits;
              if (trim_fits) trim <= quotient[7:0];
            end
            if (closes) begin
              if (!search_window && search_bit == 3'd5) speed <= count_short;
              count_last  <= count_short;
              kept_last   <= keep;
              search_bits <= kept_bits;
              if (keep) begin
                count_kept <= count_short;
                kept_any   <= 1'b1;
              end
              if (search_bit != 3'd0) begin
                search_bit <= search_bit - 3'd1;
                band       <= search_base + (kept_bits | (6'd1 << (search_bit - 3'd1)));
                cycle      <= '0;
              end else begin
                band       <= search_final + {5'd0, start_up};
                band_found <= search_final + {5'd0, start_up};
                n_band     <= ndiv;
                step       <= step_next;
              end
            end
          end

          STATE_TRIM: begin
            if (cycle == TRIM_SWITCH) fcode <= CODE_HIGH;
            if (closes && cycle == LONG_CLOSE) count_low <= window_cycles;

            // the lower trim point is nearer when both lie above the target
            if (closes && point_below) begin
              below_valid  <= 1'b1;
              below_code   <= cycle == LONG_CLOSE ? CODE_LOW : CODE_HIGH;
              below_weight <= point_weight;
            end else if (closes && !above_valid) begin
              above_valid  <= 1'b1;
              above_code   <= cycle == LONG_CLOSE ? CODE_LOW : CODE_HIGH;
              above_weight <= point_weight;
            end
            if (closes && cycle == HIGH_CLOSE) begin
              count_high   <= window_cycles;
              job          <= JOB_TRIM_COLD;
              divide_start <= 1'b1;
            end
            if (divide_done && job == JOB_TRIM_COLD) begin
              job <= JOB_NONE;
              if (trim_fits) begin
                trim       <= quotient[7:0];
                trim_cold  <= quotient[7:0];
                n_trim     <= ndiv;
                trim_valid <= 1'b1;
              end
            end
          end

          // Illinois rule: an end kept for a second count in a row has its distance halved
          STATE_HANDOVER:
            if (closes) begin
              cond_ring_ok      <= cond_ring_now;
              cond_prescaler_ok <= cond_prescaler_now;
              handover_count    <= handover_count + 1'b1;
              last_below        <= point_below;
              last_above        <= !point_below;
              if (point_below) begin
                below_valid  <= 1'b1;
                below_code   <= fcode;
                below_weight <= point_weight;
                if (last_below) above_weight <= above_weight >> 1;
              end else begin
                above_valid  <= 1'b1;
                above_code   <= fcode;
                above_weight <= point_weight;
                if (last_above) below_weight <= below_weight >> 1;
              end
            end

          STATE_LOCKED:
            if (closes) begin
              lock_sum  <= lock_sum_next[3:0];
              lol_event <= lol_now;
            end

          default: ;
        endcase

        if (closes && (state == STATE_IDLE || state == STATE_LOCKED || state == STATE_UNREACHABLE))
          cycle <= FREE_OPEN + 10'd1;

        // entering a step
        case (entry)
          ENTER_IDLE: begin
            state      <= STATE_IDLE;
            band       <= BAND_START;
            fcode      <= CODE_MID;
            tune_force <= 1'b0;
            pump_en    <= 1'b0;
            lock       <= 1'b0;
            job        <= JOB_NONE;
            cycle      <= '0;
          end

          ENTER_COLD: begin
            state      <= STATE_START;
            relocking  <= 1'b0;
            trim_valid <= 1'b0;
            band       <= BAND_START;
            fcode      <= CODE_MID;
            tune_force <= 1'b1;
            pump_en    <= 1'b0;
            lock       <= 1'b0;
            job        <= JOB_NONE;
            cycle      <= '0;
          end

          ENTER_RELOCK: begin
            state            <= STATE_START;
            relocking        <= 1'b1;
            relock_keep_trim <= 1'b1;
            fcode            <= CODE_MID;
            tune_force       <= 1'b1;
            pump_en          <= 1'b0;
            lock             <= 1'b0;
            trim_bad         <= 1'b0;
            job              <= JOB_BAND;
            divide_start     <= 1'b1;
            cycle            <= '0;
          end

          ENTER_SEARCH: begin
            state         <= STATE_SEARCH;
            search_window <= 1'b0;
            search_base   <= '0;
            search_bit    <= 3'd5;
            search_bits   <= '0;
            kept_any      <= 1'b0;
            band          <= BAND_START;
            cycle         <= '0;
          end

          ENTER_WINDOW: begin
            state         <= STATE_SEARCH;
            job           <= JOB_TRIM_RELOCK;
            divide_start  <= 1'b1;
            search_window <= 1'b1;
            search_base   <= window_low;
            search_bit    <= 3'd2;
            search_bits   <= '0;
            kept_any      <= 1'b0;
            band          <= window_low + 6'd4;
            cycle         <= '0;
          end

          ENTER_TRIM: begin
            state       <= STATE_TRIM;
            fcode       <= CODE_LOW;
            below_valid <= 1'b0;
            above_valid <= 1'b0;
            cycle       <= '0;
          end

          ENTER_HANDOVER: begin
            state          <= STATE_HANDOVER;
            handover_count <= '0;
            band_moved     <= 1'b0;
            first_in_band  <= 1'b1;
            last_below     <= 1'b0;
            last_above     <= 1'b0;
            if (relocking) begin
              below_valid <= 1'b0;
              above_valid <= 1'b0;
              base_code   <= CODE_MID;
              base_count  <= {1'b0, start_up ? count_up : count_mid, 2'b00};
              slope_code   <= {3'd0, trim};
              slope_scaled <= 1'b1;
              slope_count  <= 18'(TRIM_PRODUCT);
            end else begin
              base_code   <= CODE_LOW;
              base_count  <= count_low;
              slope_code   <= 11'(FCODE_HIGH - FCODE_LOW);
              slope_scaled <= 1'b0;
              slope_count  <= {2'b00, count_high - count_low};
            end
            job          <= JOB_CODE;
            divide_start <= 1'b1;
            cycle        <= '0;
          end

          // A band step moves the needed count by four 64-cycle steps. After a count the slope of the
          // last points belongs to the old band, so the trim slope is taken.
          ENTER_MOVE: begin
            band          <= move_up ? band + 6'd1 : band - 6'd1;
            band_found    <= move_up ? band + 6'd1 : band - 6'd1;
            band_moved    <= 1'b1;
            first_in_band <= 1'b1;
            below_valid   <= 1'b0;
            above_valid   <= 1'b0;
            last_below    <= 1'b0;
            last_above    <= 1'b0;
            if (closes) begin
              base_code    <= fcode;
              base_count   <= move_up ? window_cycles + {6'd0, step, 2'b00} : window_cycles - {6'd0, step, 2'b00};
              slope_code   <= {3'd0, trim};
              slope_scaled <= 1'b1;
              slope_count  <= 18'(TRIM_PRODUCT);
              job          <= JOB_CODE;
            end else begin
              if (handover_count != '0) begin
                slope_code   <= {3'd0, trim};
                slope_scaled <= 1'b1;
                slope_count  <= 18'(TRIM_PRODUCT);
              end
              base_count <= move_up ? base_count + {6'd0, step, 2'b00} : base_count - {6'd0, step, 2'b00};
            end
            divide_start  <= 1'b1;
          end

          ENTER_FORCE: begin
            fcode <= code_next;
            job   <= JOB_NONE;
            cycle <= '0;
          end

          // the code has settled already, so the next window opens after the capture lag
          ENTER_RECOUNT: cycle <= 10'(FORCE_SETTLE);

          ENTER_CORRECT: begin
            first_in_band  <= 1'b0;
            base_code      <= fcode;
            base_count     <= window_cycles;
            code_previous  <= fcode;
            count_previous <= window_cycles;
            if (use_trim_slope || !secant_ok) begin
              slope_code   <= {3'd0, trim};
              slope_scaled <= 1'b1;
              slope_count  <= 18'(TRIM_PRODUCT);
            end else begin
              slope_code   <= secant_code[10:0];
              slope_scaled <= 1'b0;
              slope_count  <= secant_count;
            end
            if (bracket_next) job <= JOB_BRACKET;
            else              job <= JOB_CODE;
            divide_start <= 1'b1;
          end

          ENTER_SETTLE: begin
            state       <= STATE_SETTLE;
            handover_go <= 1'b1;
            tune_force  <= 1'b0;
            pump_en     <= 1'b1;
            cycle       <= '0;
          end

          ENTER_LOCKED: begin
            state    <= STATE_LOCKED;
            lock     <= 1'b1;
            lock_sum <= '0;
            cycle    <= '0;
          end

          ENTER_UNREACHABLE: begin
            state             <= STATE_UNREACHABLE;
            unreachable_event <= 1'b1;
            fcode             <= CODE_MID;
            tune_force        <= 1'b1;
            pump_en           <= 1'b0;
            lock              <= 1'b0;
            job               <= JOB_NONE;
            cycle             <= '0;
          end

          default: ;
        endcase
      end
    end

endmodule
