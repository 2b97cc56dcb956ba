// PRBS7 generator, 16 bits a cycle
`default_nettype none

module prbs7_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [6:0]  seed,
  output logic [15:0] bits
);

  logic [6:0]  state;
  logic [6:0]  start;
  logic [22:0] sequence_bits;

  // Extend the last seven bits by x^7 + x^6 + 1
  // sequence_bits[6:0] holds the seven bits before the word, oldest in bit 0.
  assign start = load ? seed : state;

  always_comb begin
    for (int i = 0; i < 7; i++) sequence_bits[i] = start[6 - i];
    for (int i = 7; i < 23; i++) sequence_bits[i] = sequence_bits[i - 7] ^ sequence_bits[i - 6];
  end

  assign bits = sequence_bits[22:7];

  // Keep the last seven bits, newest in bit 0
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) state <= 7'h7F;
    else        for (int i = 0; i < 7; i++) state[i] <= sequence_bits[22 - i];
  end

endmodule

`default_nettype wire
