// Four-stage ring: frequency against vctrl in each band

class ring;
  real vctrl_points[$];
  real freq[4][$];
  real slope[4][$];
  real phase;

  function new(params p);
    vctrl_points = p.vco_vctrl;
    freq = p.vco_freq;
    for (int band = 0; band < 4; band++) shape(band);
    phase = 0;
  endfunction

  // Slopes at the points for a monotone cubic (Fritsch and Carlson), so that Kvco is continuous
  local function void shape(int band);
    int n = vctrl_points.size();
    real secant[$];
    slope[band] = {};
    for (int i = 0; i < n - 1; i++)
      secant.push_back((freq[band][i + 1] - freq[band][i]) / (vctrl_points[i + 1] - vctrl_points[i]));
    slope[band].push_back(secant[0]);
    for (int i = 1; i < n - 1; i++) begin
      real h0 = vctrl_points[i] - vctrl_points[i - 1];
      real h1 = vctrl_points[i + 1] - vctrl_points[i];
      real w0 = 2 * h1 + h0, w1 = h1 + 2 * h0;
      slope[band].push_back((w0 + w1) / (w0 / secant[i - 1] + w1 / secant[i]));
    end
    slope[band].push_back(secant[n - 2]);
  endfunction

  function real frequency(int band, real vctrl);
    int n = vctrl_points.size();
    int i = 0;
    real h, s, s2, s3;
    if (vctrl <= vctrl_points[0]) return freq[band][0] + slope[band][0] * (vctrl - vctrl_points[0]);
    if (vctrl >= vctrl_points[n - 1]) return freq[band][n - 1] + slope[band][n - 1] * (vctrl - vctrl_points[n - 1]);
    while (vctrl > vctrl_points[i + 1]) i++;
    h = vctrl_points[i + 1] - vctrl_points[i];
    s = (vctrl - vctrl_points[i]) / h;
    s2 = s * s;
    s3 = s2 * s;
    return (2 * s3 - 3 * s2 + 1) * freq[band][i] + (s3 - 2 * s2 + s) * h * slope[band][i]
         + (-2 * s3 + 3 * s2) * freq[band][i + 1] + (s3 - s2) * h * slope[band][i + 1];
  endfunction

  // Kvco by a central difference
  function real kvco(int band, real vctrl);
    return (frequency(band, vctrl + 1e-3) - frequency(band, vctrl - 1e-3)) / 2e-3;
  endfunction

  // Control voltage that gives the frequency f, by bisection
  function real vctrl_for(int band, real f);
    real lo = vctrl_points[0], hi = vctrl_points[vctrl_points.size() - 1];
    for (int i = 0; i < 60; i++) begin
      real mid = 0.5 * (lo + hi);
      if (frequency(band, mid) < f) lo = mid; else hi = mid;
    end
    return 0.5 * (lo + hi);
  endfunction
endclass
