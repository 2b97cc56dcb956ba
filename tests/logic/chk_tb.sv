// Checker testbench for Icarus
`timescale 1ns / 1ps
`default_nettype none

module chk_tb;

  logic        clk;
  logic        rst_n;
  logic [15:0] word;
  logic        resync;
  logic        synced;
  logic [15:0] errors;
  logic [15:0] source;
  logic        load;
  int          failures;

  prbs7_chk dut (.clk(clk), .rst_n(rst_n), .word(word), .resync(resync), .synced(synced), .errors(errors));
  prbs7_gen reference (.clk(clk), .rst_n(rst_n), .load(load), .seed(7'h2B), .bits(source));

  initial begin
    clk = 1'b0;
    forever #5 clk = ~clk;
  end

  task automatic check(input bit condition, input string what);
    if (condition) $display("chk: ok %s", what);
    else begin
      $display("chk: FAIL %s", what);
      failures++;
    end
  endtask

  task automatic send(input logic [15:0] value);
    word = value;
    @(posedge clk);
    #1;
  endtask

  // Start over with a clean history of PRBS7
  task automatic restart();
    resync = 1'b1;
    send(source);
    resync = 1'b0;
  endtask

  initial begin
    failures = 0;
    rst_n  = 1'b0;
    resync = 1'b0;
    load   = 1'b0;
    word   = 16'd0;
    #12 rst_n = 1'b1;
    @(posedge clk);
    #1;

    // Synchronise on PRBS7 and stay clean for 100 words
    restart();
    repeat (6) send(source);
    check(synced, "synchronised after six words");
    repeat (100) send(source);
    check(synced && errors == 0, "no errors in 100 words");

    // Count one flipped bit as one error
    send(source ^ 16'h0100);
    repeat (4) send(source);
    check(synced && errors == 1, $sformatf("one flipped bit counts once (%0d)", errors));

    // Seven zeros across a word boundary
    restart();
    repeat (8) send(source);
    send(16'h1FFF);
    send(16'hFFF0);
    check(!synced && errors >= 16, "seven zeros across the boundary unsynchronise");

    // Seven zeros inside a word
    restart();
    repeat (8) send(source);
    send(16'hF01F);
    check(!synced && errors >= 16, "seven zeros inside a word unsynchronise");

    // Six zeros are not a dead input, so they cost only their mismatched bits
    restart();
    repeat (8) send(source);
    send(16'hF81F);
    check(synced && errors < 16, $sformatf("six zeros keep the checker synchronised (%0d errors)", errors));

    // A dead input never synchronises
    restart();
    repeat (40) send(16'h0000);
    check(!synced, "all zeros never synchronise");
    restart();
    repeat (40) send(16'hFFFF);
    check(!synced, "all ones never synchronise");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

`default_nettype wire
