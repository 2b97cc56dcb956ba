// Data crossings at FF1's input for each position of the pattern

class crossings;
  real step;
  int per_ui = 128;
  real wave[$];
  real delay;
  real zero[source::PERIOD];
  real offset[source::PERIOD];
  real swing;
  string failure;

  // Channel and amplifier waveform over one period, and its crossings at 0 V and at the latch offset
  function bit build(params p, source s, channel c, amplifier a);
    real pads[$];
    step = s.ui / per_ui;
    c.pads(s, step, s.PERIOD * per_ui, pads);
    a.run(pads, step, wave);
    swing = 0;
    foreach (wave[i]) if (absolute(wave[i]) > swing) swing = absolute(wave[i]);
    if (!match(s, 0.0, zero, delay)) return 0;
    begin
      real unused;
      if (!match(s, p.latch_offset, offset, unused)) return 0;
    end
    return 1;
  endfunction

  // Pair each level crossing with the pattern's transition that caused it
  local function bit match(source s, real level, ref real at[source::PERIOD], output real mean_delay);
    real period = s.PERIOD * s.ui;
    real times[$];
    bit rising[$];
    int boundaries[$];
    int n = wave.size();
    int best_shift = -1;
    real best_spread = 1e9;

    // Find crossings on the periodic waveform
    for (int i = 0; i < n; i++) begin
      real a0 = wave[i] - level;
      real a1 = wave[(i + 1) % n] - level;
      if ((a0 < 0) != (a1 < 0)) begin
        times.push_back((i + a0 / (a0 - a1)) * step);
        rising.push_back(a1 >= 0);
      end
    end
    for (int k = 0; k < s.PERIOD; k++) if (s.transition(k)) boundaries.push_back(k);
    if (times.size() != boundaries.size()) begin
      failure = $sformatf("%0d crossings of %.1f mV at FF1's input for %0d transitions of the pattern",
                          times.size(), level * 1e3, boundaries.size());
      return 0;
    end

    // Choose the cyclic pairing with matching directions and the tightest delays
    for (int shift = 0; shift < times.size(); shift++) begin
      real c = 0, d = 0, spread;
      bit ok = 1;
      foreach (boundaries[j]) begin
        int i = (j + shift) % times.size();
        real angle = 2.0 * 3.14159265358979 * (times[i] - boundaries[j] * s.ui) / period;
        if (rising[i] != s.value(boundaries[j])) begin ok = 0; break; end
        c += $cos(angle);
        d += $sin(angle);
      end
      if (!ok) continue;
      spread = 1.0 - $sqrt(c * c + d * d) / boundaries.size();
      if (spread < best_spread) begin
        best_spread = spread;
        best_shift = shift;
        mean_delay = period * $atan2(d, c) / (2.0 * 3.14159265358979);
        if (mean_delay < 0) mean_delay += period;
      end
    end
    if (best_shift < 0) begin
      failure = "no pairing of crossings with transitions matches their directions";
      return 0;
    end

    // Delay of each transition, near the mean
    for (int k = 0; k < s.PERIOD; k++) at[k] = mean_delay;
    foreach (boundaries[j]) begin
      real d = times[(j + best_shift) % times.size()] - boundaries[j] * s.ui - mean_delay;
      d -= period * $floor(d / period + 0.5);
      at[boundaries[j]] = mean_delay + d;
    end
    return 1;
  endfunction
endclass
