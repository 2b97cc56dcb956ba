// Loop filter: R in series with C1, C2 across, preset to vmid through preset_r

class loop_filter;
  localparam int BINS = 256;
  real r, c1, c2, vmid, preset_r, vdd;
  real vctrl;
  real vz;
  real dt;
  longint done;
  real charge[BINS];
  real late_charge;
  real total_charge;
  real m[2][2][2];
  real n[2][2][2];

  function new(params p, real step);
    r = p.lpf_r;
    c1 = p.lpf_c1;
    c2 = p.lpf_c2;
    vmid = p.vmid;
    preset_r = p.preset_r;
    vdd = p.vdd;
    dt = step;
    vctrl = 0;
    vz = 0;
    done = 0;
    foreach (charge[i]) charge[i] = 0;
    for (int preset = 0; preset < 2; preset++) discretise(preset);
  endfunction

  // Trapezoidal step matrices for one bin
  local function void discretise(int preset);
    real a[2][2];
    real p[2][2], q[2][2], det;
    a[0][0] = -(1.0 / r + (preset ? 1.0 / preset_r : 0.0)) / c2;
    a[0][1] = 1.0 / (r * c2);
    a[1][0] = 1.0 / (r * c1);
    a[1][1] = -1.0 / (r * c1);
    for (int i = 0; i < 2; i++) for (int j = 0; j < 2; j++) begin
      p[i][j] = (i == j) - a[i][j] * dt / 2;
      q[i][j] = (i == j) + a[i][j] * dt / 2;
    end
    det = p[0][0] * p[1][1] - p[0][1] * p[1][0];
    m[preset][0][0] = p[1][1] / det;
    m[preset][0][1] = -p[0][1] / det;
    m[preset][1][0] = -p[1][0] / det;
    m[preset][1][1] = p[0][0] / det;
    n[preset] = q;
  endfunction

  // Add a constant current from t0 to t1 into the bins it overlaps
  function void inject(real t0, real t1, real current);
    longint first, last;
    if (t1 <= t0 || current == 0) return;
    total_charge += absolute(current) * (t1 - t0);
    // Move a pulse that starts before the filter's time to start there, keeping its charge
    if (t0 < done * dt) begin
      real shift = done * dt - t0;
      late_charge += absolute(current) * ((t1 < done * dt ? t1 : done * dt) - t0);
      t0 += shift;
      t1 += shift;
    end
    first = longint'($floor(t0 / dt));
    last = longint'($floor(t1 / dt));
    if (last - done >= BINS) $fatal(1, "model: current injected %0d bins ahead of the filter", last - done);
    for (longint j = first; j <= last; j++) begin
      real a = (j * dt > t0) ? j * dt : t0;
      real b = ((j + 1) * dt < t1) ? (j + 1) * dt : t1;
      if (b > a) charge[j % BINS] += current * (b - a);
    end
  endfunction

  // Advance one bin with its average current
  function void step(bit preset);
    real current = charge[done % BINS] / dt;
    real x0, x1, u0;
    charge[done % BINS] = 0;
    x0 = n[preset][0][0] * vctrl + n[preset][0][1] * vz + dt * (current + (preset ? vmid / preset_r : 0.0)) / c2;
    x1 = n[preset][1][0] * vctrl + n[preset][1][1] * vz;
    u0 = m[preset][0][0] * x0 + m[preset][0][1] * x1;
    vz = m[preset][1][0] * x0 + m[preset][1][1] * x1;
    vctrl = u0;
    done++;
  endfunction
endclass
