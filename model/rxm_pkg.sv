// Model parameters (doc/model.md) and shared helpers
package rxm_pkg;

  localparam int PAIRS   = 64;
  localparam int MAX_LEN = 128;
  localparam int CURVE_POINTS = 101;

  // thermal time constant of a latch's hold pair (npn13G2, Nx=1), for the slicer memory
  localparam real MEMORY_S = 5e-9;

  real corner_temp_c, ui_s, ctle_limit, summer_gain, summer_span, dlev_lsb, trim_tc;
  real gain_tc, gain_vc, pulse_tc, pulse_vc, noise_v, jitter_s;
  real summer_tail, summer_tail_s, h1_share, ctle_gain;
  real tail_step;
  real corner_vcc, dlev_tc, dlev_vc, phase1_delay_s;
  real temp_cold_c, temp_hot_c, ctle_gain_cold, ctle_gain_hot, ctle_limit_cold, ctle_limit_hot;
  real tap_lsb [4];
  real tap_tc [4];
  real tap_vc [4];
  real trim_lsb [3];
  real offset [3];
  real offset_tc [3];
  real memory [3];
  real memory_step;
  int  pulse_pre, pulse_len;
  real pulse [PAIRS * MAX_LEN];
  real pulse_slope [PAIRS * MAX_LEN];
  real pulse_cold [PAIRS * MAX_LEN];
  real pulse_slope_cold [PAIRS * MAX_LEN];
  real pulse_hot [PAIRS * MAX_LEN];
  real pulse_slope_hot [PAIRS * MAX_LEN];
  real summer_curve [CURVE_POINTS];
  real curve_scale;

  // tanh of the CTLE limit by table: the library's tanh took a seventh of the model's time
  localparam int  LIMIT_POINTS = 4097;
  localparam real LIMIT_SPAN = 4.0;
  real limit_table [LIMIT_POINTS];
  real limit_scale;

  // the file is read twice, sizes first, because pulse indices depend on pulse_len
  function automatic int read_entries(input string path, input bit sizes_only, ref int seen [string]);
    int    fd, fields, index, line_number;
    string line, name, key;
    real   value;

    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("error: cannot open parameter file %s", path);
      return 1;
    end
    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n" || line[0] == " ") continue;
      fields = $sscanf(line, "%s %d %f", name, index, value);
      if (fields != 3) begin
        $display("error: %s line %0d: expected 'name index value'", path, line_number);
        $fclose(fd);
        return 1;
      end
      if (sizes_only && name != "pulse_pre" && name != "pulse_len") continue;
      if (!sizes_only && (name == "pulse_pre" || name == "pulse_len")) continue;
      if (store(name, index, value) != 0) begin
        $display("error: %s line %0d: unknown entry %s %0d", path, line_number, name, index);
        $fclose(fd);
        return 1;
      end
      key = $sformatf("%s %0d", name, index);
      seen[key] = 1;
    end
    $fclose(fd);
    return 0;
  endfunction

  function automatic int store(input string name, input int index, input real value);
    int row_limit;
    row_limit = PAIRS * pulse_len;
    case (name)
      "corner_temp_c": if (index == 0) corner_temp_c = value; else return 1;
      "ui_s":          if (index == 0) ui_s = value; else return 1;
      "pulse_pre":     if (index == 0) pulse_pre = int'(value); else return 1;
      "pulse_len":     if (index == 0) pulse_len = int'(value); else return 1;
      "pulse":         if (index >= 0 && index < row_limit) pulse[index] = value; else return 1;
      "pulse_slope":   if (index >= 0 && index < row_limit) pulse_slope[index] = value; else return 1;
      "pulse_cold":    if (index >= 0 && index < row_limit) pulse_cold[index] = value; else return 1;
      "pulse_slope_cold": if (index >= 0 && index < row_limit) pulse_slope_cold[index] = value; else return 1;
      "pulse_hot":     if (index >= 0 && index < row_limit) pulse_hot[index] = value; else return 1;
      "pulse_slope_hot": if (index >= 0 && index < row_limit) pulse_slope_hot[index] = value; else return 1;
      "temp_cold_c":   if (index == 0) temp_cold_c = value; else return 1;
      "temp_hot_c":    if (index == 0) temp_hot_c = value; else return 1;
      "corner_vcc":    if (index == 0) corner_vcc = value; else return 1;
      "ctle_gain_cold": if (index == 0) ctle_gain_cold = value; else return 1;
      "ctle_gain_hot": if (index == 0) ctle_gain_hot = value; else return 1;
      "ctle_limit_cold": if (index == 0) ctle_limit_cold = value; else return 1;
      "ctle_limit_hot": if (index == 0) ctle_limit_hot = value; else return 1;
      "tap_tc":        if (index >= 1 && index <= 3) tap_tc[index] = value; else return 1;
      "tap_vc":        if (index >= 1 && index <= 3) tap_vc[index] = value; else return 1;
      "dlev_tc":       if (index == 0) dlev_tc = value; else return 1;
      "dlev_vc":       if (index == 0) dlev_vc = value; else return 1;
      "phase1_delay_s": if (index == 0) phase1_delay_s = value; else return 1;
      "summer_gain":   if (index == 0) summer_gain = value; else return 1;
      "ctle_limit":    if (index == 0) ctle_limit = value; else return 1;
      "ctle_gain":     if (index == 0) ctle_gain = value; else return 1;
      "summer_span":   if (index == 0) summer_span = value; else return 1;
      "summer_curve":  if (index >= 0 && index < CURVE_POINTS) summer_curve[index] = value; else return 1;
      "tap_lsb":       if (index >= 1 && index <= 3) tap_lsb[index] = value; else return 1;
      "dlev_lsb":      if (index == 0) dlev_lsb = value; else return 1;
      "trim_lsb":      if (index >= 0 && index <= 2) trim_lsb[index] = value; else return 1;
      "offset":        if (index >= 0 && index <= 2) offset[index] = value; else return 1;
      "offset_tc":     if (index >= 0 && index <= 2) offset_tc[index] = value; else return 1;
      "memory":        if (index >= 0 && index <= 2) memory[index] = value; else return 1;
      "trim_tc":       if (index == 0) trim_tc = value; else return 1;
      "gain_tc":       if (index == 0) gain_tc = value; else return 1;
      "gain_vc":       if (index == 0) gain_vc = value; else return 1;
      "pulse_tc":      if (index == 0) pulse_tc = value; else return 1;
      "pulse_vc":      if (index == 0) pulse_vc = value; else return 1;
      "noise_v":       if (index == 0) noise_v = value; else return 1;
      "jitter_s":      if (index == 0) jitter_s = value; else return 1;
      "summer_tail":   if (index == 0) summer_tail = value; else return 1;
      "summer_tail_s": if (index == 0) summer_tail_s = value; else return 1;
      "h1_share":      if (index == 0) h1_share = value; else return 1;
      default:         return 1;
    endcase
    return 0;
  endfunction

  function automatic int load(input string path);
    int    seen [string];
    int    missing;
    string singles [$];

    pulse_pre = -1;
    pulse_len = -1;
    if (read_entries(path, 1, seen) != 0) return 1;
    if (pulse_len < 1 || pulse_len > MAX_LEN || pulse_pre < 0 || pulse_pre >= pulse_len || pulse_pre > 63) begin
      $display("error: %s: pulse_len must be 1 to %0d, pulse_pre below it and at most 63", path, MAX_LEN);
      return 1;
    end
    for (int i = 0; i < PAIRS * MAX_LEN; i++) begin
      pulse[i] = 0.0;
      pulse_slope[i] = 0.0;
      pulse_cold[i] = 0.0;
      pulse_slope_cold[i] = 0.0;
      pulse_hot[i] = 0.0;
      pulse_slope_hot[i] = 0.0;
    end
    if (read_entries(path, 0, seen) != 0) return 1;

    // every entry must be there
    singles = '{"corner_temp_c 0", "ui_s 0", "ctle_limit 0", "summer_gain 0", "summer_span 0", "tap_lsb 1",
                "tap_lsb 2", "tap_lsb 3", "dlev_lsb 0", "trim_lsb 0", "trim_lsb 1", "trim_lsb 2", "offset 0",
                "offset 1", "offset 2", "offset_tc 0", "offset_tc 1", "offset_tc 2", "memory 0", "memory 1",
                "memory 2", "trim_tc 0", "gain_tc 0", "gain_vc 0", "pulse_tc 0", "pulse_vc 0", "noise_v 0",
                "jitter_s 0", "summer_tail 0", "summer_tail_s 0", "h1_share 0", "ctle_gain 0", "corner_vcc 0",
                "temp_cold_c 0", "temp_hot_c 0", "ctle_gain_cold 0", "ctle_gain_hot 0", "ctle_limit_cold 0",
                "ctle_limit_hot 0", "tap_tc 1", "tap_tc 2", "tap_tc 3", "tap_vc 1", "tap_vc 2", "tap_vc 3",
                "dlev_tc 0", "dlev_vc 0", "phase1_delay_s 0"};
    missing = 0;
    foreach (singles[i]) if (!seen.exists(singles[i])) begin
      $display("error: %s: missing %s", path, singles[i]);
      missing++;
    end
    for (int i = 0; i < PAIRS * pulse_len; i++) begin
      if (!seen.exists($sformatf("pulse %0d", i)) || !seen.exists($sformatf("pulse_slope %0d", i)) ||
          !seen.exists($sformatf("pulse_cold %0d", i)) || !seen.exists($sformatf("pulse_slope_cold %0d", i)) ||
          !seen.exists($sformatf("pulse_hot %0d", i)) || !seen.exists($sformatf("pulse_slope_hot %0d", i))) begin
        $display("error: %s: missing a pulse or pulse_slope row entry %0d (corner, cold or hot)", path, i);
        missing++;
        break;
      end
    end
    for (int i = 0; i < CURVE_POINTS; i++) begin
      if (!seen.exists($sformatf("summer_curve %0d", i))) begin
        $display("error: %s: missing summer_curve %0d", path, i);
        missing++;
        break;
      end
      if (i > 0 && summer_curve[i] < summer_curve[i - 1]) begin
        $display("error: %s: summer_curve must not fall, it does at %0d", path, i);
        missing++;
        break;
      end
    end
    if (ctle_limit <= 0.0 || ctle_gain <= 0.0 || summer_span <= 0.0 || summer_gain <= 0.0 || dlev_lsb <= 0.0) begin
      $display("error: %s: ctle_limit, ctle_gain, summer_span, summer_gain and dlev_lsb must be positive", path);
      missing++;
    end
    if (ctle_limit_cold <= 0.0 || ctle_limit_hot <= 0.0 || ctle_gain_cold <= 0.0 || ctle_gain_hot <= 0.0 ||
        corner_vcc <= 0.0) begin
      $display("error: %s: the CTLE gains and limits at every temperature and corner_vcc must be positive", path);
      missing++;
    end
    if (temp_cold_c > corner_temp_c || temp_hot_c < corner_temp_c) begin
      $display("error: %s: temp_cold_c and temp_hot_c must lie either side of corner_temp_c", path);
      missing++;
    end
    if (phase1_delay_s < -0.5 * ui_s || phase1_delay_s > 0.5 * ui_s) begin
      $display("error: %s: phase1_delay_s must lie within half a UI", path);
      missing++;
    end
    if (summer_tail <= -0.5 || summer_tail >= 0.5 || summer_tail_s <= 0.0 || h1_share <= 0.0 || h1_share > 1.5) begin
      $display("error: %s: summer_tail must lie within +-0.5, summer_tail_s be positive and h1_share 0 to 1.5", path);
      missing++;
    end
    curve_scale = real'(CURVE_POINTS - 1) / (2.0 * summer_span);
    tail_step   = 1.0 - $exp(-ui_s / summer_tail_s);
    memory_step = 1.0 - $exp(-2.0 * ui_s / MEMORY_S);
    limit_scale = real'(LIMIT_POINTS - 1) / (2.0 * LIMIT_SPAN);
    for (int i = 0; i < LIMIT_POINTS; i++)
      limit_table[i] = $tanh(LIMIT_SPAN * (2.0 * real'(i) / real'(LIMIT_POINTS - 1) - 1.0));
    return missing == 0 ? 0 : 1;
  endfunction

  // static summer curve, held at its ends beyond the span; slope is its local dF/dv
  function automatic real summer_output(input real v, output real slope);
    real position, fraction;
    int  below;
    position = (v + summer_span) * curve_scale;
    slope    = 0.0;
    if (position <= 0.0) return summer_curve[0];
    if (position >= real'(CURVE_POINTS - 1)) return summer_curve[CURVE_POINTS - 1];
    below    = $rtoi(position);
    fraction = position - real'(below);
    slope    = (summer_curve[below + 1] - summer_curve[below]) * curve_scale;
    return summer_curve[below] + fraction * (summer_curve[below + 1] - summer_curve[below]);
  endfunction

  // limit * tanh(v / limit)
  function automatic real ctle_output(input real v, input real limit);
    real position, fraction;
    int  below;
    position = (v / limit + LIMIT_SPAN) * limit_scale;
    if (position <= 0.0 || position >= real'(LIMIT_POINTS - 1)) return limit * $tanh(v / limit);
    below    = $rtoi(position);
    fraction = position - real'(below);
    return limit * (limit_table[below] + fraction * (limit_table[below + 1] - limit_table[below]));
  endfunction

  // shares of the cold and hot measurements at temperature t, linear on either side of the corner
  function automatic void temperature_weights(input real t, output real cold, output real hot);
    cold = 0.0;
    hot  = 0.0;
    if (t < corner_temp_c && temp_cold_c < corner_temp_c)
      cold = (corner_temp_c - t) / (corner_temp_c - temp_cold_c);
    if (t > corner_temp_c && temp_hot_c > corner_temp_c)
      hot = (t - corner_temp_c) / (temp_hot_c - corner_temp_c);
  endfunction

  // signed value of a sign-and-magnitude code
  function automatic int code_value(input logic [6:0] code);
    return code[6] ? -int'(code[5:0]) : int'(code[5:0]);
  endfunction

  function automatic logic [6:0] value_code(input int value);
    return value < 0 ? {1'b1, 6'(-value)} : {1'b0, 6'(value)};
  endfunction

endpackage
