package txpll_ctrl_pkg;

  // sequencer cycle counts, in reference cycles
  localparam int BIAS_CYCLES = 64;
  localparam int SETTLE_CYCLES = 16;
  localparam int TRIAL_CYCLES = 64;
  localparam int EDGE_CYCLES = 128;
  localparam int EDGE_GUARD = 1;

  // lock detector
  localparam int LOCK_SAMPLES = 64;
  localparam int DIRTY_SAMPLES = 4;
  localparam int RUN_CYCLES = 64;
  localparam int RUN_TOLERANCE = 1;

  // registers
  localparam int NDIV_MIN = 8;
  localparam int NDIV_MAX = 12;
  localparam int NDIV_RESET = 12;
  localparam int ICP_TRIM_RESET = 4;
  localparam int ADDR_NDIV = 0;
  localparam int ADDR_BAND_OVR = 1;
  localparam int ADDR_ICP_TRIM = 2;
  localparam int ADDR_STATUS = 3;

  // preset taps on preset_sel
  localparam int PRESET_LOW = 0;
  localparam int PRESET_MID = 1;
  localparam int PRESET_HIGH = 2;

  localparam int FB_COUNT_BITS = 10;
  localparam int SEARCH_FIRST_BAND = 4;

  typedef enum logic [3:0] {
    STATE_BIAS = 4'd0,
    STATE_TRIAL_SETTLE = 4'd1,
    STATE_TRIAL_COUNT = 4'd2,
    STATE_EDGE_SETTLE = 4'd3,
    STATE_EDGE_COUNT = 4'd4,
    STATE_ACQUIRE = 4'd5,
    STATE_LOCKED = 4'd6,
    STATE_OOR = 4'd7,
    STATE_OVERRIDE_SETTLE = 4'd8,
    STATE_OVERRIDE_COUNT = 4'd9
  } state_t;

endpackage
