// Measurements on the lane: sampling margin, jitter transfer, error-rate estimate

typedef class lane;

class error_meter;
  real sigma;
  real aperture;
  real sum;
  longint count;
  real closest;

  function void start(real rj_seconds, real latch_aperture);
    sigma = rj_seconds;
    aperture = latch_aperture;
    sum = 0;
    count = 0;
    closest = 1;
  endfunction

  // Complementary error function (Numerical Recipes erfcc, fractional error below 1.2e-7)
  static function real erfc(real x);
    real z = absolute(x);
    real t = 1.0 / (1.0 + 0.5 * z);
    real r = t * $exp(-z * z - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 +
             t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587 +
             t * (-0.82215223 + t * 0.17087277)))))))));
    return x >= 0 ? r : 2.0 - r;
  endfunction

  static function real q(real x);
    return 0.5 * erfc(x / $sqrt(2.0));
  endfunction

  // Boundary k at the latch threshold without its random part; a boundary with no transition at its nominal time
  local function real boundary_time(longint k, lane l);
    if (l.data_source.transition(k)) return l.crossing(k, 1, 0);
    return k * l.ui + l.eye.delay + l.data_source.sinusoidal(k * l.ui);
  endfunction

  // Probability that the random jitter of the bit's two edges moves one across the instant
  function void add(real instant, lane l);
    longint k = longint'($floor((instant - l.eye.delay) / l.ui));
    real probability = 0;
    real early, late;
    // Walk to the bit that holds the instant, several UI away under low-frequency sinusoidal jitter
    while (boundary_time(k + 1, l) <= instant) k++;
    while (boundary_time(k, l) > instant) k--;
    early = instant - boundary_time(k, l) - aperture / 2;
    late = boundary_time(k + 1, l) - instant - aperture / 2;
    if (l.data_source.transition(k)) begin
      probability += q(early / sigma);
      if (early < closest) closest = early;
    end
    if (l.data_source.transition(k + 1)) begin
      probability += q(late / sigma);
      if (late < closest) closest = late;
    end
    sum += probability > 1 ? 1 : probability;
    count++;
  endfunction

  function real rate();
    return count > 0 ? sum / count : 1;
  endfunction
endclass

class measure;
  // Early and late distances from every sampling instant to the nearest data crossings, as the eye measurement takes them
  static function void margin(real instants[$], lane l, output real early, output real late);
    early = 1;
    late = 1;
    foreach (instants[i]) begin
      real ts = instants[i];
      longint k0 = longint'($floor((ts - l.eye.delay) / l.ui));
      real earlier = -1, later = -1;
      for (longint k = k0 - 9; k <= k0 + 10; k++) begin
        real t;
        if (!l.data_source.transition(k)) continue;
        t = l.crossing(k, 0);
        if (t <= ts) earlier = t;
        else if (later < 0) later = t;
      end
      if (earlier < 0 || later < 0) $fatal(1, "model: a sampling instant has no data crossing near it");
      if (ts - earlier < early) early = ts - earlier;
      if (later - ts < late) late = later - ts;
    end
  endfunction

  // Mean time from each data crossing to the next sampling instant
  static function real lag(real instants[$], lane l);
    real sum = 0;
    int count = 0;
    int next = 0;
    longint first = longint'($floor((instants[0] - l.eye.delay) / l.ui)) + 2;
    longint last = longint'($floor((instants[instants.size() - 1] - l.eye.delay) / l.ui)) - 2;
    for (longint k = first; k <= last; k++) begin
      real t;
      if (!l.data_source.transition(k)) continue;
      t = l.crossing(k, 0);
      while (next < instants.size() && instants[next] <= t) next++;
      if (next == instants.size()) break;
      sum += instants[next] - t;
      count++;
    end
    return sum / count;
  endfunction

  // Amplitude of the recovered clock's phase at the modulation frequency, by least squares
  static function real amplitude(real edges[$], real ui, real freq, real start);
    real a[4][5];
    real theta, basis[4];
    real middle = 0.5 * (edges[0] + edges[edges.size() - 1]);
    real solution[4];
    foreach (a[i, j]) a[i][j] = 0;
    foreach (edges[m]) begin
      real index = $floor((edges[m] - edges[0]) / (2 * ui) + 0.5);
      real w = 2.0 * 3.14159265358979 * freq * (edges[m] - start);
      theta = edges[m] - edges[0] - index * 2 * ui;
      basis[0] = 1;
      basis[1] = (edges[m] - middle) * 1e6;
      basis[2] = $cos(w);
      basis[3] = $sin(w);
      for (int i = 0; i < 4; i++) begin
        for (int j = 0; j < 4; j++) a[i][j] += basis[i] * basis[j];
        a[i][4] += basis[i] * theta;
      end
    end

    // Solve the normal equations by elimination
    for (int c = 0; c < 4; c++) begin
      for (int r = c + 1; r < 4; r++) begin
        real factor = a[r][c] / a[c][c];
        for (int j = c; j < 5; j++) a[r][j] -= factor * a[c][j];
      end
    end
    for (int r = 3; r >= 0; r--) begin
      real value = a[r][4];
      for (int j = r + 1; j < 4; j++) value -= a[r][j] * solution[j];
      solution[r] = value / a[r][r];
    end
    return $sqrt(solution[2] * solution[2] + solution[3] * solution[3]);
  endfunction
endclass
