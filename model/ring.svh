// Four-stage ring: frequency against vctrl in each band

class ring;
  real points[params::BANDS][$];
  real freq[params::BANDS][$];
  real slope[params::BANDS][$];
  real phase;

  // Frequency ratio against the table, from temperature
  real ratio = 1;
  real temp_corner;
  real ratio_cold;
  real ratio_hot;

  // Phase noise: a seeded random walk of the phase with the measured diffusion constant (s^2 of jitter a
  // second), off unless a run turns it on
  real diffusion;
  bit noise_on;
  longint unsigned noise_seed = 1;
  longint unsigned noise_draws;

  function new(params p);
    diffusion = p.vco_noise;
    temp_corner = p.temp;
    ratio_cold = p.vco_temp_cold;
    ratio_hot = p.vco_temp_hot;
    for (int band = 0; band < params::BANDS; band++) begin
      foreach (p.vco_vctrl[i]) if (p.vco_timed[band][i]) begin
        points[band].push_back(p.vco_vctrl[i]);
        freq[band].push_back(p.vco_freq[band][i]);
      end
      shape(band);
    end
    phase = 0;
  endfunction

  // Slopes at the points for a monotone cubic (Fritsch and Carlson), so that Kvco is continuous. A point
  // between secants of opposite sign or a flat secant gets no slope, which keeps a frequency floor flat.
  local function void shape(int band);
    int n = points[band].size();
    real secant[$];
    slope[band] = {};
    for (int i = 0; i < n - 1; i++)
      secant.push_back((freq[band][i + 1] - freq[band][i]) / (points[band][i + 1] - points[band][i]));
    slope[band].push_back(secant[0]);
    for (int i = 1; i < n - 1; i++) begin
      real h0 = points[band][i] - points[band][i - 1];
      real h1 = points[band][i + 1] - points[band][i];
      real w0 = 2 * h1 + h0, w1 = h1 + 2 * h0;
      if (secant[i - 1] * secant[i] <= 0) slope[band].push_back(0);
      else slope[band].push_back((w0 + w1) / (w0 / secant[i - 1] + w1 / secant[i]));
    end
    slope[band].push_back(secant[n - 2]);
  endfunction

  function real lowest(int band);
    return points[band][0];
  endfunction

  function real highest(int band);
    return points[band][points[band].size() - 1];
  endfunction

  // Frequency from the table alone, at the corner's temperature
  function real frequency(int band, real vctrl);
    int n = points[band].size();
    int i = 0;
    real h, s, s2, s3;
    // Stop on a point outside the timed span rather than extrapolate a band that was timed only about vmid
    if (vctrl < lowest(band) - 1e-3 || vctrl > highest(band) + 1e-3)
      $fatal(1, "model: the ring was driven to %.4f V in band %0d, which the block measurements timed only from %.3f to %.3f V",
             vctrl, band, lowest(band), highest(band));
    if (vctrl <= points[band][0]) return freq[band][0] + slope[band][0] * (vctrl - points[band][0]);
    if (vctrl >= points[band][n - 1]) return freq[band][n - 1] + slope[band][n - 1] * (vctrl - points[band][n - 1]);
    while (vctrl > points[band][i + 1]) i++;
    h = points[band][i + 1] - points[band][i];
    s = (vctrl - points[band][i]) / h;
    s2 = s * s;
    s3 = s2 * s;
    return (2 * s3 - 3 * s2 + 1) * freq[band][i] + (s3 - 2 * s2 + s) * h * slope[band][i]
         + (-2 * s3 + 3 * s2) * freq[band][i + 1] + (s3 - s2) * h * slope[band][i + 1];
  endfunction

  // Ratio at a temperature, linear between the three measured temperatures
  function real ratio_at(real temp);
    if (temp < params::TEMP_COLD - 1e-6 || temp > params::TEMP_HOT + 1e-6)
      $fatal(1, "model: the ring's ratio is measured from %g to %g C, not at %g C", params::TEMP_COLD, params::TEMP_HOT, temp);
    if (temp <= temp_corner) begin
      if (temp_corner - params::TEMP_COLD < 1e-6) return 1;
      return ratio_cold + (1 - ratio_cold) * (temp - params::TEMP_COLD) / (temp_corner - params::TEMP_COLD);
    end
    if (params::TEMP_HOT - temp_corner < 1e-6) return 1;
    return 1 + (ratio_hot - 1) * (temp - temp_corner) / (params::TEMP_HOT - temp_corner);
  endfunction

  // Phase advance in cycles over dt at a frequency, with the random walk's step when the noise is on. The
  // walk's variance in time grows by diffusion * dt, so in cycles it grows by f^2 * diffusion * dt.
  function real advance(real frequency, real dt);
    real u1, u2;
    if (!noise_on) return frequency * dt;
    u1 = source::uniform(noise_seed * 64'd2000003 + 2 * noise_draws);
    u2 = source::uniform(noise_seed * 64'd2000003 + 2 * noise_draws + 1);
    noise_draws++;
    return frequency * dt + frequency * $sqrt(diffusion * dt) * $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
  endfunction

  // Kvco by a central difference
  function real kvco(int band, real vctrl);
    return (frequency(band, vctrl + 1e-3) - frequency(band, vctrl - 1e-3)) / 2e-3;
  endfunction

  // Scale one band's table, for the logic bench's band cases
  function void scale(int band, real factor);
    foreach (freq[band][i]) freq[band][i] *= factor;
    foreach (slope[band][i]) slope[band][i] *= factor;
  endfunction
endclass
