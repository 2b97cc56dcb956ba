// Replay of recorded lane bytes through the gearbox and checker
`timescale 1ns / 1ps
`default_nettype none

module replay_tb;

  localparam int MAX_BYTES = 65536;

  logic [7:0]  recorded [MAX_BYTES];
  int          byte_count;
  int          sent;

  logic        rst_n;
  logic        byte_rst_n;
  logic        word_rst_n;
  logic        byte_clk;
  logic [7:0]  byte_in;
  logic        word_clk;
  logic [15:0] word;
  logic        synced;
  logic [15:0] errors;

  // Byte index path for the latency
  logic [7:0]  index_in;
  logic        index_clk;
  logic [15:0] index_word;
  realtime     capture_time [256];
  real         latency;

  reset_sync byte_reset (.clk(byte_clk), .rst_n(rst_n),      .rst_sync_n(byte_rst_n));
  reset_sync word_reset (.clk(word_clk), .rst_n(byte_rst_n), .rst_sync_n(word_rst_n));

  gearbox gearbox (
    .byte_clk   (byte_clk),
    .byte_rst_n (byte_rst_n),
    .word_rst_n (word_rst_n),
    .byte_in    (byte_in),
    .word_clk   (word_clk),
    .word       (word)
  );

  prbs7_chk prbs_checker (
    .clk    (word_clk),
    .rst_n  (word_rst_n),
    .word   (word),
    .resync (1'b0),
    .synced (synced),
    .errors (errors)
  );

  gearbox index_gearbox (
    .byte_clk   (byte_clk),
    .byte_rst_n (byte_rst_n),
    .word_rst_n (word_rst_n),
    .byte_in    (index_in),
    .word_clk   (index_clk),
    .word       (index_word)
  );

  // Launch the bytes on the rising edge, as the deserialiser does
  initial begin
    byte_clk = 1'b0;
    forever #3.2 byte_clk = ~byte_clk;
  end

  always @(posedge byte_clk) begin
    byte_in  <= (sent < byte_count) ? recorded[sent] : 8'h00;
    index_in <= 8'(sent);
    if (word_rst_n) sent <= sent + 1;
  end

  // Time each byte's capture and each word's arrival
  always @(negedge byte_clk) if (byte_rst_n) capture_time[index_in] = $realtime;

  always @(posedge index_clk) begin
    #0.001;
    if (word_rst_n && index_word[7:0] + 8'd1 == index_word[15:8]) begin
      if ($realtime - capture_time[index_word[7:0]] > latency) latency = $realtime - capture_time[index_word[7:0]];
    end
  end

  // Follow each word into the checker by its byte numbers
  // A word counts once both of its bytes are recorded ones, and the checker may take five words to
  // synchronise: one for the history and SYNC_WORDS clean ones.
  int  words;
  int  unsynced_words;
  int  laps;
  int  last_early;
  int  first_byte;
  bit  finished;
  int  final_errors;

  always @(posedge word_clk) begin
    if (word_rst_n && !finished && index_word[7:0] + 8'd1 == index_word[15:8]) begin
      if (int'(index_word[7:0]) < last_early) laps = laps + 1;
      last_early = int'(index_word[7:0]);
      first_byte = 256 * laps + last_early;
      if (first_byte + 1 < byte_count) begin
        words = words + 1;
        if (!synced && words > 5) unsynced_words = unsynced_words + 1;
      end else if (words > 0) begin
        finished     = 1'b1;
        final_errors = int'(errors);
      end
    end
  end

  initial begin
    string path;
    if (!$value$plusargs("bytes=%s", path)) $fatal(1, "replay: no +bytes=FILE");
    if (!$value$plusargs("count=%d", byte_count)) $fatal(1, "replay: no +count=N");
    if (byte_count < 16 || byte_count > MAX_BYTES) $fatal(1, "replay: %0d bytes is out of range", byte_count);
    $readmemb(path, recorded, 0, byte_count - 1);
    for (int i = 0; i < byte_count; i++) begin
      if ($isunknown(recorded[i])) $fatal(1, "replay: byte %0d of %s did not read", i, path);
    end
    $display("replay: %0d bytes from %s", byte_count, path);

    sent = 0;
    words = 0;
    unsynced_words = 0;
    laps = 0;
    last_early = -1;
    finished = 1'b0;
    final_errors = 0;
    latency = 0.0;
    rst_n = 1'b0;
    #20 rst_n = 1'b1;

    // Run until the last recorded word has been checked
    wait (finished || sent > byte_count + 16);
    if (!finished) $fatal(1, "replay: the last recorded word never reached the checker");
    $display("replay_words = %0d", words);
    $display("replay_unsynced_words = %0d", unsynced_words);
    $display("replay_checker_errors = %0d", final_errors);
    $display("replay_errors = %0d", final_errors + 16 * unsynced_words);
    $display("rtl_latency_byte_clks = %0.2f", latency / 6.4);
    $finish;
  end

endmodule

`default_nettype wire
