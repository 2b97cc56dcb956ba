// hilock lane control
`default_nettype none

module hilock_ctrl (
  input  logic        rst_n,
  input  logic        byte_clk,
  input  logic [7:0]  byte_in,
  input  logic        ref_clk,
  input  logic        sig_det,
  input  logic [4:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  input  logic        bus_write,
  input  logic        bus_read,
  output logic [15:0] bus_rdata,
  output logic        word_clk,
  output logic [15:0] word,
  output logic [2:0]  band,
  output logic        rate,
  output logic [62:0] th,
  output logic        preset,
  output logic        ref_en,
  output logic        data_en
);

  logic        byte_rst_n;
  logic        word_rst_n;
  logic        ref_rst_n;

  logic        start;
  logic [15:0] dwell;
  logic [15:0] discard;
  logic [15:0] settle;
  logic [15:0] preset_words;
  logic [15:0] timeout_edges;
  logic [15:0] timeout_band;
  logic [15:0] timeout_lock;
  logic [15:0] band_window;
  logic [15:0] band_target;
  logic [15:0] lock_window;
  logic [15:0] lock_target;
  logic [15:0] lock_tolerance;
  logic        rate_select;
  logic        watch_retrain;
  logic [15:0] watch_window;
  logic [15:0] watch_target;
  logic [15:0] watch_offset;
  logic        clear_loss;
  logic        centre_write;
  logic [5:0]  centre;

  logic [1:0]  signal_sync;
  logic        signal;

  logic        tick;
  logic        measure;
  logic        measured;
  logic [15:0] measure_window;
  logic [15:0] measured_count;

  logic        resync;
  logic        synced;
  logic [15:0] errors;
  logic        error_free;

  logic [3:0]  state;
  logic [2:0]  result;
  logic        edge_flag;
  logic        lost_lock;
  logic        lost_signal;
  logic [5:0]  code;
  logic [5:0]  target_code;
  logic [5:0]  window_first;
  logic [5:0]  window_last;
  logic [63:0] clean_map;
  logic [15:0] freq_count;

  // Release each clock domain from reset on its own clock
  // The word clock comes from the byte clock's divider, so its domain leaves reset after the divider.
  reset_sync byte_reset (.clk(byte_clk), .rst_n(rst_n),      .rst_sync_n(byte_rst_n));
  reset_sync word_reset (.clk(word_clk), .rst_n(byte_rst_n), .rst_sync_n(word_rst_n));
  reset_sync ref_reset  (.clk(ref_clk),  .rst_n(rst_n),      .rst_sync_n(ref_rst_n));

  // Data path
  gearbox gearbox (
    .byte_clk   (byte_clk),
    .byte_rst_n (byte_rst_n),
    .word_rst_n (word_rst_n),
    .byte_in    (byte_in),
    .word_clk   (word_clk),
    .word       (word)
  );

  prbs7_chk prbs_checker (
    .clk        (word_clk),
    .rst_n      (word_rst_n),
    .word       (word),
    .resync     (resync),
    .synced     (synced),
    .errors     (errors),
    .error_free (error_free)
  );

  // Bring the signal detect into the word clock domain
  always_ff @(posedge word_clk or negedge word_rst_n) begin
    if (!word_rst_n) signal_sync <= 2'b00;
    else             signal_sync <= {signal_sync[0], sig_det};
  end

  assign signal = signal_sync[1];

  // Frequency against the reference
  freq_det frequency (
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_rst_n),
    .word_clk  (word_clk),
    .rst_n     (word_rst_n),
    .start     (measure),
    .window    (measure_window),
    .tick      (tick),
    .done      (measured),
    .count     (measured_count)
  );

  // Registers and sequencer
  regs registers (
    .clk            (word_clk),
    .rst_n          (word_rst_n),
    .bus_addr       (bus_addr),
    .bus_wdata      (bus_wdata),
    .bus_write      (bus_write),
    .bus_read       (bus_read),
    .bus_rdata      (bus_rdata),
    .start          (start),
    .dwell          (dwell),
    .discard        (discard),
    .settle         (settle),
    .preset_words   (preset_words),
    .timeout_edges  (timeout_edges),
    .timeout_band   (timeout_band),
    .timeout_lock   (timeout_lock),
    .band_window    (band_window),
    .band_target    (band_target),
    .lock_window    (lock_window),
    .lock_target    (lock_target),
    .lock_tolerance (lock_tolerance),
    .rate_select    (rate_select),
    .watch_retrain  (watch_retrain),
    .watch_window   (watch_window),
    .watch_target   (watch_target),
    .watch_offset   (watch_offset),
    .clear_loss     (clear_loss),
    .centre_write   (centre_write),
    .centre         (centre),
    .state          (state),
    .result         (result),
    .edge_flag      (edge_flag),
    .synced         (synced),
    .lost_lock      (lost_lock),
    .lost_signal    (lost_signal),
    .signal         (signal),
    .band           (band),
    .code           (code),
    .target_code    (target_code),
    .window_first   (window_first),
    .window_last    (window_last),
    .errors         (errors),
    .clean_map      (clean_map),
    .freq_count     (freq_count)
  );

  seq sequencer (
    .clk            (word_clk),
    .rst_n          (word_rst_n),
    .start          (start),
    .dwell          (dwell),
    .discard        (discard),
    .settle         (settle),
    .preset_words   (preset_words),
    .timeout_edges  (timeout_edges),
    .timeout_band   (timeout_band),
    .timeout_lock   (timeout_lock),
    .band_window    (band_window),
    .band_target    (band_target),
    .lock_window    (lock_window),
    .lock_target    (lock_target),
    .lock_tolerance (lock_tolerance),
    .rate_select    (rate_select),
    .watch_retrain  (watch_retrain),
    .watch_window   (watch_window),
    .watch_target   (watch_target),
    .watch_offset   (watch_offset),
    .clear_loss     (clear_loss),
    .centre_write   (centre_write),
    .centre         (centre),
    .signal         (signal),
    .tick           (tick),
    .measured       (measured),
    .measured_count (measured_count),
    .measure        (measure),
    .measure_window (measure_window),
    .synced         (synced),
    .error_free     (error_free),
    .resync         (resync),
    .band           (band),
    .rate           (rate),
    .th             (th),
    .preset         (preset),
    .ref_en         (ref_en),
    .data_en        (data_en),
    .state          (state),
    .result         (result),
    .edge_flag      (edge_flag),
    .lost_lock      (lost_lock),
    .lost_signal    (lost_signal),
    .code           (code),
    .target_code    (target_code),
    .window_first   (window_first),
    .window_last    (window_last),
    .clean_map      (clean_map),
    .freq_count     (freq_count)
  );

endmodule

`default_nettype wire
