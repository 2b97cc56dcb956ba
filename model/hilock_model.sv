// hilock lane model around the logic and the C training
`timescale 1ps/1fs
`include "hilock_regs.svh"

module hilock_model;
  import hilock_model_pkg::*;
  import hilock_regs::*;

  localparam real UI = 800e-12;
  localparam real LEAD = 4 * UI;
  localparam real RESET_TIME = 200e-9;
  localparam real TRACE_STEP = 50e-9;
  localparam longint TRAIN_BITS = 1_250_000;
  localparam longint MARGIN_BITS = 1270;
  localparam int WORDS_AFTER = 256;
  localparam longint SETTLE_BITS = 6250;
  localparam real JTF_UIPP = 0.2;
  localparam real RJ_UI_RMS = 0.01;
  localparam real BER_TARGET = 1e-12;
  localparam real SJ_FREQ = 10e6;
  localparam int JTOL_STEPS = 12;
  localparam real JTOL_MAX_UIPP = 1.5;
  localparam int JTOL_PHASES = 4;
  localparam real SJ_RAMP = 1e-6;
  localparam real SUPPLY_STEP = 0.05;
  localparam real SUPPLY_RAMP = 2e-9;
  localparam longint SUPPLY_BITS = 25_000;
  // Ramp over 1 ms, so that C1 follows a ring that moves 13 % across the range on well under 1 uA of net pump current
  localparam real TRACK_RAMP = 1e-3;
  localparam real TRACK_HOLD = 20e-6;
  // Jitter generation: 800 us of record resolves 1.25 kHz, eight bins below the 10 kHz band edge
  localparam longint GENERATION_SETTLE_BITS = 25_000;
  localparam longint GENERATION_BITS = 1_000_000;
  localparam int CURVE_FREQS = 7;
  localparam real JTOL_CURVE_FREQ[CURVE_FREQS] = '{0.3e6, 0.5e6, 1e6, 2e6, 5e6, 10e6, 20e6};
  localparam real JTOL_CURVE_MAX_UIPP = 10;
  localparam int JTOL_CURVE_STEPS = 14;
  localparam real JTOL_MIN_WINDOW = 4e-6;
  localparam int FREQS = 17;
  localparam real JTF_FREQ[FREQS] = '{0.1e6, 0.15e6, 0.2e6, 0.3e6, 0.4e6, 0.5e6, 0.7e6, 1e6, 1.4e6, 2e6, 2.5e6,
                                      3e6, 4e6, 6e6, 10e6, 20e6, 30e6};
  localparam real REF_HALF_PS = 3200;
  // Watch cases: words locked before the event, most words to a flag, and the reference offsets
  localparam int WATCH_BEFORE = 2048;
  localparam int WATCH_LIMIT = 8192;
  localparam int QUIET_WORDS = 100_000;
  localparam real REF_STEP_PPM = 10_000;
  localparam real REF_OFFSET_PPM = 100;

  // Logic and training bus
  logic        rst_n = 1'b1;
  logic        byte_clk = 1'b0;
  logic [7:0]  byte_in = 8'd0;
  logic        ref_clk = 1'b0;
  logic        sig_det = 1'b0;
  logic [4:0]  bus_addr;
  logic [15:0] bus_wdata;
  logic        bus_write;
  logic        bus_read;
  logic [15:0] bus_rdata;
  logic        word_clk;
  logic [15:0] word;
  logic [2:0]  band;
  logic        rate;
  logic [62:0] th;
  logic        preset;
  logic        ref_en;
  logic        data_en;

  hilock_ctrl ctrl (
    .rst_n     (rst_n),
    .byte_clk  (byte_clk),
    .byte_in   (byte_in),
    .ref_clk   (ref_clk),
    .sig_det   (sig_det),
    .bus_addr  (bus_addr),
    .bus_wdata (bus_wdata),
    .bus_write (bus_write),
    .bus_read  (bus_read),
    .bus_rdata (bus_rdata),
    .word_clk  (word_clk),
    .word      (word),
    .band      (band),
    .rate      (rate),
    .th        (th),
    .preset    (preset),
    .ref_en    (ref_en),
    .data_en   (data_en)
  );

  hilock_bus bus (
    .word_clk  (word_clk),
    .bus_addr  (bus_addr),
    .bus_wdata (bus_wdata),
    .bus_write (bus_write),
    .bus_read  (bus_read),
    .bus_rdata (bus_rdata)
  );

  params p;
  lane l;
  lane trained;
  string params_file;
  string trace_file;
  string eye_file;
  string generation_file;
  string generation_quiet_file;
  string jtf_curve_file;
  string jtol_curve_file;
  string case_name = "";
  string track = "";
  real track_ramp = TRACK_RAMP;
  int seed = 1;
  bit skip_jitter;
  bit frozen;
  bit have_reference = 1;
  bit ref_running = 1;
  real ref_half = REF_HALF_PS;
  real launched;
  real detected;
  real detected_at;
  longint steps;
  longint step_limit;
  int trace_fd;
  real next_trace;
  real release_time;
  real lock_time;
  real locked_at = -1;
  bit was_locked;
  bit started;
  bit checking;
  bit reset_pulsed;

  // Own check of the word stream: PRBS7 predicted from the last seven bits
  bit [6:0] recent;
  int seen;
  longint word_errors;
  longint word_bits;

  always @(posedge word_clk) begin
    for (int i = 0; i < 16; i++) begin
      if (seen >= 7) begin
        word_bits++;
        if (word[i] != (recent[6] ^ recent[5])) word_errors++;
      end
      recent = {recent[5:0], word[i]};
      if (seen < 7) seen++;
    end
  end

  // Time at which the sequencer last entered its locked state
  always @(posedge word_clk) begin
    if (ctrl.state == STATE_LOCKED && !was_locked) locked_at = seconds();
    was_locked = ctrl.state == STATE_LOCKED;
  end

  // Reference clock, 156.25 MHz from 1 ns, until a case stops it or moves it
  initial begin
    ref_clk = 1'b0;
    #1;
    if (have_reference) begin
      #999;
      while (ref_running) begin
        ref_clk = 1'b1;
        #(ref_half);
        ref_clk = 1'b0;
        #(ref_half);
      end
    end
  end

  // Signal detect: the launched swing through a rectifier's time constant into a comparator with hysteresis
  always @(posedge word_clk) begin
    real now;
    now = seconds();
    detected += (launched - detected) * (1 - $exp(-(now - detected_at) / p.sd_time));
    detected_at = now;
    if (detected < p.sd_assert) sig_det = 1'b0;
    else if (detected > p.sd_release) sig_det = 1'b1;
  end

  // Simulated time in seconds; $realtime is taken alone, because the simulator truncates it to the time unit inside an expression
  function automatic real seconds();
    real picoseconds = $realtime;
    return picoseconds * 1e-12;
  endfunction

  function automatic int code_of(logic [62:0] thermometer);
    int count = 0;
    for (int i = 0; i < 63; i++) count += int'(thermometer[i]);
    return count;
  endfunction

  // Take the logic's controls into the lane, and check them
  function automatic void take_controls();
    int code = code_of(th);
    // Check the logic from its first reset on, and never while reset is held
    if (checking && rst_n && ((th + 63'd1) & th) != 0) $fatal(1, "model: th %b is not a thermometer code", th);
    if (checking && rst_n && code != l.code && (code > l.code + 1 || code < l.code - 1))
      $fatal(1, "model: the code jumped from %0d to %0d", l.code, code);
    if (checking && rst_n && int'(band) != l.band && !preset && !l.preset)
      $fatal(1, "model: the band changed from %0d to %0d without preset", l.band, band);
    if (checking && rst_n && rate != 1'b0)
      $fatal(1, "model: the logic selects rate %0d, and the parameter file holds only the 1.25 GBd ring tables", rate);
    if (checking && l.preset && !preset)
      progress($sformatf("preset released at %.2f us with vctrl %.3f V against vmid %.3f V, band %0d", seconds() * 1e6,
                         l.lpf.vctrl, p.vmid, band));
    l.code = code;
    l.band = int'(band);
    l.preset = preset;
    l.ref_en = ref_en;
    l.data_en = data_en;
  endfunction

  // Step the lane ahead of simulated time, and play its byte clock and bytes to the logic
  task automatic drive();
    forever begin
      real now = seconds();
      real wake;
      if (frozen) return;
      take_controls();
      while (l.now() < now + LEAD) begin
        l.step();
        steps++;
      end
      if (steps > step_limit) $fatal(1, "model: the training did not end within %0d bits", step_limit);

      while (l.deser.event_time.size() > 0 && l.deser.event_time[0] <= now + 1e-15) begin
        if (l.deser.event_time[0] < now - 2e-15)
          $fatal(1, "model: a byte event at %.6f ns fell behind simulated time %.6f ns", l.deser.event_time[0] * 1e9, now * 1e9);
        if (l.deser.event_kind[0] == 0) byte_clk = l.deser.event_value[0][0];
        else byte_in = 8'(l.deser.event_value[0]);
        void'(l.deser.event_time.pop_front());
        void'(l.deser.event_kind.pop_front());
        void'(l.deser.event_value.pop_front());
      end

      if (trace_fd != 0 && now >= next_trace) begin
        $fdisplay(trace_fd, "%.4f,%.5f,%.4f,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d", now * 1e6, l.lpf.vctrl, l.frequency / 1e6,
                  band, code_of(th), preset, ref_en, data_en, ctrl.errors, ctrl.state, ctrl.synced);
        next_trace += TRACE_STEP;
      end

      wake = now + UI;
      if (l.deser.event_time.size() > 0 && l.deser.event_time[0] < wake) wake = l.deser.event_time[0];
      if (wake < now + 1e-15) wake = now + 1e-15;
      #((wake - now) * 1e12);
    end
  endtask

  initial begin
    wait (started);
    drive();
  end

  // Check the logic's outputs from the first reset on
  initial begin
    wait (started);
    @(negedge rst_n);
    #1;
    checking = 1;
  end

  // Pulse the reset once while the code search runs, and leave the training to start again
  initial begin
    wait (started);
    if (case_name == "reset_in_search") begin
      wait (rst_n && ctrl.state == STATE_SCAN);
      progress($sformatf("reset pulsed during the code search at %.2f us", seconds() * 1e6));
      reset_pulsed = 1;
      rst_n = 1'b0;
      #(RESET_TIME * 1e12);
      rst_n = 1'b1;
      release_time = seconds();
    end
  end

  // Step the lane on its own with the logic's last controls
  function automatic void run_bits(longint count);
    for (longint i = 0; i < count; i++) l.step();
  endfunction

  function automatic string result_name(int result);
    case (result)
      int'(RESULT_IDLE): return "idle";
      int'(RESULT_BUSY): return "busy";
      int'(RESULT_LOCKED): return "locked";
      int'(RESULT_NO_REF_EDGES): return "no_ref_edges";
      int'(RESULT_NO_REF_LOCK): return "no_ref_lock";
      int'(RESULT_NO_ERROR_FREE): return "no_error_free_code";
      -1: return "hung";
      -2: return "not_centred";
      default: return "unknown";
    endcase
  endfunction

  // Bands for the top-band case: every band below the top one tops out below 625 MHz, and the top band
  // runs 640 MHz at vmid
  function automatic void top_band_tables();
    int top = params::BANDS - 1;
    for (int band = 0; band < top; band++)
      l.vco.scale(band, 0.9 * 625e6 / l.vco.frequency(band, l.vco.highest(band)));
    l.vco.scale(top, 640e6 / l.vco.frequency(top, p.vmid));
  endfunction

  function automatic void print_figure(string name, real value);
    $display("%s = %g", name, value);
  endfunction

  function automatic void progress(string text);
    $display("model: %s", text);
  endfunction

  // Sampling margin at the trained code, from instants over whole pattern periods
  function automatic void sampling_margin(output real early, output real late, output real vctrl);
    real sum = 0;
    l.instants = {};
    l.record_instants = 1;
    for (longint i = 0; i < MARGIN_BITS; i++) begin
      l.step();
      sum += l.lpf.vctrl;
    end
    l.record_instants = 0;
    measure::margin(l.instants, l, early, late);
    vctrl = sum / MARGIN_BITS;
    progress($sformatf("margin window: %0d decisions, %0d errors", l.decisions, l.decision_errors));
    if (eye_file != "") write_eye();
    begin
      real expected = p.data_pd + UI / 2 + p.pd_zero + p.dly_dec[l.code] - p.dly_pd;
      expected -= UI * $floor(expected / UI);
      progress($sformatf("sampling instants %.1f ps after the data crossings, %.1f ps from the detector's lock point through the paths",
                         measure::lag(l.instants, l) * 1e12, expected * 1e12));
    end
  endfunction

  // Sampling instants and the data crossings around them, for the eye measurement to read
  function automatic void write_eye();
    int fd = $fopen(eye_file, "w");
    longint first = longint'($floor((l.instants[0] - l.eye.delay) / UI)) - 10;
    longint last = longint'($floor((l.instants[l.instants.size() - 1] - l.eye.delay) / UI)) + 10;
    if (fd == 0) $fatal(1, "model: cannot write %s", eye_file);
    $fdisplay(fd, "kind,time_s");
    foreach (l.instants[i]) $fdisplay(fd, "instant,%.15e", l.instants[i]);
    for (longint k = first; k <= last; k++)
      if (l.data_source.transition(k)) $fdisplay(fd, "crossing,%.15e", l.crossing(k, 0));
    $fclose(fd);
  endfunction

  // Jitter transfer of the recovered clock at one modulation frequency, in dB, from the trained state
  function automatic real transfer(real freq);
    real periods_settle = freq * 8e-6 > 2 ? freq * 8e-6 : 2;
    real periods_measure = $ceil(freq * 8e-6 > 4 ? freq * 8e-6 : 4);
    real amplitude;
    l = trained.snapshot();
    l.data_source.rj_ui_rms = RJ_UI_RMS;
    l.data_source.sj_uipp = JTF_UIPP;
    l.data_source.sj_freq = freq;
    l.data_source.sj_start = l.now();
    run_bits(longint'($ceil(periods_settle / freq / UI)));
    l.clock_edges = {};
    l.record_clock = 1;
    run_bits(longint'($floor(periods_measure / freq / UI)));
    l.record_clock = 0;
    amplitude = measure::amplitude(l.clock_edges, UI, freq, l.data_source.sj_start);
    l.data_source.sj_uipp = 0;
    return 20.0 * $log10(amplitude / (0.5 * JTF_UIPP * UI));
  endfunction

  // Estimated error rate with sinusoidal jitter of the given amplitude, frequency and start phase, from the trained
  // state, over 40 periods of the sinusoid or at least 4 us
  function automatic real error_rate(real uipp, real phase_degrees, real freq = SJ_FREQ);
    real window = 40 / freq;
    if (freq < SJ_FREQ) window = 4 / freq > JTOL_MIN_WINDOW ? 4 / freq : JTOL_MIN_WINDOW;
    l = trained.snapshot();
    l.data_source.rj_ui_rms = RJ_UI_RMS;
    l.data_source.sj_uipp = uipp;
    l.data_source.sj_freq = freq;
    l.data_source.sj_start = l.now();
    l.data_source.sj_phase = phase_degrees * 3.14159265358979 / 180;
    l.data_source.sj_ramp = SJ_RAMP;
    run_bits(SETTLE_BITS);
    l.ber.start(RJ_UI_RMS * UI, p.latch_aperture);
    l.record_errors = 1;
    run_bits(longint'(window / UI));
    l.record_errors = 0;
    l.data_source.sj_uipp = 0;
    return l.ber.rate();
  endfunction

  // Tolerance at one start phase by bisection on the estimated error rate
  function automatic real tolerance(real phase_degrees, real freq = SJ_FREQ, real most = JTOL_MAX_UIPP,
                                    int steps = JTOL_STEPS);
    real low = 0, high = most;
    string at = $sformatf("%.2f MHz, start phase %.0f deg", freq / 1e6, phase_degrees);
    real rate = error_rate(0, phase_degrees, freq);
    progress($sformatf("%s: estimated error rate %.3g with no sinusoidal jitter", at, rate));
    if (rate > BER_TARGET) return 0;
    rate = error_rate(high, phase_degrees, freq);
    progress($sformatf("%s: estimated error rate %.3g at %.3f UIpp", at, rate, high));
    if (rate <= BER_TARGET) low = high;
    for (int i = 0; i < steps && low < high; i++) begin
      real middle = 0.5 * (low + high);
      rate = error_rate(middle, phase_degrees, freq);
      progress($sformatf("%s: estimated error rate %.3g at %.4f UIpp", at, rate, middle));
      if (rate <= BER_TARGET) low = middle; else high = middle;
    end
    return low;
  endfunction

  // Recovered clock, one edge a ring period, locked on PRBS7 with no input jitter; the ring's phase noise on or off
  function automatic void generation_record(string file, bit noise);
    int fd;
    l = trained.snapshot();
    l.data_source.rj_ui_rms = 0;
    l.data_source.sj_uipp = 0;
    l.vco.noise_on = noise;
    run_bits(GENERATION_SETTLE_BITS);
    l.clock_edges = {};
    l.record_clock = 1;
    run_bits(GENERATION_BITS);
    l.record_clock = 0;
    l.vco.noise_on = 0;
    fd = $fopen(file, "w");
    if (fd == 0) $fatal(1, "model: cannot write %s", file);
    $fdisplay(fd, "edge_s");
    foreach (l.clock_edges[i]) $fdisplay(fd, "%.15e", l.clock_edges[i]);
    $fclose(fd);
    progress($sformatf("jitter generation: %0d clock edges over %.0f us, ring phase noise %s (%.4g s), written to %s",
                       l.clock_edges.size(), GENERATION_BITS * UI * 1e6, noise ? "on" : "off", l.vco.diffusion, file));
    l.clock_edges = {};
  endfunction

  function automatic void write_curve(string file, string header, real freq[], real value[]);
    int fd = $fopen(file, "w");
    if (fd == 0) $fatal(1, "model: cannot write %s", file);
    $fdisplay(fd, "%s", header);
    foreach (freq[i]) $fdisplay(fd, "%.6g,%.6g", freq[i] / 1e6, value[i]);
    $fclose(fd);
  endfunction

  // The ring's phase noise stays off in the jitter transfer and tolerance runs, which hold the specification's
  // source jitter alone, and is on only in the jitter generation run
  task automatic jitter_runs();
    real gain[FREQS];
    real peak = -100;
    real bandwidth = -1;
    real worst = JTOL_MAX_UIPP;

    // Jitter transfer with random jitter on the source
    trained = l.snapshot();
    trained.vco.noise_on = 0;
    for (int i = 0; i < FREQS; i++) begin
      gain[i] = transfer(JTF_FREQ[i]);
      progress($sformatf("jitter transfer at %.2f MHz: %.3f dB", JTF_FREQ[i] / 1e6, gain[i]));
      if (gain[i] > peak) peak = gain[i];
      if (bandwidth < 0 && i > 0 && gain[i] < -3 && gain[i - 1] >= -3)
        bandwidth = $exp($ln(JTF_FREQ[i - 1]) + ($ln(JTF_FREQ[i]) - $ln(JTF_FREQ[i - 1])) * (-3 - gain[i - 1]) / (gain[i] - gain[i - 1]));
    end
    if (bandwidth < 0) $fatal(1, "model: the jitter transfer does not cross -3 dB between 0.1 and 30 MHz");
    print_figure("jtf_bw_mhz", bandwidth / 1e6);
    print_figure("jtf_peak_db", peak);
    print_figure("jtf_sj_uipp", JTF_UIPP);
    if (jtf_curve_file != "") write_curve(jtf_curve_file, "freq_mhz,gain_db", JTF_FREQ, gain);

    // Tolerance at every start phase, the worst kept
    for (int k = 0; k < JTOL_PHASES; k++) begin
      real phase_degrees = 360.0 * k / JTOL_PHASES;
      real found = tolerance(phase_degrees);
      print_figure($sformatf("jtol_uipp_phase%0d", int'(phase_degrees)), found);
      if (found < worst) worst = found;
    end
    print_figure("jtol_uipp", worst);
    print_figure("rj_ui_rms", RJ_UI_RMS);
    print_figure("ber_target", BER_TARGET);
    print_figure("sj_mhz", SJ_FREQ / 1e6);

    // Tolerance curve, worst of the start phases at each frequency, 10 MHz taken from the row's search
    if (jtol_curve_file != "") begin
      real curve[CURVE_FREQS];
      for (int i = 0; i < CURVE_FREQS; i++) begin
        if (JTOL_CURVE_FREQ[i] == SJ_FREQ) curve[i] = worst;
        else begin
          curve[i] = JTOL_CURVE_MAX_UIPP;
          for (int k = 0; k < JTOL_PHASES; k++) begin
            real found = tolerance(360.0 * k / JTOL_PHASES, JTOL_CURVE_FREQ[i], JTOL_CURVE_MAX_UIPP, JTOL_CURVE_STEPS);
            if (found < curve[i]) curve[i] = found;
          end
        end
        progress($sformatf("jitter tolerance at %.2f MHz: %.4f UIpp", JTOL_CURVE_FREQ[i] / 1e6, curve[i]));
      end
      write_curve(jtol_curve_file, "freq_mhz,jtol_uipp", JTOL_CURVE_FREQ, curve);
    end

    // Jitter generation with and without the ring's phase noise
    if (generation_file != "") generation_record(generation_file, 1);
    if (generation_quiet_file != "") generation_record(generation_quiet_file, 0);
  endtask

  // Largest move of the sampling instants against the data after a vdd step from the trained state, in UI.
  // Instant i is compared with the instant of the same place in the pattern and the half-rate cycle in the
  // first recorded cycle, so the detector's ripple, which repeats with them, drops out.
  function automatic real supply_step(real change);
    int cycle = 2 * source::PERIOD;
    real largest = 0;
    real largest_at = 0;
    real drift = 0;
    real move = 0;
    real estimate;
    l = trained.snapshot();

    // The proportional path holds a ring step dF at dF / (Kvco K R), with K the detector and pump's gain
    estimate = p.vco_supply * change / (l.vco.kvco(l.band, l.lpf.vctrl) * p.pd_gain * UI * p.lpf_r);
    l.instants = {};
    l.record_instants = 1;
    run_bits(2 * cycle);
    l.supply_start = l.ring_time + 10e-9;
    l.supply_step = change;
    l.supply_ramp = SUPPLY_RAMP;
    run_bits(SUPPLY_BITS);
    l.record_instants = 0;
    for (int i = cycle; i < l.instants.size(); i++) begin
      move = l.instants[i] - l.instants[i % cycle] - (i - i % cycle) * UI;
      if (l.instants[i] < l.supply_start) begin
        if (absolute(move) > drift) drift = absolute(move);
      end else if (absolute(move) > largest) begin
        largest = absolute(move);
        largest_at = l.instants[i] - l.supply_start;
      end
    end

    progress($sformatf("vdd step %.0f mV: the sampling point moves %.4f UI at most, %.2f us after the step, and %.4f UI at the end; %.4f UI before it",
                       change * 1e3, largest / UI, largest_at * 1e6, move / UI, drift / UI));
    progress($sformatf("vdd step %.0f mV: the ring moves %.3f MHz, which the proportional path holds at %.4f UI, and the clock paths move the sampling point %.4f UI",
                       change * 1e3, p.vco_supply * change / 1e6, estimate, p.clk_supply * change / UI));
    if (absolute(move) > UI / 2)
      progress($sformatf("vdd step %.0f mV: the loop slipped %0d UI and had not pulled back in after %.0f us", change * 1e3,
                         longint'(move / UI), SUPPLY_BITS * UI * 1e6));
    return largest / UI;
  endfunction

  // Temperature ramp from the training's end of the range to the other, then a hold there
  function automatic void temperature_track();
    real from = track == "cold" ? params::TEMP_COLD : params::TEMP_HOT;
    real to = track == "cold" ? params::TEMP_HOT : params::TEMP_COLD;
    longint ramp_bits = longint'(track_ramp / UI);
    longint hold_bits = longint'(TRACK_HOLD / UI);
    real lowest = l.lpf.vctrl;
    real highest = l.lpf.vctrl;
    progress($sformatf("trained at %g C, ring ratio %.5f, vctrl %.4f V in band %0d; ramp to %g C over %.0f us, then %.0f us there",
                       from, l.vco.ratio, l.lpf.vctrl, l.band, to, track_ramp * 1e6, TRACK_HOLD * 1e6));
    for (longint i = 0; i < ramp_bits + hold_bits; i++) begin
      real fraction = i < ramp_bits ? real'(i) / ramp_bits : 1;
      l.vco.ratio = l.vco.ratio_at(from + (to - from) * fraction);
      l.step();
      if (l.lpf.vctrl < lowest) lowest = l.lpf.vctrl;
      if (l.lpf.vctrl > highest) highest = l.lpf.vctrl;
    end
    progress($sformatf("at %g C: ring ratio %.5f, vctrl %.4f V, ring %.3f MHz", to, l.vco.ratio, l.lpf.vctrl, l.frequency / 1e6));
    print_figure("track_vctrl_min_v", lowest);
    print_figure("track_vctrl_max_v", highest);
    print_figure("track_vctrl_end_v", l.lpf.vctrl);
  endfunction

  // Move the reference to a new period, in the logic's clock and in the lane's phase detector alike
  function automatic void move_reference(real ppm);
    real period = 2 * REF_HALF_PS * 1e-12 / (1 + ppm * 1e-6);
    ref_half = REF_HALF_PS / (1 + ppm * 1e-6);
    l.ref_start += l.ref_count * (l.ref_period - period);
    l.ref_period = period;
  endfunction

  function automatic bit flagged();
    return ctrl.lost_lock || ctrl.lost_signal;
  endfunction

  // Lost signal or lock after the training: words from the event to the flag, or words without a false flag
  task automatic watch_case(output bit pass, output string reason);
    int status, words;
    bit early;
    bit want_signal = case_name == "dead_input";
    int limit = (case_name == "ppm_high" || case_name == "ppm_low") ? QUIET_WORDS : WATCH_BEFORE;
    step_limit = steps + longint'(limit + WATCH_LIMIT + 64) * 16;

    // Stay locked for a while first, and count any flag there as false
    for (words = 0; words < limit && !flagged(); words++) @(posedge word_clk);
    early = flagged();
    progress($sformatf("watched %0d words after the training, lost lock %0d, lost signal %0d", words, ctrl.lost_lock,
                       ctrl.lost_signal));
    if (limit == QUIET_WORDS) begin
      bus.bus_read_word(int'(REG_STATUS), status);
      $display("false_flags = %0d", int'(status[STATUS_LOST_LOCK]) + int'(status[STATUS_LOST_SIGNAL]));
      pass = !early && !status[STATUS_LOST_LOCK] && !status[STATUS_LOST_SIGNAL];
      reason = $sformatf("no flag in %0d words with the reference %.0f ppm from the data", QUIET_WORDS,
                         case_name == "ppm_high" ? REF_OFFSET_PPM : -REF_OFFSET_PPM);
      return;
    end

    // Make the event, then count words to the flag
    case (case_name)
      "dead_input": begin
        launched = 0;
        l.latches.stuck = 0;
      end
      "ref_stop": begin
        ref_running = 0;
        l.have_reference = 0;
      end
      default: move_reference(REF_STEP_PPM);
    endcase
    progress($sformatf("%s at %.2f us", case_name, seconds() * 1e6));
    for (words = 0; words < WATCH_LIMIT && !flagged(); words++) @(posedge word_clk);
    bus.bus_read_word(int'(REG_STATUS), status);
    $display("loss_words = %0d", early ? WATCH_LIMIT : words);
    $display("loss_result = %0d", status[STATUS_RESULT_LSB +: 3]);
    pass = !early && words < WATCH_LIMIT && status[STATUS_LOST_SIGNAL] == want_signal
           && status[STATUS_LOST_LOCK] == !want_signal
           && status[STATUS_RESULT_LSB +: 3] == (want_signal ? RESULT_LOST_SIGNAL : RESULT_LOST_LOCK);
    reason = $sformatf("%s flagged after %0d words, status %04h", case_name, words, status);
    if (early) reason = {reason, ", and a flag came before the event"};
  endtask

  // Bus accesses of the register cases, with their own expectations
  task automatic bus_case(output bit pass, output string reason);
    int value, status;
    if (case_name == "discard_zero") begin
      int earlier, later;
      bus.bus_write_word(int'(REG_CONTROL), 1 << CONTROL_CLEAR_ERROR);
      bus.bus_read_word(int'(REG_DISCARD), earlier);
      bus.bus_write_word(int'(REG_DISCARD), 0);
      bus.bus_read_word(int'(REG_DISCARD), later);
      bus.bus_read_word(int'(REG_STATUS), status);
      pass = earlier != 0 && later == earlier && status[STATUS_BUS_ERROR];
      reason = $sformatf("discard %0d before and %0d after a write of 0, bus error flag %0d", earlier, later,
                         status[STATUS_BUS_ERROR]);
    end else if (case_name == "bus_unmapped") begin
      bus.bus_read_word(5'h1F, value);
      bus.bus_write_word(5'h1E, 16'hA5A5);
      bus.bus_read_word(int'(REG_STATUS), status);
      pass = value == 0 && status[STATUS_BUS_ERROR];
      reason = $sformatf("unmapped read returned %0d, bus error flag %0d", value, status[STATUS_BUS_ERROR]);
    end else begin
      int earlier, later;
      bus.bus_read_word(int'(REG_ERRORS), earlier);
      bus.bus_write_word(int'(REG_ERRORS), 16'h5A5A);
      bus.bus_read_word(int'(REG_ERRORS), later);
      bus.bus_read_word(int'(REG_STATUS), status);
      pass = later != 16'h5A5A && status[STATUS_BUS_ERROR];
      reason = $sformatf("error count %0d before and %0d after the write, bus error flag %0d", earlier, later,
                         status[STATUS_BUS_ERROR]);
    end
  endtask

  initial main_run();

  task automatic main_run();
    string failure;
    int result;
    bit pass;
    string reason;
    real early, late, vctrl;

    // Read the parameters
    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "model: no +params=FILE given");
    if (!$value$plusargs("trace=%s", trace_file)) trace_file = "";
    if (!$value$plusargs("eye=%s", eye_file)) eye_file = "";
    if (!$value$plusargs("generation=%s", generation_file)) generation_file = "";
    if (!$value$plusargs("generation_quiet=%s", generation_quiet_file)) generation_quiet_file = "";
    if (!$value$plusargs("jtf_curve=%s", jtf_curve_file)) jtf_curve_file = "";
    if (!$value$plusargs("jtol_curve=%s", jtol_curve_file)) jtol_curve_file = "";
    if (!$value$plusargs("case=%s", case_name)) case_name = "";
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("track=%s", track)) track = "";
    if (track != "" && track != "cold" && track != "hot") $fatal(1, "model: +track takes cold or hot, not %s", track);
    begin
      real microseconds;
      if ($value$plusargs("track_ramp_us=%f", microseconds)) begin
        if (!(microseconds > 0)) $fatal(1, "model: +track_ramp_us must be positive");
        track_ramp = microseconds * 1e-6;
      end
    end
    skip_jitter = $test$plusargs("skip_jitter");
    p = new;
    if (p.read(params_file) != 0) $fatal(1, "model: parameter file %s refused", params_file);
    foreach (p.dly_dec[i]) bus.code_delay[i] = p.dly_dec[i];
    progress($sformatf("parameters of corner %s from %s", p.corner, params_file));
    if ($test$plusargs("check_params")) begin
      $display("params_ok = 1");
      $finish;
      return;
    end

    // Build the lane and set up the case's stimulus
    l = new(p, 'h5A, longint'(seed));
    case (case_name)
      "", "lock", "reset_in_search", "bus_unmapped", "bus_readonly", "discard_zero", "dead_input", "ref_stop",
      "ref_step": ;
      "ppm_high": move_reference(REF_OFFSET_PPM);
      "ppm_low": move_reference(-REF_OFFSET_PPM);
      "no_ref": begin
        have_reference = 0;
        l.have_reference = 0;
      end
      "dead_zeros": l.latches.stuck = 0;
      "dead_ones": l.latches.stuck = 1;
      "no_error_free": l.latches.flip_rate = 0.02;
      "top_band": top_band_tables();
      default: $fatal(1, "model: unknown case %s", case_name);
    endcase
    if (p.cp_ref_up == 0) progress("the reference pump is not measured, so the data pump's up current stands in for it");
    if (track != "") l.vco.ratio = l.vco.ratio_at(track == "cold" ? params::TEMP_COLD : params::TEMP_HOT);
    if (!l.build(failure)) $fatal(1, "model: %s", failure);
    launched = l.data_source.swing;
    detected = launched;
    progress($sformatf("FF1 input: %.1f mV peak, %0d transitions a period, %.1f ps from launch to crossing",
                       l.eye.swing * 1e3, l.data_source.transitions, l.eye.delay * 1e12));
    progress($sformatf("detector gain %.0f A/s measured, so the Error pulse widens %.3f times as fast as the clock moves",
                       p.pd_gain, l.pd.slope));
    progress($sformatf("data pump up/down %.4f measured: the Error pulse balances at %.1f ps, and %.1f ps of the detector's measured zero is the ratio's departure from 2",
                       p.cp_data_up / p.cp_data_dn, l.pd.zero_width * 1e12, (l.pd.zero_width - UI / 2) / l.pd.slope * 1e12));

    if (trace_file != "") begin
      trace_fd = $fopen(trace_file, "w");
      if (trace_fd == 0) $fatal(1, "model: cannot write %s", trace_file);
      $fdisplay(trace_fd, "time_us,vctrl_v,freq_mhz,band,code,preset,ref_en,data_en,errors,state,synced");
    end

    // Reset, then the C training
    step_limit = TRAIN_BITS;
    started = 1;
    #1;
    rst_n = 1'b0;
    #(RESET_TIME * 1e12);
    rst_n = 1'b1;
    release_time = seconds();
    bus.run(result);
    lock_time = (locked_at > release_time ? locked_at : seconds()) - release_time;
    progress($sformatf("training ended %s at %.2f us, %0d model bits", result_name(result), seconds() * 1e6, steps));
    $display("status = %0d", result);
    $display("model: status_name = %s", result_name(result));

    // Cases end here
    if (case_name != "") begin
      repeat (4) @(posedge word_clk);
      case (case_name)
        "lock": begin
          pass = result == int'(RESULT_LOCKED);
          reason = "training must lock";
        end
        "reset_in_search": begin
          pass = result == int'(RESULT_LOCKED) && reset_pulsed;
          reason = reset_pulsed ? "training must lock after the reset in the code search" : "the code search never started, so no reset was pulsed";
        end
        "no_ref": begin
          pass = result == int'(RESULT_NO_REF_EDGES);
          reason = "no reference edges must be reported";
        end
        "dead_zeros", "dead_ones", "no_error_free": begin
          pass = result == int'(RESULT_NO_ERROR_FREE);
          reason = "no error-free code must be reported";
        end
        "dead_input", "ref_stop", "ref_step", "ppm_high", "ppm_low": begin
          if (result == int'(RESULT_LOCKED)) watch_case(pass, reason);
          else reason = "training must lock before the watch";
        end
        "top_band": begin
          string listed = "";
          for (int b = 0; b < params::BANDS; b++)
            listed = {listed, $sformatf(" %.1f", l.vco.frequency(b, l.vco.lowest(b) > p.vmid ? l.vco.lowest(b) : p.vmid) / 1e6)};
          progress($sformatf("top-band case: bands at vmid%s MHz", listed));
          pass = result == int'(RESULT_LOCKED) && int'(band) == params::BANDS - 1;
          reason = $sformatf("training must lock in band %0d, band %0d", params::BANDS - 1, band);
        end
        default: bus_case(pass, reason);
      endcase
      frozen = 1;
      if (trace_fd != 0) $fclose(trace_fd);
      $display("case_pass = %0d", pass);
      progress($sformatf("case %s: %s", case_name, reason));
      $finish;
      return;
    end

    // Trained state
    if (result != int'(RESULT_LOCKED)) begin
      if (trace_fd != 0) $fclose(trace_fd);
      $fatal(1, "model: the training did not lock");
    end
    // Check the words for a while after the training
    @(posedge word_clk);
    seen = 0;
    word_errors = 0;
    word_bits = 0;
    repeat (WORDS_AFTER) @(posedge word_clk);
    frozen = 1;
    if (trace_fd != 0) $fclose(trace_fd);
    print_figure("band", l.band);
    print_figure("code", l.code);
    print_figure("lock_us", lock_time * 1e6);
    progress($sformatf("words after training: %0d errors in %0d bits", word_errors, word_bits));
    if (track != "") begin
      temperature_track();
      $finish;
      return;
    end
    sampling_margin(early, late, vctrl);
    print_figure("vctrl_v", vctrl);
    if (vctrl < charge_pump::HEADROOM || vctrl > p.vdd - charge_pump::HEADROOM)
      progress($sformatf("the settled vctrl lies within %.2f V of a rail, where the pumps' current is taken to fall linearly to zero",
                         charge_pump::HEADROOM));
    progress($sformatf("Kvco %.1f MHz/V in band %0d at the settled vctrl, %.1f MHz/V given", l.vco.kvco(l.band, vctrl) / 1e6,
                       l.band, p.vco_kvco / 1e6));
    print_figure("model_margin_early_ui", early / UI);
    print_figure("model_margin_late_ui", late / UI);
    print_figure("model_margin_ui", (early < late ? early : late) / UI);
    if (l.lpf.late_charge > 0)
      progress($sformatf("%.3f %% of the pump charge arrived after the filter's time and was moved on",
                         100 * l.lpf.late_charge / l.lpf.total_charge));

    // Supply steps from the trained state
    trained = l.snapshot();
    begin
      real down = supply_step(-SUPPLY_STEP);
      real up = supply_step(SUPPLY_STEP);
      print_figure("supply_step_down_ui", down);
      print_figure("supply_step_up_ui", up);
      print_figure("supply_step_ui", down > up ? down : up);
    end
    l = trained.snapshot();

    if (!skip_jitter) jitter_runs();
    $finish;
  endtask
endmodule
