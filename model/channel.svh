// Channel from its pulse response

class channel;
  real dt;
  real pulse[$];

  function new(params p);
    dt = p.chan_dt;
    pulse = p.chan_pulse;
  endfunction

  // Pulse response at time t after the launch, by linear interpolation
  function real response(real t);
    real position = t / dt;
    int i = $floor(position);
    real fraction = position - i;
    if (i < 0 || i >= pulse.size()) return 0;
    if (i == pulse.size() - 1) return pulse[i] * (1 - fraction);
    return pulse[i] + fraction * (pulse[i + 1] - pulse[i]);
  endfunction

  // Pulse response folded onto one pattern period, so that a periodic pattern sees every tail
  function real folded(real t, real period);
    real sum = 0;
    real span = pulse.size() * dt;
    t = t - period * $floor(t / period);
    for (real u = t; u < span; u += period) sum += response(u);
    return sum;
  endfunction

  // Differential pad voltage over one period of the pattern, launched at bit k = k * ui
  function void pads(source s, real step, int points, ref real wave[$]);
    real period = s.PERIOD * s.ui;
    real folded_pulse[$];
    int per_ui = int'(s.ui / step);

    // Fold once on the fine grid, then add the bits
    for (int i = 0; i < points; i++) folded_pulse.push_back(folded(i * step, period));
    wave = {};
    for (int i = 0; i < points; i++) wave.push_back(0);
    for (int k = 0; k < s.PERIOD; k++) begin
      real level = s.value(k) ? s.swing / 2 : -s.swing / 2;
      for (int i = 0; i < points; i++) wave[i] += level * folded_pulse[(i - k * per_ui + s.PERIOD * per_ui) % points];
    end
  endfunction
endclass
