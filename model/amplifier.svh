// Limiting amplifier: three equal stages, each a tanh pair into one pole

class amplifier;
  localparam int STAGES = 3;
  real gain;
  real limit;
  real tau;
  real offset;

  function new(params p);
    gain = p.la_gain ** (1.0 / STAGES);
    limit = p.la_limit;
    // The residual offset, 3 sigma of the dies, is added to the input
    offset = p.la_offset;
    // Place each stage's pole so that the whole amplifier falls 3 dB at la_bw
    tau = 1.0 / (2.0 * 3.14159265358979 * p.la_bw / $sqrt(2.0 ** (1.0 / STAGES) - 1.0));
  endfunction

  // Periodic steady state of the output for a periodic input
  function void run(real input_wave[$], real step, ref real output_wave[$]);
    real state[STAGES];
    real previous[STAGES + 1];
    real decay = $exp(-step / tau);
    int n = input_wave.size();
    for (int j = 0; j < STAGES; j++) state[j] = 0;

    // Three periods settle the poles and the limiting
    output_wave = {};
    for (int pass = 0; pass < 3; pass++) begin
      for (int i = 0; i < n; i++) begin
        real x_old = ((i == 0) ? input_wave[n - 1] : input_wave[i - 1]) + offset;
        real x_new = input_wave[i] + offset;
        for (int j = 0; j < STAGES; j++) begin
          real y_old = state[j];
          real drive = limit * $tanh(gain * 0.5 * (x_old + x_new) / limit);
          state[j] = drive + (state[j] - drive) * decay;
          x_old = y_old;
          x_new = state[j];
        end
        if (pass == 2) output_wave.push_back(state[STAGES - 1]);
      end
    end
  endfunction
endclass
