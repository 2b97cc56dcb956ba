// hilock register map
`ifndef HILOCK_REGS_SVH
`define HILOCK_REGS_SVH

package hilock_regs;

  // Addresses
  localparam logic [4:0] REG_CONTROL        = 5'h00;
  localparam logic [4:0] REG_STATUS         = 5'h01;
  localparam logic [4:0] REG_DWELL          = 5'h02;
  localparam logic [4:0] REG_DISCARD        = 5'h03;
  localparam logic [4:0] REG_SETTLE         = 5'h04;
  localparam logic [4:0] REG_PRESET_WORDS   = 5'h05;
  localparam logic [4:0] REG_TIMEOUT_EDGES  = 5'h06;
  localparam logic [4:0] REG_TIMEOUT_BAND   = 5'h07;
  localparam logic [4:0] REG_TIMEOUT_LOCK   = 5'h08;
  localparam logic [4:0] REG_BAND_WINDOW    = 5'h09;
  localparam logic [4:0] REG_BAND_TARGET    = 5'h0A;
  localparam logic [4:0] REG_LOCK_WINDOW    = 5'h0B;
  localparam logic [4:0] REG_LOCK_TARGET    = 5'h0C;
  localparam logic [4:0] REG_LOCK_TOLERANCE = 5'h0D;
  localparam logic [4:0] REG_BAND           = 5'h0E;
  localparam logic [4:0] REG_CODE           = 5'h0F;
  localparam logic [4:0] REG_WINDOW         = 5'h10;
  localparam logic [4:0] REG_ERRORS         = 5'h11;
  localparam logic [4:0] REG_CLEAN_LOW      = 5'h12;
  localparam logic [4:0] REG_CLEAN_HIGH     = 5'h13;
  localparam logic [4:0] REG_FREQ_COUNT     = 5'h14;
  localparam logic [4:0] REG_RATE           = 5'h15;
  localparam logic [4:0] REG_CLEAN_2        = 5'h16;
  localparam logic [4:0] REG_CLEAN_3        = 5'h17;
  localparam logic [4:0] REG_CENTRE         = 5'h18;
  localparam logic [4:0] REG_WATCH          = 5'h19;
  localparam logic [4:0] REG_WATCH_WINDOW   = 5'h1A;
  localparam logic [4:0] REG_WATCH_TARGET   = 5'h1B;
  localparam logic [4:0] REG_WATCH_OFFSET   = 5'h1C;

  // Reset values
  localparam logic [15:0] RESET_DWELL          = 16'd128;
  localparam logic [15:0] RESET_DISCARD        = 16'd8;
  localparam logic [15:0] RESET_SETTLE         = 16'd256;
  localparam logic [15:0] RESET_PRESET_WORDS   = 16'd1024;
  localparam logic [15:0] RESET_TIMEOUT_EDGES  = 16'd256;
  localparam logic [15:0] RESET_TIMEOUT_BAND   = 16'd1024;
  localparam logic [15:0] RESET_TIMEOUT_LOCK   = 16'd10000;
  localparam logic [15:0] RESET_BAND_WINDOW    = 16'd13;
  localparam logic [15:0] RESET_BAND_TARGET    = 16'd104;
  localparam logic [15:0] RESET_LOCK_WINDOW    = 16'd125;
  localparam logic [15:0] RESET_LOCK_TARGET    = 16'd1000;
  localparam logic [15:0] RESET_LOCK_TOLERANCE = 16'd1;
  localparam logic [15:0] RESET_RATE           = 16'd0;
  localparam logic [15:0] RESET_WATCH          = 16'd0;
  localparam logic [15:0] RESET_WATCH_WINDOW   = 16'd64;
  localparam logic [15:0] RESET_WATCH_TARGET   = 16'd512;
  localparam logic [15:0] RESET_WATCH_OFFSET   = 16'd2;

  // Control bits
  localparam int CONTROL_START       = 0;
  localparam int CONTROL_CLEAR_ERROR = 1;
  localparam int CONTROL_CLEAR_LOSS  = 2;

  // Rate bits
  localparam int RATE_SELECT = 0;

  // Watch bits
  localparam int WATCH_RETRAIN = 0;

  // Status fields
  localparam int STATUS_STATE_LSB   = 0;
  localparam int STATUS_RESULT_LSB  = 4;
  localparam int STATUS_EDGE        = 7;
  localparam int STATUS_BUS_ERROR   = 8;
  localparam int STATUS_SYNCED      = 9;
  localparam int STATUS_LOST_LOCK   = 10;
  localparam int STATUS_LOST_SIGNAL = 11;
  localparam int STATUS_SIGNAL      = 12;

  // Result codes
  localparam logic [2:0] RESULT_IDLE           = 3'd0;
  localparam logic [2:0] RESULT_BUSY           = 3'd1;
  localparam logic [2:0] RESULT_LOCKED         = 3'd2;
  localparam logic [2:0] RESULT_NO_REF_EDGES   = 3'd3;
  localparam logic [2:0] RESULT_NO_REF_LOCK    = 3'd4;
  localparam logic [2:0] RESULT_NO_ERROR_FREE  = 3'd5;
  localparam logic [2:0] RESULT_LOST_LOCK      = 3'd6;
  localparam logic [2:0] RESULT_LOST_SIGNAL    = 3'd7;

  // Sequencer states
  localparam logic [3:0] STATE_IDLE      = 4'd0;
  localparam logic [3:0] STATE_RETRY     = 4'd1;
  localparam logic [3:0] STATE_PRESET    = 4'd2;
  localparam logic [3:0] STATE_BAND      = 4'd3;
  localparam logic [3:0] STATE_BAND_STEP = 4'd4;
  localparam logic [3:0] STATE_REF_LOCK  = 4'd5;
  localparam logic [3:0] STATE_HANDOVER  = 4'd6;
  localparam logic [3:0] STATE_SETTLE    = 4'd7;
  localparam logic [3:0] STATE_SCAN      = 4'd8;
  localparam logic [3:0] STATE_CENTRE    = 4'd9;
  localparam logic [3:0] STATE_LOCKED    = 4'd10;
  localparam logic [3:0] STATE_FAILED    = 4'd11;
  localparam logic [3:0] STATE_REPRESET  = 4'd12;
  localparam logic [3:0] STATE_FINE_HIGH = 4'd13;
  localparam logic [3:0] STATE_FINE_LOW  = 4'd14;
  localparam logic [3:0] STATE_EDGES     = 4'd15;

  // Fixed counts
  localparam int CODES            = 64;
  localparam int CODE_RESET       = 32;
  localparam int COARSE_STEP      = 4;
  localparam int MIN_DISCARD      = 1;
  localparam int MIN_WATCH_OFFSET = 2;
  localparam int SYNC_WORDS       = 4;
  localparam int SYNC_ALLOWANCE   = 32;
  localparam int BAND_STEP_WORDS  = 64;
  localparam int REF_TICK_CYCLES  = 16;
  localparam int BANDS            = 8;

endpackage

`endif
