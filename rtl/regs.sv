// Register block
`default_nettype none

`include "hilock_regs.svh"

module regs (
  input  logic        clk,
  input  logic        rst_n,

  // Bus
  input  logic [4:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  input  logic        bus_write,
  input  logic        bus_read,
  output logic [15:0] bus_rdata,

  // Settings
  output logic        start,
  output logic [15:0] dwell,
  output logic [15:0] discard,
  output logic [15:0] settle,
  output logic [15:0] preset_words,
  output logic [15:0] timeout_edges,
  output logic [15:0] timeout_band,
  output logic [15:0] timeout_lock,
  output logic [15:0] band_window,
  output logic [15:0] band_target,
  output logic [15:0] lock_window,
  output logic [15:0] lock_target,
  output logic [15:0] lock_tolerance,
  output logic        rate_select,
  output logic        watch_retrain,
  output logic [15:0] watch_window,
  output logic [15:0] watch_target,
  output logic [15:0] watch_offset,
  output logic        clear_loss,
  output logic        centre_write,
  output logic [5:0]  centre,

  // Results
  input  logic [3:0]  state,
  input  logic [2:0]  result,
  input  logic        edge_flag,
  input  logic        synced,
  input  logic        lost_lock,
  input  logic        lost_signal,
  input  logic        signal,
  input  logic [2:0]  band,
  input  logic [5:0]  code,
  input  logic [5:0]  target_code,
  input  logic [5:0]  window_first,
  input  logic [5:0]  window_last,
  input  logic [15:0] errors,
  input  logic [63:0] clean_map,
  input  logic [15:0] freq_count
);

  import hilock_regs::*;

  logic        bus_error;
  logic        writable;
  logic        mapped;
  logic [15:0] read_value;
  logic        refused;
  logic        centre_pending;
  logic        centre_wide;
  logic [5:0]  centre_value;
  logic        centre_inside;

  // Refuse values out of range by their own enables, so that the data stays off every other write path
  assign refused = (bus_addr == REG_DISCARD && bus_wdata < 16'(MIN_DISCARD))
                   || (bus_addr == REG_WATCH_OFFSET && bus_wdata < 16'(MIN_WATCH_OFFSET));

  // Take a new centre only inside the trained window, once locked
  // The write is held for a word and checked then, because the bus data has only half a word clock.
  assign centre_inside = state == STATE_LOCKED && !centre_wide
                         && centre_value >= window_first && centre_value <= window_last;
  assign centre_write  = centre_pending && centre_inside;
  assign centre        = centre_value;

  // Decode the address
  always_comb begin
    writable   = 1'b1;
    mapped     = 1'b1;
    read_value = 16'd0;
    case (bus_addr)
      REG_CONTROL:        read_value = 16'd0;
      REG_DWELL:          read_value = dwell;
      REG_DISCARD:        read_value = discard;
      REG_SETTLE:         read_value = settle;
      REG_PRESET_WORDS:   read_value = preset_words;
      REG_TIMEOUT_EDGES:  read_value = timeout_edges;
      REG_TIMEOUT_BAND:   read_value = timeout_band;
      REG_TIMEOUT_LOCK:   read_value = timeout_lock;
      REG_BAND_WINDOW:    read_value = band_window;
      REG_BAND_TARGET:    read_value = band_target;
      REG_LOCK_WINDOW:    read_value = lock_window;
      REG_LOCK_TARGET:    read_value = lock_target;
      REG_LOCK_TOLERANCE: read_value = lock_tolerance;
      REG_RATE:           read_value[RATE_SELECT] = rate_select;
      REG_WATCH:          read_value[WATCH_RETRAIN] = watch_retrain;
      REG_WATCH_WINDOW:   read_value = watch_window;
      REG_WATCH_TARGET:   read_value = watch_target;
      REG_WATCH_OFFSET:   read_value = watch_offset;
      REG_CENTRE:         read_value = {10'd0, target_code};
      REG_STATUS: begin
        writable   = 1'b0;
        read_value[STATUS_STATE_LSB +: 4]  = state;
        read_value[STATUS_RESULT_LSB +: 3] = result;
        read_value[STATUS_EDGE]            = edge_flag;
        read_value[STATUS_BUS_ERROR]       = bus_error;
        read_value[STATUS_SYNCED]          = synced;
        read_value[STATUS_LOST_LOCK]       = lost_lock;
        read_value[STATUS_LOST_SIGNAL]     = lost_signal;
        read_value[STATUS_SIGNAL]          = signal;
      end
      REG_BAND: begin
        writable   = 1'b0;
        read_value = {13'd0, band};
      end
      REG_CODE: begin
        writable   = 1'b0;
        read_value = {10'd0, code};
      end
      REG_WINDOW: begin
        writable   = 1'b0;
        read_value = {2'd0, window_last, 2'd0, window_first};
      end
      REG_ERRORS: begin
        writable   = 1'b0;
        read_value = errors;
      end
      REG_CLEAN_LOW: begin
        writable   = 1'b0;
        read_value = clean_map[15:0];
      end
      REG_CLEAN_HIGH: begin
        writable   = 1'b0;
        read_value = clean_map[31:16];
      end
      REG_CLEAN_2: begin
        writable   = 1'b0;
        read_value = clean_map[47:32];
      end
      REG_CLEAN_3: begin
        writable   = 1'b0;
        read_value = clean_map[63:48];
      end
      REG_FREQ_COUNT: begin
        writable   = 1'b0;
        read_value = freq_count;
      end
      default: begin
        writable = 1'b0;
        mapped   = 1'b0;
      end
    endcase
  end

  // Write the settings
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start          <= 1'b0;
      dwell          <= RESET_DWELL;
      discard        <= RESET_DISCARD;
      settle         <= RESET_SETTLE;
      preset_words   <= RESET_PRESET_WORDS;
      timeout_edges  <= RESET_TIMEOUT_EDGES;
      timeout_band   <= RESET_TIMEOUT_BAND;
      timeout_lock   <= RESET_TIMEOUT_LOCK;
      band_window    <= RESET_BAND_WINDOW;
      band_target    <= RESET_BAND_TARGET;
      lock_window    <= RESET_LOCK_WINDOW;
      lock_target    <= RESET_LOCK_TARGET;
      lock_tolerance <= RESET_LOCK_TOLERANCE;
      rate_select    <= RESET_RATE[RATE_SELECT];
      watch_retrain  <= RESET_WATCH[WATCH_RETRAIN];
      watch_window   <= RESET_WATCH_WINDOW;
      watch_target   <= RESET_WATCH_TARGET;
      watch_offset   <= RESET_WATCH_OFFSET;
      clear_loss     <= 1'b0;
      centre_pending <= 1'b0;
      centre_wide    <= 1'b0;
      centre_value   <= 6'd0;
    end else begin
      start          <= 1'b0;
      clear_loss     <= 1'b0;
      centre_pending <= 1'b0;
      if (bus_write && writable) begin
        case (bus_addr)
          REG_CONTROL: begin
            start      <= bus_wdata[CONTROL_START];
            clear_loss <= bus_wdata[CONTROL_CLEAR_LOSS];
          end
          REG_DWELL:          dwell          <= bus_wdata;
          REG_DISCARD:        if (bus_wdata >= 16'(MIN_DISCARD)) discard <= bus_wdata;
          REG_SETTLE:         settle         <= bus_wdata;
          REG_PRESET_WORDS:   preset_words   <= bus_wdata;
          REG_TIMEOUT_EDGES:  timeout_edges  <= bus_wdata;
          REG_TIMEOUT_BAND:   timeout_band   <= bus_wdata;
          REG_TIMEOUT_LOCK:   timeout_lock   <= bus_wdata;
          REG_BAND_WINDOW:    band_window    <= bus_wdata;
          REG_BAND_TARGET:    band_target    <= bus_wdata;
          REG_LOCK_WINDOW:    lock_window    <= bus_wdata;
          REG_LOCK_TARGET:    lock_target    <= bus_wdata;
          REG_LOCK_TOLERANCE: lock_tolerance <= bus_wdata;
          REG_RATE:           rate_select    <= bus_wdata[RATE_SELECT];
          REG_WATCH:          watch_retrain  <= bus_wdata[WATCH_RETRAIN];
          REG_WATCH_WINDOW:   watch_window   <= bus_wdata;
          REG_WATCH_TARGET:   watch_target   <= bus_wdata;
          REG_WATCH_OFFSET:   if (bus_wdata >= 16'(MIN_WATCH_OFFSET)) watch_offset <= bus_wdata;
          REG_CENTRE: begin
            centre_pending <= 1'b1;
            centre_wide    <= bus_wdata[15:6] != 10'd0;
            centre_value   <= bus_wdata[5:0];
          end
          default: ;
        endcase
      end
    end
  end

  // Answer reads and keep the sticky bus error
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bus_rdata <= 16'd0;
      bus_error <= 1'b0;
    end else begin
      if (bus_read) bus_rdata <= read_value;
      if ((bus_read && !mapped) || (bus_write && (!writable || refused)) || (centre_pending && !centre_inside)) begin
        bus_error <= 1'b1;
      end else if (bus_write && bus_addr == REG_CONTROL && bus_wdata[CONTROL_CLEAR_ERROR]) begin
        bus_error <= 1'b0;
      end
    end
  end

endmodule

`default_nettype wire
