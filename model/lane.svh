// Lane: the blocks stepped once a UI, ring phase kept as a real number

class lane;
  localparam int HISTORY = 64;
  real ui = 800e-12;

  params p;
  source data_source;
  channel line;
  amplifier la;
  crossings eye;
  decision_pair latches;
  detector pd;
  charge_pump data_pump;
  charge_pump ref_pump;
  loop_filter lpf;
  ring vco;
  pfd ref_loop;
  delay_line lines;
  deserialiser deser;

  // Controls from the logic
  int band = 1;
  int code = 32;
  bit preset = 1;
  bit ref_en;
  bit data_en;
  bit have_reference = 1;
  real ref_start = 1e-9;
  real ref_period = 6.4e-9;

  // Ring and loop state
  real ring_time;
  real frequency;
  longint quarter;
  real vctrl_history[HISTORY];
  real pd_edges[$];
  longint boundary;
  longint ref_count;

  // Supply step from nominal vdd, linear over its ramp
  real supply_start = -1;
  real supply_step = 0;
  real supply_ramp = 2e-9;

  // Recording of sampling instants and of the recovered clock
  bit record_instants;
  real instants[$];
  longint decisions;
  longint decision_errors;
  bit record_clock;
  real clock_edges[$];
  bit record_errors;
  error_meter ber;

  function new(params parameters, int prbs_seed, longint unsigned noise_seed);
    p = parameters;
    data_source = new(prbs_seed, noise_seed);
    line = new(p);
    la = new(p);
    eye = new;
    latches = new(p, noise_seed);
    pd = new(p, ui, real'(data_source.transitions) / data_source.PERIOD);
    data_pump = new(p.cp_data_up, p.cp_data_dn, p.vdd);
    if (p.cp_ref_up > 0) ref_pump = new(p.cp_ref_up, p.cp_ref_dn, p.vdd);
    else ref_pump = new(p.cp_data_up, p.cp_data_up, p.vdd);
    lpf = new(p, ui);
    vco = new(p);
    ref_loop = new;
    lines = new(p);
    deser = new;
    ber = new;
    foreach (vctrl_history[i]) vctrl_history[i] = 0;
  endfunction

  // Copy of the whole state, so that each jitter run can start from the trained lane
  function lane snapshot();
    lane copy = new this;
    copy.data_source = new data_source;
    copy.latches = new latches;
    copy.data_pump = new data_pump;
    copy.ref_pump = new ref_pump;
    copy.lpf = new lpf;
    copy.vco = new vco;
    copy.ref_loop = new ref_loop;
    copy.deser = new deser;
    copy.ber = new ber;
    return copy;
  endfunction

  function bit build(output string failure);
    bit ok = eye.build(p, data_source, line, la);
    failure = eye.failure;
    return ok;
  endfunction

  function real now();
    return lpf.done * ui;
  endfunction

  // Control voltage at time t, from the filter's history
  function real vctrl_at(real t);
    real position = t / ui;
    longint j = longint'($floor(position));
    real fraction = position - j;
    if (j < 0) return vctrl_history[0];
    if (j + 1 > lpf.done) j = lpf.done - 1;
    if (lpf.done - j >= HISTORY - 1) $fatal(1, "model: vctrl needed %0d UI back", lpf.done - j);
    return vctrl_history[j % HISTORY] + fraction * (vctrl_history[(j + 1) % HISTORY] - vctrl_history[j % HISTORY]);
  endfunction

  // vdd's departure from nominal at time t
  function real supply_at(real t);
    if (supply_step == 0 || t <= supply_start) return 0;
    if (t >= supply_start + supply_ramp) return supply_step;
    return supply_step * (t - supply_start) / supply_ramp;
  endfunction

  // One UI of the whole loop
  function void step();
    lpf.step(preset);
    vctrl_history[lpf.done % HISTORY] = lpf.vctrl;
    check();

    // Run the ring as far as its delayed control voltage is known
    while (ring_time + ui / 2 - p.loop_delay <= now()) ring_step();
    detect();
    compare();
  endfunction

  local function void check();
    if (lpf.vctrl != lpf.vctrl || lpf.vz != lpf.vz) $fatal(1, "model: vctrl is NaN at %.4f us", now() * 1e6);
    if (lpf.vctrl < -1e-3 || lpf.vctrl > p.vdd + 1e-3)
      $fatal(1, "model: vctrl %.4f V outside 0 to vdd at %.4f us", lpf.vctrl, now() * 1e6);
  endfunction

  // Ring phase over one UI, and the clock edges that fall in it
  local function void ring_step();
    real v = vctrl_at(ring_time + ui / 2 - p.loop_delay);
    real start_phase = vco.phase;
    real advance;
    frequency = vco.ratio * vco.frequency(band, v) + p.vco_supply * supply_at(ring_time + ui / 2);
    if (!(frequency > 0)) $fatal(1, "model: ring frequency %g Hz at vctrl %.4f V in band %0d", frequency, v, band);
    advance = vco.advance(frequency, ui);
    vco.phase += advance;
    while (quarter / 4.0 <= vco.phase) begin
      real t = ring_time + (quarter / 4.0 - start_phase) * ui / advance;
      ring_edge(t, int'(quarter % 4));
      quarter++;
    end
    ring_time += ui;
  endfunction

  // I edges clock the detector and the decision pair, Q edges the divider
  local function void ring_edge(real t, int kind);
    if (kind == 1) begin
      ref_loop.q_edge(t);
      return;
    end
    if (kind == 3) return;
    begin
      real sample = t + lines.decision[code] + p.clk_supply * supply_at(t);
      bit value = latches.decide(sample, data_source, eye);
      pd_edges.push_back(t + lines.detector);
      deser.decision(sample, value, kind == 0);
      if (record_instants) begin
        instants.push_back(sample);
        count_decision(sample, value);
      end
      if (record_clock && kind == 0) clock_edges.push_back(t);
      if (record_errors) ber.add(sample, this);
    end
  endfunction

  // Compare a decision with the bit whose centre lies nearest the instant
  local function void count_decision(real sample, bit value);
    longint k = longint'($floor((sample - eye.delay) / ui));
    decisions++;
    if (value != data_source.value(k)) decision_errors++;
  endfunction

  // Zero-level crossing of boundary k at FF1's input, or at the latch's threshold
  function real crossing(longint k, bit at_threshold, bit with_random = 1);
    int position = int'(((k % data_source.PERIOD) + data_source.PERIOD) % data_source.PERIOD);
    real shift = with_random ? data_source.jitter(k) : data_source.sinusoidal(k * ui);
    return k * ui + (at_threshold ? eye.offset[position] : eye.zero[position]) + shift;
  endfunction

  // Detector pulses for each data transition once two detector edges follow it
  local function void detect();
    data_pump.enable = data_en;
    forever begin
      real data_edge;
      real error_start, error_end, reference_end;
      if (boundary * ui + eye.delay > ring_time + lines.detector) break;
      if (latches.stuck >= 0 || !data_source.transition(boundary)) data_edge = boundary * ui + eye.delay + lines.data;
      else data_edge = crossing(boundary, 0) + lines.data;
      while (pd_edges.size() > 0 && pd_edges[0] <= data_edge) void'(pd_edges.pop_front());
      if (latches.stuck >= 0 || !data_source.transition(boundary)) begin
        boundary++;
        continue;
      end
      if (pd_edges.size() < 2) break;
      pd.pulses(data_edge, pd_edges[0], pd_edges[1], error_start, error_end, reference_end);
      lpf.inject(error_start, error_end, data_pump.sourced(lpf.vctrl));
      lpf.inject(error_end, reference_end, -data_pump.sunk(lpf.vctrl));
      boundary++;
    end
  endfunction

  // Reference and divider edges in time order, up to the ring's time
  local function void compare();
    ref_pump.enable = ref_en;
    forever begin
      real next_ref = have_reference ? ref_start + ref_count * ref_period : 1e9;
      real next_feedback = ref_loop.feedback.size() > 0 ? ref_loop.feedback[0] : 1e9;
      if (next_ref > ring_time && next_feedback > ring_time) break;
      if (next_ref <= next_feedback) begin
        ref_loop.reference_edge(next_ref, ref_pump, lpf);
        ref_count++;
      end else begin
        ref_loop.feedback_edge(next_feedback, ref_pump, lpf);
        void'(ref_loop.feedback.pop_front());
      end
    end
    ref_loop.flush(ring_time, ref_pump, lpf);
  endfunction
endclass
