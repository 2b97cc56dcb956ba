// Frequency detector
`default_nettype none

`include "hilock_regs.svh"

module freq_det (
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  input  logic        word_clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] window,
  output logic        tick,
  output logic        done,
  output logic [15:0] count
);

  import hilock_regs::*;

  logic [3:0]  ref_cycles;
  logic        ref_flag;
  logic [2:0]  flag_sync;
  logic        running;
  logic        aligned;
  logic [15:0] ticks;
  logic [15:0] words;

  // Toggle the window flag every REF_TICK_CYCLES reference cycles
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_cycles <= 4'd0;
      ref_flag   <= 1'b0;
    end else begin
      ref_cycles <= ref_cycles + 4'd1;
      if (ref_cycles == 4'(REF_TICK_CYCLES - 1)) ref_flag <= ~ref_flag;
    end
  end

  // Bring the flag into the word clock domain
  // The flag is the only signal that crosses from ref_clk, and it holds for many word clocks.
  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n) flag_sync <= 3'd0;
    else        flag_sync <= {flag_sync[1:0], ref_flag};
  end

  assign tick = flag_sync[2] ^ flag_sync[1];

  // Count word clocks from the first tick to the last of the window
  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b0;
      aligned <= 1'b0;
      ticks   <= 16'd0;
      words   <= 16'd0;
      count   <= 16'd0;
      done    <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        running <= 1'b1;
        aligned <= 1'b0;
        ticks   <= 16'd0;
        words   <= 16'd0;
      end else if (running) begin
        if (aligned && words != 16'hFFFF) words <= words + 16'd1;
        if (tick) begin
          if (!aligned) begin
            aligned <= 1'b1;
          end else if (ticks + 16'd1 >= window) begin
            running <= 1'b0;
            done    <= 1'b1;
            count   <= (words == 16'hFFFF) ? words : words + 16'd1;
          end else begin
            ticks <= ticks + 16'd1;
          end
        end
      end
    end
  end

endmodule

`default_nettype wire
