// Decision pair: FF1 decides at the decision clock, FF2 retimes

class decision_pair;
  real offset;
  real aperture;
  longint unsigned seed;
  longint unsigned draws;

  // Stimuli of the logic bench's cases
  int stuck = -1;
  real flip_rate = 0;

  function new(params p, longint unsigned noise_seed);
    offset = p.latch_offset;
    aperture = p.latch_aperture;
    seed = noise_seed ^ 64'h5DEECE66D;
  endfunction

  local function real draw();
    draws++;
    return source::uniform(seed * 64'd2862933555777941757 + draws);
  endfunction

  // Bit held by FF1 when its clock crosses at ts
  function bit decide(real ts, source s, crossings x);
    longint k0 = longint'($floor((ts - x.delay) / s.ui));
    longint last = k0 - 9;
    real nearest = 1.0;
    bit value;

    if (stuck >= 0) return stuck[0];

    // Take the last transition before the instant, at FF1's own threshold
    for (longint k = k0 - 8; k <= k0 + 3; k++) begin
      real t;
      if (!s.transition(k)) continue;
      t = k * s.ui + x.offset[int'(((k % s.PERIOD) + s.PERIOD) % s.PERIOD)] + s.jitter(k);
      if (t <= ts) last = k;
      if (absolute(t - ts) < nearest) nearest = absolute(t - ts);
    end
    value = s.value(last);

    // Resolve a crossing inside the aperture at random
    if (nearest < aperture / 2 && draw() < 0.5) value = !value;
    if (flip_rate > 0 && draw() < flip_rate) value = !value;
    return value;
  endfunction
endclass
