// Shared states and timing constants of the nova-strobe control logic.
package strobe_pkg;

  // SEQUENCER STATES (STATUS[7:4])
  typedef enum logic [3:0] {
    ST_START     = 4'd0,   // soft start and precharge, hold closed
    ST_FREE      = 4'd1,   // injection-off count at code 4
    ST_TRIAL     = 4'd2,   // code search in a trial band
    ST_NEIGHBOUR = 4'd3,   // code search in the neighbour band
    ST_FINAL     = 4'd4,   // 128-cycle scan of all codes in the final band
    ST_RELEASED  = 4'd5,   // hold open, pump on, waiting for lock
    ST_LOCKED    = 4'd6,   // lock declared, output may run
    ST_DRAIN     = 4'd7,   // output gated, waiting before gate reset
    ST_HOLD      = 4'd8,   // parked by a hold request
    ST_PARK      = 4'd9,   // parked with run cleared
    ST_LOST      = 4'd10,  // parked after a loss of ref
    ST_FAIL      = 4'd11   // no accepted code, never released
  } state_t;

  // TIMING, IN REFERENCE CYCLES
  localparam int PRECHARGE      = 128;  // reset or restart to the first count
  localparam int SEGMENT_STEP   = 16;   // between regulator segments
  localparam int MEASURE        = 72;   // one count, settling included
  localparam int SETTLE         = 5;    // timer value that opens the window
  localparam int WINDOW         = 64;
  localparam int FINAL_MEASURE  = 136;  // one count in the final band
  localparam int FINAL_WINDOW   = 128;
  localparam int LOCK_WINDOW    = 32;
  localparam int LOCK_WINDOWS   = 4;
  localparam int DRAIN_CYCLES   = 8;    // gate_en low to gate reset
  localparam int LOST_GUARD     = 8;    // loss released to resume

  // REGISTER RESET VALUES
  localparam logic [1:0] RESET_CHANNEL = 2'd3;
  localparam logic [3:0] RESET_ICP0    = 4'd5;   // 4.0 GHz
  localparam logic [3:0] RESET_ICP1    = 4'd6;   // 4.8 GHz
  localparam logic [3:0] RESET_ICP2    = 4'd7;   // 5.6 GHz
  localparam logic [3:0] RESET_ICP3    = 4'd8;   // 6.4 GHz

  // COUNTS AND TARGETS
  localparam int                     COUNT_WIDTH  = 10;
  localparam logic [COUNT_WIDTH-1:0] TARGET_COUNT = 10'd64;
  localparam logic [COUNT_WIDTH-1:0] LOCK_COUNT   = 10'd32;
  localparam logic [2:0]             MIDDLE_CODE  = 3'd4;
  localparam logic [2:0]             FIRST_BAND   = 3'd4;

  // DIV DOMAIN, IN DIV CYCLES
  localparam int QUIET_CYCLES   = 8;    // no ref/4 change to loss
  localparam int HOLD_DELAY     = 4;    // loss to hold switches closed

endpackage
