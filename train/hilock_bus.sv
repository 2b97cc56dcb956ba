// hilock training bus
`default_nettype none

module hilock_bus (
  input  logic        word_clk,
  output logic [4:0]  bus_addr,
  output logic [15:0] bus_wdata,
  output logic        bus_write,
  output logic        bus_read,
  input  logic [15:0] bus_rdata
);

  localparam int REQUEST_DONE  = 0;
  localparam int REQUEST_WRITE = 1;
  localparam int REQUEST_READ  = 2;
  localparam int REQUEST_WAIT  = 3;

  import "DPI-C" context function int train_resume(input int rdata, output int addr, output int data);
  import "DPI-C" function void train_restart();

  export "DPI-C" function train_log;
  export "DPI-C" function train_code_delay;

  // Decision clock delay of each code, s, from the lane's characterisation; negative where none was given
  real code_delay[64];

  // Idle the bus
  initial begin
    foreach (code_delay[i]) code_delay[i] = -1.0;
    bus_addr  = 5'd0;
    bus_wdata = 16'd0;
    bus_write = 1'b0;
    bus_read  = 1'b0;
  end

  function void train_log(input string text);
    $display("train: %s", text);
  endfunction

  function real train_code_delay(input int code);
    if (code < 0 || code > 63) return -1.0;
    return code_delay[code];
  endfunction

  // Drive one write, sampled on the next rising edge
  // The bus moves on falling edges, so that no rising edge sees it change.
  task bus_write_word(input int addr, input int data);
    if (addr < 0 || addr > 31 || data < 0 || data > 65535) $fatal(1, "bus: write of %0d to %0d is out of range", data, addr);
    @(negedge word_clk);
    bus_addr  = 5'(addr);
    bus_wdata = 16'(data);
    bus_write = 1'b1;
    @(negedge word_clk);
    bus_write = 1'b0;
  endtask

  // Drive one read and take the data once the rising edge has answered it
  task bus_read_word(input int addr, output int data);
    if (addr < 0 || addr > 31) $fatal(1, "bus: read of %0d is out of range", addr);
    @(negedge word_clk);
    bus_addr = 5'(addr);
    bus_read = 1'b1;
    @(negedge word_clk);
    bus_read = 1'b0;
    data = int'(bus_rdata);
  endtask

  task wait_words(input int count);
    repeat (count) @(posedge word_clk);
  endtask

  // Run the C training, carrying out its bus requests on word_clk
  task run(output int result);
    int request;
    int addr;
    int data;
    int rdata;

    rdata = 0;
    train_restart();
    forever begin
      request = train_resume(rdata, addr, data);
      if (request == REQUEST_DONE) begin
        result = data;
        return;
      end else if (request == REQUEST_WRITE) begin
        bus_write_word(addr, data);
      end else if (request == REQUEST_READ) begin
        bus_read_word(addr, rdata);
      end else if (request == REQUEST_WAIT) begin
        wait_words(data);
      end else begin
        $fatal(1, "unknown training request %0d", request);
      end
    end
  endtask

endmodule

`default_nettype wire
