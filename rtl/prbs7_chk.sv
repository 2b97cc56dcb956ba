// PRBS7 checker
`default_nettype none

`include "hilock_regs.svh"

module prbs7_chk (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word,
  input  logic        resync,
  output logic        synced,
  output logic [15:0] errors,
  output logic        error_free
);

  import hilock_regs::*;

  logic [15:0] previous;
  logic [6:0]  seed;
  logic [15:0] expected;
  logic [15:0] mismatch;
  logic [21:0] ones;
  logic        zero_run;
  logic        clean;
  logic [1:0]  pair_count [8];
  logic [2:0]  quad_count [4];
  logic [3:0]  octet_count [2];
  logic [4:0]  mismatch_count;
  logic [4:0]  word_errors;
  logic [15:0] earlier_errors;
  logic [16:0] errors_sum;
  logic [2:0]  good_words;

  // Predict from the received bits until synchronised, then run free
  always_comb for (int k = 0; k < 7; k++) seed[k] = previous[15 - k];

  prbs7_gen reference (
    .clk   (clk),
    .rst_n (rst_n),
    .load  (!synced),
    .seed  (seed),
    .bits  (expected)
  );

  assign mismatch = word ^ expected;

  // Flag seven zeros in a row ending in this word
  // PRBS7 never holds more than six, so a dead input reading all zeros can never pass.
  assign ones = ~{word, previous[15:10]};

  always_comb begin
    zero_run = 1'b0;
    for (int i = 0; i < 16; i++) zero_run = zero_run | (&ones[i +: 7]);
  end

  assign clean = (mismatch == 16'd0) && !zero_run;

  // Count the mismatched bits in a tree of adders
  // A running sum over the sixteen bits is a chain of sixteen adders, which misses the word clock at the slow corner.
  always_comb begin
    for (int i = 0; i < 8; i++) pair_count[i] = {1'b0, mismatch[2 * i]} + {1'b0, mismatch[2 * i + 1]};
    for (int i = 0; i < 4; i++) quad_count[i] = {1'b0, pair_count[2 * i]} + {1'b0, pair_count[2 * i + 1]};
    for (int i = 0; i < 2; i++) octet_count[i] = {1'b0, quad_count[2 * i]} + {1'b0, quad_count[2 * i + 1]};
    mismatch_count = {1'b0, octet_count[0]} + {1'b0, octet_count[1]};
  end

  // Add the last word's count a word later
  // Counting and summing in one word clock misses it at the slow corner, so the count is registered first.
  // errors and error_free still cover every word up to the last one.
  assign errors_sum = {1'b0, earlier_errors} + {12'd0, word_errors};
  assign errors     = errors_sum[16] ? 16'hFFFF : errors_sum[15:0];
  assign error_free = (earlier_errors == 16'd0) && (word_errors == 5'd0);

  // Synchronise, count and saturate
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous       <= 16'd0;
      synced         <= 1'b0;
      earlier_errors <= 16'd0;
      word_errors    <= 5'd0;
      good_words     <= 3'd0;
    end else begin
      previous       <= word;
      earlier_errors <= resync ? 16'd0 : errors;
      word_errors    <= (resync || !synced) ? 5'd0 : (zero_run ? 5'd16 : mismatch_count);
      if (resync) begin
        synced     <= 1'b0;
        good_words <= 3'd0;
      end else if (!synced) begin
        if (!clean) begin
          good_words <= 3'd0;
        end else if (good_words == 3'(SYNC_WORDS - 1)) begin
          synced     <= 1'b1;
          good_words <= 3'd0;
        end else begin
          good_words <= good_words + 3'd1;
        end
      end else if (zero_run) begin
        synced <= 1'b0;
      end
    end
  end

endmodule

`default_nettype wire
