// Logic testbench with a behavioural lane
`timescale 1ps / 1ps
`default_nettype none

module tb_hilock;

  // Lane under test, set by +case
  string       case_name;
  real         band_mhz [8];
  int          clean_first;
  int          clean_last;
  int          expect_result;
  int          expect_band;
  bit          ref_running;
  bit          force_zeros;
  bit          force_ones;
  bit          pump_dead;
  real         vctrl_low;
  real         vctrl_high;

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

  hilock_bus bus (
    .word_clk  (word_clk),
    .bus_addr  (bus_addr),
    .bus_wdata (bus_wdata),
    .bus_write (bus_write),
    .bus_read  (bus_read),
    .bus_rdata (bus_rdata)
  );

  localparam real VMID = 0.9;
  localparam real KVCO_MHZ = 160.0;

  real vctrl;
  real ring_mhz;
  int  code;
  bit [6:0] prbs_state;
  int  byte_clocks;

  // Reference clock
  initial begin
    ref_clk = 1'b0;
    forever begin
      #3200;
      if (ref_running) ref_clk = ~ref_clk;
    end
  end

  // Ring and byte clock, with the control voltage moved by the pumps
  always_comb code = $countones(th);

  initial begin
    byte_clk = 1'b0;
    vctrl = 0.0;
    #1;
    forever begin
      ring_mhz = band_mhz[band] + KVCO_MHZ * (vctrl - VMID);
      #(int'(2.0e6 / ring_mhz));
      byte_clk = ~byte_clk;
    end
  end

  always @(posedge byte_clk) begin
    byte_clocks <= byte_clocks + 1;
    if (preset) vctrl <= vctrl + 0.01 * (VMID - vctrl);
    else if (ref_en && !pump_dead) begin
      vctrl <= vctrl + 2.0e-4 * (625.0 - ring_mhz) / KVCO_MHZ * 10.0;
      if (vctrl > vctrl_high) vctrl <= vctrl_high;
      if (vctrl < vctrl_low) vctrl <= vctrl_low;
    end
  end

  // PRBS7 bytes, with bit errors outside the clean codes
  always @(posedge byte_clk) begin
    logic [7:0] next;
    bit [6:0] state;
    state = prbs_state;
    for (int i = 0; i < 8; i++) begin
      next[i] = state[6] ^ state[5];
      state = {state[5:0], next[i]};
      if (!(data_en && code >= clean_first && code <= clean_last) && $urandom_range(0, 19) == 0) begin
        next[i] = ~next[i];
      end
    end
    prbs_state <= state;
    byte_in <= force_zeros ? 8'h00 : force_ones ? 8'hFF : next;
  end

  // Print the bus traffic with +bus_trace
  bit bus_trace;
  initial bus_trace = $test$plusargs("bus_trace");

  always @(posedge word_clk) begin
    if (bus_trace && (bus_read || bus_write)) begin
      $display("tb: %0t ps bus read %0d write %0d addr %h wdata %h rdata %h state %0d", $time, bus_read,
               bus_write, bus_addr, bus_wdata, bus_rdata, dut.state);
    end
  end

  // Delay of each code, unequal steps so that the centre in delay differs from the centre in codes
  function automatic real code_delay(int code);
    return 300e-12 + 14e-12 * code + 0.25e-12 * code * code;
  endfunction

  function automatic int delay_centre(int first, int last);
    real middle = 0.5 * (code_delay(first) + code_delay(last));
    int best = first;
    for (int code = first + 1; code <= last; code++) begin
      real gap = code_delay(code) - middle;
      real best_gap = code_delay(best) - middle;
      if ((gap < 0 ? -gap : gap) < (best_gap < 0 ? -best_gap : best_gap)) best = code;
    end
    return best;
  endfunction

  // Drop the signal detect some words after the lock
  task automatic drop_signal();
    wait (dut.state == 4'd10);
    repeat (2000) @(posedge word_clk);
    $display("tb: signal detect dropped");
    sig_det = 1'b0;
  endtask

  // Case settings
  function automatic string result_name(int result);
    case (result)
      0: return "idle";
      1: return "busy";
      2: return "locked";
      3: return "no_ref_edges";
      4: return "no_ref_lock";
      5: return "no_error_free_code";
      6: return "lost_lock";
      7: return "lost_signal";
      default: return "unknown";
    endcase
  endfunction

  task automatic read_reg(input int addr, output int data);
    bus.bus_read_word(addr, data);
  endtask

  int failures;
  int resets;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("tb: FAIL %s", what);
    end else begin
      $display("tb: ok %s", what);
    end
  endtask

  // Pulse the reset while the code search runs
  task automatic reset_in_search();
    wait (dut.state == 4'd8);
    repeat (1000) @(posedge byte_clk);
    $display("tb: reset pulsed during the code search at code %0d", code);
    rst_n = 1'b0;
    #20000;
    rst_n = 1'b1;
    resets++;
  endtask

  // Check the bus error rules
  task automatic check_bus();
    int value;
    int status;

    repeat (8) @(posedge word_clk);
    read_reg(32'h1F, value);
    read_reg(32'h01, status);
    check(value == 0 && status[8], "unmapped read returns 0 and sets the bus error");
    bus.bus_write_word(32'h00, 2);
    read_reg(32'h01, status);
    check(!status[8], "control clears the bus error");
    bus.bus_write_word(32'h1F, 16'h1234);
    read_reg(32'h01, status);
    check(status[8], "unmapped write sets the bus error");
    bus.bus_write_word(32'h00, 2);
    bus.bus_write_word(32'h0E, 3);
    read_reg(32'h0E, value);
    read_reg(32'h01, status);
    check(value == 0 && status[8], "write to band is ignored and sets the bus error");
    bus.bus_write_word(32'h00, 2);
    bus.bus_write_word(32'h01, 16'hFFFF);
    read_reg(32'h01, status);
    check(status[8] && status[6:4] == 0, "write to status is ignored and sets the bus error");
    bus.bus_write_word(32'h02, 16'h0123);
    read_reg(32'h02, value);
    check(value == 16'h0123, "dwell reads back");
    bus.bus_write_word(32'h00, 2);
    bus.bus_write_word(32'h03, 0);
    read_reg(32'h03, value);
    read_reg(32'h01, status);
    check(value == 8 && status[8], "discard of 0 is refused with the bus error");
    bus.bus_write_word(32'h00, 2);
    bus.bus_write_word(32'h1C, 1);
    read_reg(32'h1C, value);
    read_reg(32'h01, status);
    check(value == 2 && status[8], "watch offset below 2 is refused with the bus error");
    bus.bus_write_word(32'h00, 2);
    bus.bus_write_word(32'h18, 20);
    read_reg(32'h18, value);
    read_reg(32'h01, status);
    check(value == 32 && status[8], "centre before the lock is refused with the bus error");
    bus.bus_write_word(32'h00, 2);
    read_reg(32'h15, value);
    check(value == 0, "rate resets to 0");
    bus.bus_write_word(32'h15, 1);
    read_reg(32'h15, value);
    repeat (8) @(posedge word_clk);
    check(value == 1 && rate == 1'b0, "rate reads back and waits for the preset state");
  endtask

  initial begin
    int result;
    int value;
    int status;
    int window;

    if (!$value$plusargs("case=%s", case_name)) case_name = "lock";
    band_mhz = '{470.0, 512.0, 558.0, 608.0, 663.0, 723.0, 788.0, 859.0};
    clean_first   = 18;
    clean_last    = 45;
    sig_det       = 1'b1;
    expect_result = 2;
    expect_band   = 3;
    ref_running   = 1'b1;
    force_zeros   = 1'b0;
    force_ones    = 1'b0;
    pump_dead     = 1'b0;
    vctrl_low     = 0.0;
    vctrl_high    = 1.8;
    prbs_state    = 7'h7F;
    byte_clocks   = 0;
    failures      = 0;
    resets        = 0;
    void'($urandom(1));

    case (case_name)
      "lock": ;
      "edge": begin
        clean_first = 0;
        clean_last  = 23;
      end
      "edge_top": begin
        clean_first = 41;
        clean_last  = 63;
      end
      "odd_window": begin
        clean_first = 21;
        clean_last  = 26;
      end
      "signal_lost": expect_result = 7;
      "retrain": ;
      "top_band": begin
        band_mhz    = '{330.0, 360.0, 392.0, 427.0, 466.0, 508.0, 554.0, 640.0};
        expect_band = 7;
      end
      "other_band": begin
        band_mhz    = '{400.0, 460.0, 540.0, 715.0, 780.0, 850.0, 926.0, 1010.0};
        vctrl_high  = 1.3;
        expect_band = 3;
      end
      "other_band_top": begin
        band_mhz    = '{280.0, 305.0, 333.0, 363.0, 396.0, 460.0, 540.0, 715.0};
        vctrl_high  = 1.3;
        expect_band = 7;
      end
      "bottom_band": begin
        band_mhz    = '{700.0, 763.0, 832.0, 907.0, 988.0, 1077.0, 1174.0, 1280.0};
        expect_band = 0;
      end
      "no_ref": begin
        ref_running   = 1'b0;
        expect_result = 3;
      end
      "no_error_free": begin
        clean_first   = 70;
        clean_last    = 70;
        expect_result = 5;
      end
      "dead_zeros": begin
        force_zeros   = 1'b1;
        expect_result = 5;
      end
      "dead_ones": begin
        force_ones    = 1'b1;
        expect_result = 5;
      end
      "no_ref_lock": begin
        pump_dead     = 1'b1;
        expect_result = 4;
      end
      "reset_in_search", "bus": ;
      default: $fatal(1, "unknown case %s", case_name);
    endcase
    $display("tb: case %s", case_name);

    // Reset with the clocks running
    rst_n = 1'b1;
    #1000;
    rst_n = 1'b0;
    #99000;
    check(th == 63'hFFFFFFFF && preset && !ref_en && !data_en && band == 3'd0 && !rate, "outputs in reset");
    rst_n = 1'b1;

    foreach (bus.code_delay[i]) bus.code_delay[i] = code_delay(i);
    if (case_name == "bus") check_bus();
    if (case_name == "reset_in_search") begin
      fork
        reset_in_search();
      join_none
    end

    bus.run(result);
    // Retrain on its own after a lost signal, once the signal is back
    if (case_name == "retrain") begin
      bus.bus_write_word(32'h19, 1);
      drop_signal();
      wait (dut.state != 4'd10);
      repeat (200) @(posedge word_clk);
      sig_det = 1'b1;
      $display("tb: signal detect back");
      do begin
        repeat (256) @(posedge word_clk);
        read_reg(32'h01, status);
      end while (status[6:4] == 1);
      result = status[6:4];
      check(status[11] && !status[10], "lost signal kept through the retrain");
      if (result == 2) begin
        int new_centre;
        read_reg(32'h10, window);
        new_centre = delay_centre(window & 63, (window >> 8) & 63);
        bus.bus_write_word(32'h18, new_centre);
        repeat (80) @(posedge word_clk);
      end
    end
    if (case_name == "signal_lost") begin
      drop_signal();
      repeat (16) @(posedge word_clk);
      read_reg(32'h01, status);
      result = status[6:4];
      check(status[11] && !status[10] && !status[12], "lost signal flagged alone");
    end
    read_reg(32'h01, status);
    read_reg(32'h0E, value);
    read_reg(32'h10, window);
    $display("tb: result %0d (%s), band %0d, code %0d, window %0d to %0d, status %h, vctrl %.3f V, ring %.2f MHz",
             result, result_name(result), value, code, window & 63, (window >> 8) & 63, status, vctrl,
             ring_mhz);

    check(result == expect_result, $sformatf("result %s", result_name(expect_result)));
    if (expect_result == 2) begin
      int centre;
      int first;
      int last;
      first  = clean_first;
      last   = clean_last > 63 ? 63 : clean_last;
      centre = delay_centre(first, last);
      check(value == expect_band, $sformatf("band %0d", expect_band));
      check(code == centre, $sformatf("code at the centre in delay %0d", centre));
      check((window & 63) == first && ((window >> 8) & 63) == last, "window");
      check(status[7] == (first == 0 || last == 63), "edge flag");
      check(data_en && !ref_en && !preset, "data pump alone");
    end else begin
      check(!(ref_en && data_en), "never both pumps");
      check(result == 5 || result == 7 ? data_en : (preset && !ref_en && !data_en), "pumps after the failure");
    end
    if (case_name == "reset_in_search") check(resets == 1, "reset pulsed once");
    if (case_name == "bus") check(rate == 1'b1, "rate taken in the preset state");
    $display("tb: byte clocks %0d", byte_clocks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a run that hangs, by a count of byte clocks
  always @(posedge byte_clk) begin
    if (byte_clocks > 400000) begin
      $display("tb: FAIL the run did not end within 400000 byte clocks");
      $display("failures = %0d", failures + 1);
      $finish;
    end
  end

endmodule

`default_nettype wire
