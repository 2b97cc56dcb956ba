// Reset testbench for Icarus
`timescale 1ns / 1ps
`default_nettype none

module reset_tb;

  logic        rst_n;
  logic        byte_clk;
  logic [7:0]  byte_in;
  logic        ref_clk;
  logic        sig_det;
  logic [4:0]  bus_addr;
  logic [15:0] bus_wdata;
  logic        bus_write;
  logic        bus_read;
  logic [15:0] bus_rdata;
  logic        word_clk;
  logic [15:0] word;
  logic [2:0]  band;
  logic        rate;
  logic [62:0] th;
  logic        preset;
  logic        ref_en;
  logic        data_en;

  hilock_ctrl dut (.*);

  wire [103:0] outputs = {bus_rdata, word_clk, word, band, rate, th, preset, ref_en, data_en};

  logic [103:0] unknown;
  bit           clocks_on;

  function automatic int count_unknown(input logic [103:0] value);
    int count;
    count = 0;
    for (int i = 0; i < 104; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  function automatic int count_flagged(input logic [103:0] value);
    int count;
    count = 0;
    for (int i = 0; i < 104; i++) if (value[i] === 1'b1) count++;
    return count;
  endfunction

  task automatic note(input string when);
    for (int i = 0; i < 104; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    $display("reset: %s, %0d output bits unknown", when, count_unknown(outputs));
  endtask

  // Clocks, held still until released
  initial begin
    byte_clk = 1'b0;
    forever begin
      #3.2;
      if (clocks_on) byte_clk = ~byte_clk;
    end
  end

  initial begin
    ref_clk = 1'b0;
    forever begin
      #3.1;
      if (clocks_on) ref_clk = ~ref_clk;
    end
  end

  initial begin
    unknown   = '0;
    clocks_on = 1'b0;
    rst_n     = 1'bx;
    byte_in   = 8'hxx;
    sig_det   = 1'bx;
    bus_addr  = 5'hxx;
    bus_wdata = 16'hxxxx;
    bus_write = 1'bx;
    bus_read  = 1'bx;

    // Assert the reset with the clocks still
    #10 note("from an unknown start");
    unknown = '0;
    rst_n = 1'b0;
    #20 note("in reset, clocks still");

    // Release it with the clocks still
    rst_n = 1'b1;
    #20 note("after reset, clocks still");

    // Run the clocks with an idle bus
    byte_in   = 8'h5A;
    bus_addr  = 5'h00;
    bus_wdata = 16'h0000;
    bus_write = 1'b0;
    bus_read  = 1'b0;
    clocks_on = 1'b1;
    #500 note("after 500 ns of clocks");

    $display("reset_unknown_bits = %0d", count_flagged(unknown));
    $finish;
  end

endmodule

`default_nettype wire
