// Sequence counts and trim constants shared by the control logic and the loop model.
package waimea_pkg;

  // START-UP
  localparam int BIAS_CYCLES = 64;

  // BAND SEARCH
  localparam int SEARCH_FIRST_SETTLE = 32;   // preset middle from power-up
  localparam int SEARCH_SETTLE = 16;         // after each band step
  localparam int SEARCH_WINDOW = 256;
  localparam int SEARCH_STEPS = 4;

  // GAIN MEASUREMENT
  localparam int GAIN_SETTLE = 64;           // preset bench: 0.90 us to one count at ss
  localparam int GAIN_WINDOW = 1536;

  // PLACE
  localparam int PLACE_LOW_PERMILLE = 200;   // lock point kept within 0.2 to 0.8 of the preset span
  localparam int PLACE_HIGH_PERMILLE = 800;

  // TRIM
  localparam int TRIM_CYCLES = 8;
  localparam int K_DEFAULT = 520;            // 3 MHz with the charge slope at the lock point
  localparam int ICP_MIN = 1;
  localparam int ICP_MAX = 31;

  // CLOSE
  localparam int CLOSE_CYCLES = 32;

  // LOCK DETECTOR
  localparam int LOCK_WINDOW = 64;
  localparam int LOCK_WINDOWS = 16;
  localparam int LOCK_LOSS_SUM = 2;

  // FEEDBACK COUNT
  localparam int COUNT_BITS = 12;            // widest window count is about 1870 at 70 MHz

  // REGISTER DEFAULTS
  localparam int MANUAL_BAND_DEFAULT = 8;
  localparam int MANUAL_CODE_DEFAULT = 20;

  // PRESET CODES
  localparam logic [1:0] PRESET_RELEASED = 2'd0;
  localparam logic [1:0] PRESET_LOW = 2'd1;
  localparam logic [1:0] PRESET_MIDDLE = 2'd2;
  localparam logic [1:0] PRESET_HIGH = 2'd3;

endpackage
