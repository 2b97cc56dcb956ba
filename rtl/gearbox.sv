// Byte to word gearbox
`default_nettype none

module gearbox (
  input  logic        byte_clk,
  input  logic        byte_rst_n,
  input  logic        word_rst_n,
  input  logic [7:0]  byte_in,
  output logic        word_clk,
  output logic [15:0] word
);

  logic [7:0] early_byte;
  logic [7:0] late_byte;
  logic       early_half;

  // Divide the byte clock by two, and keep a copy of the divider to select the capture register
  // The select must not come from word_clk itself, because the word clock's tree delays it past the falling edge.
  always_ff @(posedge byte_clk or negedge byte_rst_n) begin
    if (!byte_rst_n) begin
      word_clk   <= 1'b0;
      early_half <= 1'b0;
    end else begin
      word_clk   <= ~word_clk;
      early_half <= ~early_half;
    end
  end

  // Capture on the falling edge, alternating between the two halves
  // The deserialiser launches on the rising edge, so the falling edge leaves half a byte clock of
  // setup and of hold whatever the clock tree's insertion delay.
  always_ff @(negedge byte_clk or negedge byte_rst_n) begin
    if (!byte_rst_n) begin
      early_byte <= 8'd0;
      late_byte  <= 8'd0;
    end else if (early_half) begin
      early_byte <= byte_in;
    end else begin
      late_byte <= byte_in;
    end
  end

  // Register the word
  always_ff @(posedge word_clk or negedge word_rst_n) begin
    if (!word_rst_n) word <= 16'd0;
    else             word <= {late_byte, early_byte};
  end

endmodule

`default_nettype wire
