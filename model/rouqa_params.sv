// Parameters of the real-number model, read once from the file named by +params=

package rouqa_params;

  localparam int MAX_POINTS = 24;

  string corner;
  real vdd, temp, r, c1, c2, vmid, vctrl_start, vc1_start;
  real vco_tc, ilfd_low, ilfd_high, pfd_reset, pfd_slip;

  real pump_v[MAX_POINTS];
  real pump_up[16][MAX_POINTS];
  real pump_dn[16][MAX_POINTS];
  int  pump_points;

  real vco_v[MAX_POINTS];
  real vco_f[16][MAX_POINTS];
  int  vco_points;

  real ilfd_code[MAX_POINTS];
  real ilfd_free[MAX_POINTS];
  int  ilfd_points;

  string file_name;
  bit    loaded;

  // keys seen, and the table rows seen for each code or band
  string seen[$];
  bit up_seen[16], dn_seen[16], band_seen[16];
  int up_count[16], dn_count[16], band_count[16];
  int ilfd_free_count;

  // words and numbers of the line being parsed
  string words[$];
  real values[$];

  // parsing

  function automatic bit is_space(byte c);
    // codes, since Icarus reads "\r" in a string as a plain r
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  // The whole token must be a number: "%f%s" reads a second item from "1.0x" or "2,5".
  task automatic to_real(input string token, output real value, output bit ok);
    string rest;
    ok = $sscanf(token, "%f%s", value, rest) == 1;
  endtask

  function automatic bit has_key(string key);
    foreach (seen[i]) if (seen[i] == key) return 1;
    return 0;
  endfunction

  task automatic split(input string line);
    string word;
    int i;
    words = {};
    word = "";
    for (i = 0; i < line.len(); i++) begin
      if (line[i] == "#") break;
      if (is_space(line[i])) begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, line.substr(i, i)};
      end
    end
    if (word.len() > 0) words.push_back(word);
  endtask

  task automatic numbers(input string key, input int line_number, input int first);
    real value;
    bit ok;
    values = {};
    for (int i = first; i < words.size(); i++) begin
      to_real(words[i], value, ok);
      if (!ok)
        $fatal(1, "%s line %0d: %s value '%s' is not a number", file_name, line_number, key, words[i]);
      values.push_back(value);
    end
  endtask

  task automatic need_count(string key, int line_number, int got, int low, int high);
    if (got < low || got > high)
      $fatal(1, "%s line %0d: %s takes %0d to %0d values, not %0d", file_name, line_number, key, low, high, got);
  endtask

  task automatic table_code(string key, int line_number, real value, output int code);
    if (value != $floor(value) || value < 0 || value > 15)
      $fatal(1, "%s line %0d: %s code %g is not 0 to 15", file_name, line_number, key, value);
    code = int'(value);
  endtask

  task automatic parse_line(string line, int line_number);
    string key;
    int code;

    split(line);
    if (words.size() == 0) return;
    key = words[0];
    if (key == "pump_up" || key == "pump_dn" || key == "vco_f") begin
      need_count(key, line_number, words.size() - 1, 3, MAX_POINTS + 1);
    end else begin
      if (has_key(key)) $fatal(1, "%s line %0d: key %s given twice", file_name, line_number, key);
    end
    seen.push_back(key);

    if (key == "corner") begin
      need_count(key, line_number, words.size() - 1, 1, 1);
      corner = words[1];
      return;
    end
    numbers(key, line_number, 1);

    if (key == "vdd") begin
      need_count(key, line_number, values.size(), 1, 1);
      vdd = values[0];
    end else if (key == "temp") begin
      need_count(key, line_number, values.size(), 1, 1);
      temp = values[0];
    end else if (key == "r") begin
      need_count(key, line_number, values.size(), 1, 1);
      r = values[0];
    end else if (key == "c1") begin
      need_count(key, line_number, values.size(), 1, 1);
      c1 = values[0];
    end else if (key == "c2") begin
      need_count(key, line_number, values.size(), 1, 1);
      c2 = values[0];
    end else if (key == "vmid") begin
      need_count(key, line_number, values.size(), 1, 1);
      vmid = values[0];
    end else if (key == "vctrl_start") begin
      need_count(key, line_number, values.size(), 1, 1);
      vctrl_start = values[0];
    end else if (key == "vc1_start") begin
      need_count(key, line_number, values.size(), 1, 1);
      vc1_start = values[0];
    end else if (key == "vco_tc") begin
      need_count(key, line_number, values.size(), 1, 1);
      vco_tc = values[0];
    end else if (key == "pfd_reset") begin
      need_count(key, line_number, values.size(), 1, 1);
      pfd_reset = values[0];
    end else if (key == "pfd_slip") begin
      need_count(key, line_number, values.size(), 1, 1);
      pfd_slip = values[0];
    end else if (key == "ilfd_lock") begin
      need_count(key, line_number, values.size(), 2, 2);
      ilfd_low = values[0];
      ilfd_high = values[1];
    end else if (key == "pump_v") begin
      need_count(key, line_number, values.size(), 2, MAX_POINTS);
      pump_points = values.size();
      foreach (values[i]) pump_v[i] = values[i];
    end else if (key == "vco_v") begin
      need_count(key, line_number, values.size(), 2, MAX_POINTS);
      vco_points = values.size();
      foreach (values[i]) vco_v[i] = values[i];
    end else if (key == "ilfd_code") begin
      need_count(key, line_number, values.size(), 2, MAX_POINTS);
      ilfd_points = values.size();
      foreach (values[i]) ilfd_code[i] = values[i];
    end else if (key == "ilfd_free") begin
      need_count(key, line_number, values.size(), 2, MAX_POINTS);
      ilfd_free_count = values.size();
      foreach (values[i]) ilfd_free[i] = values[i];
    end else if (key == "pump_up") begin
      table_code(key, line_number, values[0], code);
      if (up_seen[code]) $fatal(1, "%s line %0d: pump_up code %0d given twice", file_name, line_number, code);
      up_seen[code] = 1;
      up_count[code] = values.size() - 1;
      for (int i = 1; i < values.size(); i++) pump_up[code][i-1] = values[i];
    end else if (key == "pump_dn") begin
      table_code(key, line_number, values[0], code);
      if (dn_seen[code]) $fatal(1, "%s line %0d: pump_dn code %0d given twice", file_name, line_number, code);
      dn_seen[code] = 1;
      dn_count[code] = values.size() - 1;
      for (int i = 1; i < values.size(); i++) pump_dn[code][i-1] = values[i];
    end else if (key == "vco_f") begin
      table_code(key, line_number, values[0], code);
      if (band_seen[code]) $fatal(1, "%s line %0d: vco_f band %0d given twice", file_name, line_number, code);
      band_seen[code] = 1;
      band_count[code] = values.size() - 1;
      for (int i = 1; i < values.size(); i++) vco_f[code][i-1] = values[i];
    end else begin
      $fatal(1, "%s line %0d: unknown key '%s'", file_name, line_number, key);
    end
  endtask

  // checks after the whole file is read

  task automatic need_key(string key);
    if (!has_key(key)) $fatal(1, "%s: key %s is missing", file_name, key);
  endtask

  task automatic need_range(string key, real value, real low, real high);
    if (!(value >= low && value <= high))
      $fatal(1, "%s: %s = %g lies outside %g to %g", file_name, key, value, low, high);
  endtask

  task automatic check();
    string scalars[$];
    scalars = '{"corner", "vdd", "temp", "r", "c1", "c2", "vmid", "vctrl_start", "vc1_start",
                "pump_v", "vco_v", "vco_tc", "ilfd_code", "ilfd_free", "ilfd_lock", "pfd_reset", "pfd_slip"};
    foreach (scalars[i]) need_key(scalars[i]);

    need_range("vdd", vdd, 0.3, 1.5);
    need_range("temp", temp, -60.0, 160.0);
    need_range("r", r, 10.0, 10.0e6);
    need_range("c1", c1, 1.0e-15, 1.0e-9);
    need_range("c2", c2, 1.0e-16, 1.0e-9);
    need_range("vmid", vmid, 0.0, vdd);
    need_range("vctrl_start", vctrl_start, 0.0, vdd);
    need_range("vc1_start", vc1_start, 0.0, vdd);
    need_range("vco_tc", vco_tc, -0.01, 0.01);
    need_range("ilfd_lock low", ilfd_low, 0.0, 0.99);
    need_range("ilfd_lock high", ilfd_high, 0.0, 10.0);
    need_range("pfd_reset", pfd_reset, 1.0e-13, 1.0e-9);
    need_range("pfd_slip", pfd_slip, 1.0e-12, 2.5e-9);

    for (int i = 0; i < pump_points; i++) begin
      need_range("pump_v", pump_v[i], 0.0, vdd);
      if (i > 0 && pump_v[i] <= pump_v[i-1]) $fatal(1, "%s: pump_v is not ascending", file_name);
    end
    for (int code = 0; code < 16; code++) begin
      if (!up_seen[code]) $fatal(1, "%s: pump_up code %0d is missing", file_name, code);
      if (!dn_seen[code]) $fatal(1, "%s: pump_dn code %0d is missing", file_name, code);
      if (up_count[code] != pump_points || dn_count[code] != pump_points)
        $fatal(1, "%s: pump code %0d has other than %0d currents", file_name, code, pump_points);
      for (int i = 0; i < pump_points; i++) begin
        need_range("pump_up", pump_up[code][i], 0.0, 1.0e-3);
        need_range("pump_dn", pump_dn[code][i], 0.0, 1.0e-3);
      end
    end

    for (int i = 0; i < vco_points; i++) begin
      need_range("vco_v", vco_v[i], 0.0, vdd);
      if (i > 0 && vco_v[i] <= vco_v[i-1]) $fatal(1, "%s: vco_v is not ascending", file_name);
    end
    for (int band = 0; band < 16; band++) begin
      if (!band_seen[band]) $fatal(1, "%s: vco_f band %0d is missing", file_name, band);
      if (band_count[band] != vco_points)
        $fatal(1, "%s: vco_f band %0d has other than %0d frequencies", file_name, band, vco_points);
      for (int i = 0; i < vco_points; i++) need_range("vco_f", vco_f[band][i], 1.0e8, 1.0e11);
    end

    if (ilfd_free_count != ilfd_points)
      $fatal(1, "%s: ilfd_free has %0d values for %0d codes", file_name, ilfd_free_count, ilfd_points);
    for (int i = 0; i < ilfd_points; i++) begin
      need_range("ilfd_code", ilfd_code[i], 0.0, 255.0);
      if (ilfd_code[i] != $floor(ilfd_code[i])) $fatal(1, "%s: ilfd_code %g is not a code", file_name, ilfd_code[i]);
      if (i > 0 && ilfd_code[i] <= ilfd_code[i-1]) $fatal(1, "%s: ilfd_code is not ascending", file_name);
      need_range("ilfd_free", ilfd_free[i], 1.0e8, 1.0e11);
    end
  endtask

  // Every block calls load() from its initial block, and the first call reads the file.
  task automatic load();
    int fd;
    int line_number;
    string line;
    if (loaded) return;
    if (!$value$plusargs("params=%s", file_name)) $fatal(1, "no +params=<file> given");
    fd = $fopen(file_name, "r");
    if (fd == 0) $fatal(1, "cannot open the params file %s", file_name);
    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      parse_line(line, line_number);
    end
    $fclose(fd);
    check();
    loaded = 1;
  endtask

  // loop filter

  function automatic real filter_tau();
    return r * c1 * c2 / (c1 + c2);
  endfunction

  // vctrl at time t (ps) on the track the filter published at its last event
  function automatic real track_value(real start, real level, real ramp, real decay, real t);
    real dt;
    dt = (t - start) * 1.0e-12;
    return level + ramp * dt + decay * $exp(-dt / filter_tau());
  endfunction

  // table look-ups

  // Up or down current at vctrl; outside the grid it falls linearly to zero at 0 V and at vdd.
  function automatic real pump_current(bit up, int code, real v);
    real low_v, high_v, low_i, high_i;
    int k;
    k = pump_points - 1;
    if (v <= 0.0 || v >= vdd) return 0.0;
    if (v < pump_v[0]) begin
      low_i = up ? pump_up[code][0] : pump_dn[code][0];
      return low_i * v / pump_v[0];
    end
    if (v >= pump_v[k]) begin
      high_i = up ? pump_up[code][k] : pump_dn[code][k];
      if (pump_v[k] >= vdd) return high_i;
      return high_i * (vdd - v) / (vdd - pump_v[k]);
    end
    for (int i = 0; i < k; i++) begin
      if (v < pump_v[i+1]) begin
        low_v = pump_v[i];
        high_v = pump_v[i+1];
        low_i = up ? pump_up[code][i] : pump_dn[code][i];
        high_i = up ? pump_up[code][i+1] : pump_dn[code][i+1];
        return low_i + (high_i - low_i) * (v - low_v) / (high_v - low_v);
      end
    end
    return 0.0;
  endfunction

  function automatic bit vco_inside(real v);
    return v >= vco_v[0] && v <= vco_v[vco_points-1];
  endfunction

  // Frequency of a band at vctrl, clamped to the grid ends (the caller asserts the range).
  function automatic real vco_frequency(int band, real v);
    int k;
    k = vco_points - 1;
    if (v <= vco_v[0]) return vco_f[band][0];
    if (v >= vco_v[k]) return vco_f[band][k];
    for (int i = 0; i < k; i++)
      if (v < vco_v[i+1])
        return vco_f[band][i] + (vco_f[band][i+1] - vco_f[band][i]) * (v - vco_v[i]) / (vco_v[i+1] - vco_v[i]);
    return vco_f[band][k];
  endfunction

  // Free-running ILFD output frequency; beyond the table it follows the end segment, never below zero.
  function automatic real ilfd_frequency(int code);
    int i;
    real f;
    for (i = 0; i < ilfd_points - 2; i++)
      if (code < ilfd_code[i+1]) break;
    f = ilfd_free[i] + (ilfd_free[i+1] - ilfd_free[i]) * (code - ilfd_code[i]) / (ilfd_code[i+1] - ilfd_code[i]);
    return f > 0.0 ? f : 0.0;
  endfunction

endpackage
