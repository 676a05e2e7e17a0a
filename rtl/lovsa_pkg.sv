package lovsa_pkg;

  // register addresses
  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_NDIV   = 3'd1;
  localparam logic [2:0] ADDR_BAND   = 3'd2;
  localparam logic [2:0] ADDR_TRIM   = 3'd3;
  localparam logic [2:0] ADDR_STATUS = 3'd4;
  localparam logic [2:0] ADDR_COUNT  = 3'd5;

  // channels
  localparam int unsigned N_MIN = 24;
  localparam int unsigned N_MAX = 32;
  localparam logic [5:0]  N_RESET = 6'd32;

  // reset and start-up codes
  localparam logic [5:0] BAND_START = 6'd32;
  localparam logic [7:0] TRIM_RESET = 8'd128;

  // sequence lengths in reference cycles
  localparam int unsigned START_CYCLES    = 50;
  localparam int unsigned BAND_SETTLE     = 2;
  localparam int unsigned SHORT_COUNT     = 64;
  localparam int unsigned FORCE_SETTLE    = 16;
  localparam int unsigned LONG_COUNT      = 256;
  localparam int unsigned LOCK_SETTLE     = 120;
  localparam int unsigned HANDOVER_COUNTS = 8;

  // ring-cycle tolerances of handover and lock
  localparam int signed RING_TOLERANCE = 4;
  localparam int signed LOCK_TOLERANCE = 2;

  // The capture keeps the sample of one reference edge in its second flip-flop for the whole of the
  // next cycle and extends it to 16 bits in a third, so a sample taken at the edge that starts step
  // cycle k is read in step cycle k + 2.
  localparam int unsigned COUNT_LAG = 2;

  // f/16 edges of one watchdog copy without a reference toggle before it flags
  localparam int unsigned QUIET_EDGES = 3;

  typedef enum logic [2:0] {
    STATE_IDLE        = 3'd0,
    STATE_START       = 3'd1,
    STATE_SEARCH      = 3'd2,
    STATE_TRIM        = 3'd3,
    STATE_HANDOVER    = 3'd4,
    STATE_SETTLE      = 3'd5,
    STATE_LOCKED      = 3'd6,
    STATE_UNREACHABLE = 3'd7
  } state_t;

  // work for the divider
  typedef enum logic [2:0] {
    JOB_NONE,
    JOB_TRIM_COLD,
    JOB_TRIM_RELOCK,
    JOB_BAND,
    JOB_CODE,
    JOB_BRACKET
  } job_t;

  // step entries of the sequencer
  typedef enum logic [3:0] {
    ENTER_NONE,
    ENTER_IDLE,
    ENTER_COLD,
    ENTER_RELOCK,
    ENTER_SEARCH,
    ENTER_WINDOW,
    ENTER_TRIM,
    ENTER_HANDOVER,
    ENTER_MOVE,
    ENTER_FORCE,
    ENTER_CORRECT,
    ENTER_RECOUNT,
    ENTER_SETTLE,
    ENTER_LOCKED,
    ENTER_UNREACHABLE
  } entry_t;

  function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
    logic [7:0] binary;
    binary[7] = gray[7];
    for (int i = 6; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  function automatic logic [7:0] binary_to_gray(input logic [7:0] binary);
    return binary ^ (binary >> 1);
  endfunction

endpackage
