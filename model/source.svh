// Far-end source: PRBS7 with sinusoidal and random jitter

class source;
  localparam int PERIOD = 127;
  real ui = 800e-12;
  real swing = 0.8;
  bit pattern[PERIOD];
  int transitions;

  // Jitter of the launched edges
  real sj_uipp;
  real sj_freq;
  real sj_start;
  real sj_phase;
  real sj_ramp;
  real rj_ui_rms;
  longint unsigned seed;

  function new(int prbs_seed, longint unsigned noise_seed);
    int state = prbs_seed;
    // Generate one period of x^7 + x^6 + 1
    for (int k = 0; k < PERIOD; k++) begin
      int bit_value = ((state >> 6) ^ (state >> 5)) & 1;
      state = ((state << 1) | bit_value) & 'h7F;
      pattern[k] = bit_value[0];
    end
    transitions = 0;
    for (int k = 0; k < PERIOD; k++) if (pattern[k] != pattern[(k + PERIOD - 1) % PERIOD]) transitions++;
    seed = noise_seed;
  endfunction

  function bit value(longint k);
    return pattern[int'(((k % PERIOD) + PERIOD) % PERIOD)];
  endfunction

  function bit transition(longint k);
    return value(k) != value(k - 1);
  endfunction

  // Hash a boundary index into a uniform number in (0, 1)
  static function real uniform(longint unsigned key);
    longint unsigned z = key + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return (real'(z >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Draw the random jitter of boundary k, the same on every call
  function real gaussian(longint k);
    real u1 = uniform(seed * 64'd1000003 + 2 * longint'(k));
    real u2 = uniform(seed * 64'd1000003 + 2 * longint'(k) + 1);
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
  endfunction

  // Sinusoid from sj_start at its start phase, its amplitude ramped up over sj_ramp so that a start
  // away from a zero crossing is no step
  function real sinusoidal(real t);
    real envelope = 1;
    if (sj_uipp == 0 || t < sj_start) return 0;
    if (sj_ramp > 0 && t - sj_start < sj_ramp) envelope = (t - sj_start) / sj_ramp;
    return envelope * 0.5 * sj_uipp * ui * $sin(2.0 * 3.14159265358979 * sj_freq * (t - sj_start) + sj_phase);
  endfunction

  // Time shift of boundary k as launched
  function real jitter(longint k);
    real shift = sinusoidal(k * ui);
    if (rj_ui_rms > 0) shift += rj_ui_rms * ui * gaussian(k);
    return shift;
  endfunction
endclass
