// Block parameters of one corner

class params;
  localparam int BANDS = 8;
  localparam int CODES = 64;
  localparam real TEMP_COLD = -40;
  localparam real TEMP_HOT = 95;
  string file;
  string corner;
  real vdd;
  real temp;
  real vco_vctrl[$];
  real vco_freq[BANDS][$];
  bit vco_timed[BANDS][$];
  real vco_kvco;
  real vco_supply;
  real vco_temp_cold;
  real vco_temp_hot;
  real vco_noise;
  real clk_supply;
  real cp_data_up;
  real cp_data_dn;
  real cp_ref_up;
  real cp_ref_dn;
  real pd_zero;
  real pd_gain;
  real lpf_r;
  real lpf_c1;
  real lpf_c2;
  real vmid;
  real preset_r;
  real loop_delay;
  real dly_dec[$];
  real dly_pd;
  real data_pd;
  real la_gain;
  real la_bw;
  real la_limit;
  real la_offset;
  real latch_offset;
  real latch_aperture;
  real chan_dt;
  real chan_pulse[$];

  // Signal detect on the launched swing, Vppd, and its rectifier's time constant
  // Signal detect, launched swing: loss asserted below sd_assert, released above sd_release.
  // The sigdet bench at tt_27C_1v80 (schematic, no mismatch) gave 8 and 15 mVppd; ss and ff lie within 2 and 4 mVppd of these.
  real sd_assert = 8e-3;
  real sd_release = 15e-3;
  real sd_time = 20e-9;

  local real values[string][$];
  local bit timed[string][$];
  local int lines[string];
  local string problems[$];

  // Expected value counts: 0 for a name, -1 for a table of the control points, -2 for a long table
  local int counts[string];

  function new();
    counts["corner"] = 0;
    counts["vdd"] = 1;
    counts["temp"] = 1;
    counts["vco_vctrl"] = -1;
    for (int band = 0; band < BANDS; band++) counts[$sformatf("vco_freq_b%0d", band)] = -1;
    counts["vco_kvco"] = 1;
    counts["vco_supply"] = 1;
    counts["vco_temp_cold"] = 1;
    counts["vco_temp_hot"] = 1;
    counts["vco_noise"] = 1;
    counts["clk_supply"] = 1;
    counts["cp_data_up"] = 1;
    counts["cp_data_dn"] = 1;
    counts["cp_ref_up"] = 1;
    counts["cp_ref_dn"] = 1;
    counts["pd_zero"] = 1;
    counts["pd_gain"] = 1;
    counts["lpf_r"] = 1;
    counts["lpf_c1"] = 1;
    counts["lpf_c2"] = 1;
    counts["vmid"] = 1;
    counts["preset_r"] = 1;
    counts["loop_delay"] = 1;
    counts["dly_dec"] = CODES;
    counts["dly_pd"] = 1;
    counts["data_pd"] = 1;
    counts["la_gain"] = 1;
    counts["la_bw"] = 1;
    counts["la_limit"] = 1;
    counts["la_offset"] = 1;
    counts["latch_offset"] = 1;
    counts["latch_aperture"] = 1;
    counts["chan_dt"] = 1;
    counts["chan_pulse"] = -2;
  endfunction

  local function void refuse(string text);
    problems.push_back(text);
  endfunction

  // Split a line into words at spaces and tabs
  static function void split(string line, ref string words[$]);
    int start = -1;
    words.delete();
    for (int i = 0; i <= line.len(); i++) begin
      bit blank = (i == line.len()) || line.getc(i) == 32 || line.getc(i) == 9 || line.getc(i) == 13 || line.getc(i) == 10;
      if (!blank && start < 0) start = i;
      if (blank && start >= 0) begin
        words.push_back(line.substr(start, i - 1));
        start = -1;
      end
    end
  endfunction

  static function bit is_digit(byte c);
    return c >= 48 && c <= 57;
  endfunction

  // Accept a plain decimal number with an optional exponent, and nothing else
  static function bit is_number(string text);
    int i = 0;
    int digits = 0;
    if (text.len() == 0) return 0;
    if (text.getc(0) == 43 || text.getc(0) == 45) i++;
    while (i < text.len() && is_digit(text.getc(i))) begin i++; digits++; end
    if (i < text.len() && text.getc(i) == 46) begin
      i++;
      while (i < text.len() && is_digit(text.getc(i))) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text.getc(i) == 101 || text.getc(i) == 69)) begin
      int exponent = 0;
      i++;
      if (i < text.len() && (text.getc(i) == 43 || text.getc(i) == 45)) i++;
      while (i < text.len() && is_digit(text.getc(i))) begin i++; exponent++; end
      if (exponent == 0) return 0;
    end
    return i == text.len();
  endfunction

  static function real number(string text);
    real value;
    void'($sscanf(text, "%f", value));
    return value;
  endfunction

  // Read the file, and return the list of reasons to refuse it
  function int read(string path);
    int fd;
    int line_number = 0;
    string line;
    string words[$];

    file = path;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      refuse($sformatf("%s cannot be opened", path));
      return report();
    end

    while ($fgets(line, fd) > 0) begin
      int hash;
      string key;
      line_number++;

      // Require a first line that names the generator
      if (line_number == 1 && (line.len() == 0 || line.getc(0) != 35))
        refuse("line 1 is not a comment naming the script and corner that wrote the file");

      // Drop the comment
      hash = -1;
      for (int i = 0; i < line.len(); i++) if (line.getc(i) == 35) begin hash = i; break; end
      if (hash >= 0) line = (hash == 0) ? "" : line.substr(0, hash - 1);
      split(line, words);
      if (words.size() == 0) continue;

      key = words.pop_front();
      if (!counts.exists(key)) begin
        refuse($sformatf("line %0d: unknown key %s", line_number, key));
        continue;
      end
      if (lines.exists(key)) begin
        refuse($sformatf("line %0d: key %s repeats line %0d", line_number, key, lines[key]));
        continue;
      end
      lines[key] = line_number;

      if (counts[key] == 0) begin
        if (words.size() != 1) refuse($sformatf("line %0d: %s takes one name, got %0d words", line_number, key, words.size()));
        else corner = words[0];
        continue;
      end
      values[key] = {};
      timed[key] = {};
      foreach (words[i]) begin
        // A ring table marks a point that was not timed with a dash
        if (words[i] == "-" && key.len() > 8 && key.substr(0, 8) == "vco_freq_") begin
          values[key].push_back(0);
          timed[key].push_back(0);
        end else if (!is_number(words[i])) refuse($sformatf("line %0d: %s value %0d is not a number: %s", line_number, key, i + 1, words[i]));
        else begin
          values[key].push_back(number(words[i]));
          timed[key].push_back(1);
        end
      end
      if (counts[key] > 0 && words.size() != counts[key])
        refuse($sformatf("line %0d: %s takes %0d values, got %0d", line_number, key, counts[key], words.size()));
    end
    $fclose(fd);
    if (line_number == 0) refuse($sformatf("%s is empty", path));

    begin
      int bands = 0;
      for (int band = 0; band < BANDS; band++) if (lines.exists($sformatf("vco_freq_b%0d", band))) bands++;
      if (bands < BANDS) refuse($sformatf("the file holds %0d ring tables, %0d are needed (vco_freq_b0 to vco_freq_b%0d)", bands, BANDS, BANDS - 1));
    end
    foreach (counts[key]) if (!lines.exists(key)) refuse($sformatf("key %s is missing", key));
    if (problems.size() == 0) take();
    if (problems.size() == 0) check();
    return report();
  endfunction

  local function int report();
    foreach (problems[i]) $display("params: %s: %s", file, problems[i]);
    return problems.size();
  endfunction

  local function real one(string key);
    return values[key][0];
  endfunction

  local function void copy(string key, ref real points[$]);
    points = {};
    for (int i = 0; i < values[key].size(); i++) points.push_back(values[key][i]);
  endfunction

  local function void take();
    vdd = one("vdd");
    temp = one("temp");
    copy("vco_vctrl", vco_vctrl);
    for (int band = 0; band < BANDS; band++) begin
      string key = $sformatf("vco_freq_b%0d", band);
      copy(key, vco_freq[band]);
      vco_timed[band] = timed[key];
    end
    vco_kvco = one("vco_kvco");
    vco_supply = one("vco_supply");
    vco_temp_cold = one("vco_temp_cold");
    vco_temp_hot = one("vco_temp_hot");
    vco_noise = one("vco_noise");
    clk_supply = one("clk_supply");
    cp_data_up = one("cp_data_up");
    cp_data_dn = one("cp_data_dn");
    cp_ref_up = one("cp_ref_up");
    cp_ref_dn = one("cp_ref_dn");
    pd_zero = one("pd_zero");
    pd_gain = one("pd_gain");
    lpf_r = one("lpf_r");
    lpf_c1 = one("lpf_c1");
    lpf_c2 = one("lpf_c2");
    vmid = one("vmid");
    preset_r = one("preset_r");
    loop_delay = one("loop_delay");
    copy("dly_dec", dly_dec);
    dly_pd = one("dly_pd");
    data_pd = one("data_pd");
    la_gain = one("la_gain");
    la_bw = one("la_bw");
    la_limit = one("la_limit");
    la_offset = one("la_offset");
    latch_offset = one("latch_offset");
    latch_aperture = one("latch_aperture");
    chan_dt = one("chan_dt");
    copy("chan_pulse", chan_pulse);
  endfunction

  local function void positive(string key, real value);
    if (!(value > 0)) refuse($sformatf("%s must be positive, got %g", key, value));
  endfunction

  local function void not_negative(string key, real value);
    if (!(value >= 0)) refuse($sformatf("%s must not be negative, got %g", key, value));
  endfunction

  local function void check();
    // Scalars with a sign
    positive("vdd", vdd);
    positive("vco_kvco", vco_kvco);
    positive("vco_temp_cold", vco_temp_cold);
    positive("vco_temp_hot", vco_temp_hot);
    positive("vco_noise", vco_noise);
    if (!(temp >= TEMP_COLD && temp <= TEMP_HOT)) refuse($sformatf("temp %g C lies outside %g to %g C", temp, TEMP_COLD, TEMP_HOT));
    positive("cp_data_up", cp_data_up);
    positive("cp_data_dn", cp_data_dn);
    not_negative("cp_ref_up", cp_ref_up);
    not_negative("cp_ref_dn", cp_ref_dn);
    if ((cp_ref_up == 0) != (cp_ref_dn == 0)) refuse("cp_ref_up and cp_ref_dn must both be zero or both positive");
    positive("pd_gain", pd_gain);
    positive("lpf_r", lpf_r);
    positive("lpf_c1", lpf_c1);
    positive("lpf_c2", lpf_c2);
    positive("preset_r", preset_r);
    not_negative("loop_delay", loop_delay);
    positive("dly_pd", dly_pd);
    not_negative("data_pd", data_pd);
    positive("la_gain", la_gain);
    positive("la_bw", la_bw);
    positive("la_limit", la_limit);
    not_negative("la_offset", la_offset);
    not_negative("latch_aperture", latch_aperture);
    positive("chan_dt", chan_dt);
    if (!(vmid > 0 && vmid < vdd)) refuse($sformatf("vmid %g V lies outside 0 to vdd", vmid));
    if (!(pd_zero > -400e-12 && pd_zero < 400e-12)) refuse($sformatf("pd_zero %g s is not within half a UI", pd_zero));

    // Control points from 0 V to vdd, rising
    if (vco_vctrl.size() < 10) refuse($sformatf("vco_vctrl has %0d points, at least 10 are needed", vco_vctrl.size()));
    else begin
      if (vco_vctrl[0] > 0.01 * vdd || vco_vctrl[vco_vctrl.size() - 1] < 0.99 * vdd)
        refuse($sformatf("vco_vctrl spans %g to %g V, not 0 V to vdd", vco_vctrl[0], vco_vctrl[vco_vctrl.size() - 1]));
      for (int i = 1; i < vco_vctrl.size(); i++)
        if (!(vco_vctrl[i] > vco_vctrl[i - 1])) refuse($sformatf("vco_vctrl does not rise at point %0d", i));
    end

    // Frequency tables rising with vctrl over their timed points
    for (int band = 0; band < BANDS; band++) begin
      if (vco_freq[band].size() != vco_vctrl.size())
        refuse($sformatf("vco_freq_b%0d has %0d values for %0d control points", band, vco_freq[band].size(), vco_vctrl.size()));
      else begin
        int count = 0;
        int last = -1;
        foreach (vco_freq[band][i]) begin
          if (!vco_timed[band][i]) continue;
          if (!(vco_freq[band][i] > 0)) refuse($sformatf("vco_freq_b%0d is not positive at point %0d", band, i));
          // A dip of up to 0.1 % is the ring's frequency floor, timed over a few periods
          if (last >= 0 && !(vco_freq[band][i] >= vco_freq[band][last] * (1 - 1e-3)))
            refuse($sformatf("vco_freq_b%0d does not rise at point %0d", band, i));
          last = i;
          count++;
        end
        if (count < 2) refuse($sformatf("vco_freq_b%0d has %0d timed points, at least 2 are needed", band, count));
      end
    end

    // Delay rising with the code
    foreach (dly_dec[i]) not_negative($sformatf("dly_dec[%0d]", i), dly_dec[i]);
    for (int i = 1; i < dly_dec.size(); i++)
      if (dly_dec[i] < dly_dec[i - 1]) refuse($sformatf("dly_dec falls from code %0d to %0d", i - 1, i));

    // Pulse long enough to hold the channel and its tail
    if (chan_pulse.size() * chan_dt < 4 * 800e-12)
      refuse($sformatf("chan_pulse spans %g s, less than 4 UI", chan_pulse.size() * chan_dt));
  endfunction
endclass
