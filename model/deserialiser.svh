// Deserialiser 1:8 on the decision clock, byte clock = decision clock / 4

class deserialiser;
  // Output delay of the byte register after byte_clk rises
  localparam real BYTE_DELAY = 125e-12;
  // Decisions between FF1 and the byte register: FF2 and the capture on the opposite edge
  localparam int LATENCY = 3;
  bit history[16];
  int count;
  int edges;
  bit byte_clk;

  // Events for the simulator: time, what (0 byte_clk, 1 byte), value
  real event_time[$];
  int event_kind[$];
  int event_value[$];

  // One decision at each decision-clock edge; rising tells the clock's edge direction
  function void decision(real t, bit value, bit rising);
    history[count % 16] = value;
    count++;
    if (!rising) return;
    edges++;
    if (edges % 2 != 0) return;
    byte_clk = !byte_clk;
    event_time.push_back(t);
    event_kind.push_back(0);
    event_value.push_back(byte_clk);
    if (byte_clk) begin
      int word = 0;
      // Put the earliest of the last eight retimed decisions in bit 0
      for (int i = 0; i < 8; i++) word |= int'(history[(count - LATENCY - 8 + i + 32) % 16]) << i;
      event_time.push_back(t + BYTE_DELAY);
      event_kind.push_back(1);
      event_value.push_back(word);
    end
  endfunction
endclass
