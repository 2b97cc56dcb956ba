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

  // Results
  input  logic [3:0]  state,
  input  logic [2:0]  result,
  input  logic        edge_flag,
  input  logic        synced,
  input  logic [2:0]  band,
  input  logic [4:0]  code,
  input  logic [4:0]  window_first,
  input  logic [4:0]  window_last,
  input  logic [15:0] errors,
  input  logic [31:0] clean_map,
  input  logic [15:0] freq_count
);

  import hilock_regs::*;

  logic        bus_error;
  logic        writable;
  logic        mapped;
  logic [15:0] read_value;
  logic [15:0] clean_low;
  logic [15:0] clean_high;

  assign clean_low  = clean_map[15:0];
  assign clean_high = clean_map[31:16];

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
      REG_STATUS: begin
        writable   = 1'b0;
        read_value[STATUS_STATE_LSB +: 4]  = state;
        read_value[STATUS_RESULT_LSB +: 3] = result;
        read_value[STATUS_EDGE]            = edge_flag;
        read_value[STATUS_BUS_ERROR]       = bus_error;
        read_value[STATUS_SYNCED]          = synced;
      end
      REG_BAND: begin
        writable   = 1'b0;
        read_value = {13'd0, band};
      end
      REG_CODE: begin
        writable   = 1'b0;
        read_value = {11'd0, code};
      end
      REG_WINDOW: begin
        writable   = 1'b0;
        read_value = {3'd0, window_last, 3'd0, window_first};
      end
      REG_ERRORS: begin
        writable   = 1'b0;
        read_value = errors;
      end
      REG_CLEAN_LOW: begin
        writable   = 1'b0;
        read_value = clean_low;
      end
      REG_CLEAN_HIGH: begin
        writable   = 1'b0;
        read_value = clean_high;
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
    end else begin
      start <= 1'b0;
      if (bus_write && writable) begin
        case (bus_addr)
          REG_CONTROL:        start          <= bus_wdata[CONTROL_START];
          REG_DWELL:          dwell          <= bus_wdata;
          REG_DISCARD:        discard        <= bus_wdata;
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
      if ((bus_read && !mapped) || (bus_write && !writable)) begin
        bus_error <= 1'b1;
      end else if (bus_write && bus_addr == REG_CONTROL && bus_wdata[CONTROL_CLEAR_ERROR]) begin
        bus_error <= 1'b0;
      end
    end
  end

endmodule

`default_nettype wire
