// ----------------------------------------------------------------------
// model_main.sv  Table loader and code sweep around the model
// ----------------------------------------------------------------------
// Run: Vmodel_main +tables=DIR +vpa=1.5 [+codes=16] [+dump=FILE +dump_code=8]
//      Vmodel_main +tables=DIR +vpa=1.5 +code=8 [+amplitude_first=1] [+amplitude_last=15]
// An amplitude code K takes its drive, switch and drv_last tables from
// wave_K.txt, switch_K.txt, switch_caps_K.txt, driver_K.txt and driver_caps_K.txt,
// the phase codes from the same names without _K.

module model_main;
  import alnico_swing_model_pkg::*;

  logic     clock;
  logic     reset = 1'b1;
  logic     write = 1'b0;
  table_t   select = TABLE_PARAM;
  int       address = 0;
  real      value = 0.0;
  logic     start = 1'b0;
  real      vpa = 0.0;
  int       code = 0;
  int       amplitude = AMPLITUDES - 1;
  logic     done;
  outcome_t outcome;
  real      amplitude_v, phase_deg, pout_w, psupply_w, vpeak_v, vres_v;
  int       cycles;

  initial clock = 1'b0;
  always #1 clock = ~clock;

  alnico_swing_model model (.*);

  // ------------------------------------------------------------------
  // Reading
  // ------------------------------------------------------------------
  string path_now;
  int    line_now;

  task automatic fail(input string message);
    $display("Error: %s line %0d: %s", path_now, line_now, message);
    $fatal(1, "model tables not read");
  endtask

  task automatic put(input table_t which, input int where, input real what);
    @(negedge clock);
    write   = 1'b1;
    select  = which;
    address = where;
    value   = what;
    @(negedge clock);
    write   = 1'b0;
  endtask

  // Next line that is neither blank nor a comment, or "" at the end
  task automatic next_line(input int file, output string line);
    string text;
    line = "";
    while (!$feof(file)) begin
      text = "";
      if ($fgets(text, file) == 0) break;
      line_now++;
      while (text.len() > 0 && (text[text.len()-1] == "\n" || text[text.len()-1] == "\r"))
        text = text.substr(0, text.len() - 2);
      if (text.len() == 0) continue;
      begin
        string word;
        if ($sscanf(text, "%s", word) != 1) continue;
        if (word[0] == "#") continue;
      end
      line = text;
      return;
    end
  endtask

  // Exactly count numbers on a line, all finite
  task automatic numbers(input string line, input int count, output real row [0:6]);
    int    got, more;
    string rest;
    real   extra;
    for (int n = 0; n < 7; n++) row[n] = 0.0;
    unique case (count)
      1: got = $sscanf(line, "%f", row[0]);
      2: got = $sscanf(line, "%f %f", row[0], row[1]);
      3: got = $sscanf(line, "%f %f %f", row[0], row[1], row[2]);
      4: got = $sscanf(line, "%f %f %f %f", row[0], row[1], row[2], row[3]);
      6: got = $sscanf(line, "%f %f %f %f %f %f", row[0], row[1], row[2], row[3], row[4],
                       row[5]);
      7: got = $sscanf(line, "%f %f %f %f %f %f %f", row[0], row[1], row[2], row[3],
                       row[4], row[5], row[6]);
      default: got = -2;
    endcase
    if (got != count) fail($sformatf("expected %0d numbers: \"%s\"", count, line));
    unique case (count)
      1: more = $sscanf(line, "%f %s", extra, rest);
      2: more = $sscanf(line, "%f %f %s", extra, extra, rest);
      3: more = $sscanf(line, "%f %f %f %s", extra, extra, extra, rest);
      4: more = $sscanf(line, "%f %f %f %f %s", extra, extra, extra, extra, rest);
      6: more = $sscanf(line, "%f %f %f %f %f %f %s", extra, extra, extra, extra, extra, extra,
                        rest);
      default: more = $sscanf(line, "%f %f %f %f %f %f %f %s", extra, extra, extra, extra,
                              extra, extra, extra, rest);
    endcase
    if (more == count + 1) fail($sformatf("text after %0d numbers: \"%s\"", count, line));
    for (int n = 0; n < count; n++)
      if (!is_finite(row[n])) fail($sformatf("not a finite number: \"%s\"", line));
  endtask

  task automatic open_table(input string path, output int file);
    path_now = path;
    line_now = 0;
    file = $fopen(path, "r");
    if (file == 0) fail("cannot open");
  endtask

  task automatic end_of_table(input int file);
    string line;
    next_line(file, line);
    if (line != "") fail($sformatf("more rows than the grid holds: \"%s\"", line));
    $fclose(file);
  endtask

  // "grid NAME MIN STEP POINTS", into three parameters
  task automatic grid(input int file, input string name, input param_t first, input int most,
                      output real minimum, output real step, output int points);
    string line, word, label, rest;
    real   count;
    next_line(file, line);
    if ($sscanf(line, "%s %s %f %f %f", word, label, minimum, step, count) != 5
        || word != "grid" || label != name)
      fail($sformatf("expected \"grid %s MIN STEP POINTS\": \"%s\"", name, line));
    if ($sscanf(line, "%s %s %f %f %f %s", word, label, minimum, step, count, rest) == 6)
      fail($sformatf("text after the grid: \"%s\"", line));
    points = int'(count);
    if (!(step > 0.0) || points < 2 || points > most || real'(points) != count)
      fail($sformatf("grid %s of %g points at step %g", name, count, step));
    put(TABLE_PARAM, first, minimum);
    put(TABLE_PARAM, first + 1, step);
    put(TABLE_PARAM, first + 2, real'(points));
  endtask

  function automatic logic on_grid(input real x, input real minimum, input real step, input int n);
    return magnitude(x - (minimum + real'(n) * step)) <= 1e-6 * step;
  endfunction

  // ------------------------------------------------------------------
  // Tables
  // ------------------------------------------------------------------
  // Ranges of the scalars
  task automatic check_param(input param_t which, input string name, input real number);
    unique case (which)
      P_R_CHOKE, P_R_SERIES, P_R_MATCH:
        if (number < 0.0) fail($sformatf("%s %g is negative", name, number));
      P_STEPS:
        if (number < 64.0 || number > 65536.0 || number != $floor(number))
          fail($sformatf("steps %g is not a whole number from 64 to 65536", number));
      P_CYCLES:
        if (number < 1.0 || number != $floor(number))
          fail($sformatf("cycles %g is not a whole number above 0", number));
      P_CLAMP:
        if (number != 0.0 && number != 1.0) fail($sformatf("clamp %g is neither 0 nor 1", number));
      P_RES_START:
        if (number < 0.0) fail($sformatf("res_start %g is negative", number));
      default:
        if (!(number > 0.0)) fail($sformatf("%s %g is not positive", name, number));
    endcase
  endtask

  task automatic read_params(input string path);
    int    file;
    string line, name, rest;
    real   number;
    logic  seen [0:P_COUNT-1];
    int    index;
    param_t required [$] = '{P_F0, P_VCODE, P_L_CHOKE, P_R_CHOKE_Q, P_R_CHOKE, P_L_SERIES,
                             P_R_SERIES, P_L_MATCH, P_R_MATCH, P_C_MATCH, P_R_LOAD, P_R_BLEED,
                             P_STEPS, P_CYCLES, P_TOLERANCE, P_RES_START, P_CLAMP,
                             P_LEG0, P_LEG1, P_LEG2, P_LEG3,
                             P_LEGN0, P_LEGN1, P_LEGN2, P_LEGN3,
                             P_LEGP0, P_LEGP1, P_LEGP2, P_LEGP3};
    string names [$] = '{"f0", "vcode", "l_choke", "r_choke_q", "r_choke", "l_series",
                         "r_series", "l_match", "r_match", "c_match", "r_load", "r_bleed",
                         "steps", "cycles", "tolerance", "res_start", "clamp",
                         "leg0", "leg1", "leg2", "leg3",
                         "legn0", "legn1", "legn2", "legn3",
                         "legp0", "legp1", "legp2", "legp3"};
    for (int n = 0; n < P_COUNT; n++) seen[n] = 1'b0;
    open_table(path, file);
    forever begin
      next_line(file, line);
      if (line == "") break;
      if ($sscanf(line, "%s %f", name, number) != 2)
        fail($sformatf("expected \"NAME VALUE\": \"%s\"", line));
      if ($sscanf(line, "%s %f %s", name, number, rest) == 3)
        fail($sformatf("text after the value: \"%s\"", line));
      if (!is_finite(number)) fail($sformatf("not a finite number: \"%s\"", line));
      index = -1;
      foreach (names[n]) if (names[n] == name) index = n;
      if (index < 0) fail($sformatf("unknown parameter %s", name));
      if (seen[required[index]]) fail($sformatf("%s given twice", name));
      seen[required[index]] = 1'b1;
      check_param(required[index], name, number);
      put(TABLE_PARAM, required[index], number);
    end
    $fclose(file);
    foreach (required[n])
      if (!seen[required[n]]) fail($sformatf("parameter %s missing", names[n]));
  endtask

  // One carrier cycle of time, clock, drv_last input and gate, uniform in time
  task automatic read_wave(input string path, input real f0);
    int    file, points;
    string line, word, rest;
    real   count, row [0:6];
    open_table(path, file);
    next_line(file, line);
    if ($sscanf(line, "%s %f", word, count) != 2 || word != "points")
      fail($sformatf("expected \"points N\": \"%s\"", line));
    if ($sscanf(line, "%s %f %s", word, count, rest) == 3)
      fail($sformatf("text after the count: \"%s\"", line));
    points = int'(count);
    if (points < 16 || points > WAVE_MAX || real'(points) != count)
      fail($sformatf("%g wave points", count));
    put(TABLE_PARAM, P_WAVE_POINTS, real'(points));
    for (int j = 0; j < points; j++) begin
      next_line(file, line);
      if (line == "") fail($sformatf("%0d of %0d wave rows", j, points));
      numbers(line, 4, row);
      if (magnitude(row[0] - real'(j) / (f0 * real'(points))) > 1e-3 / (f0 * real'(points)))
        fail($sformatf("time %g is not sample %0d of the cycle", row[0], j));
      for (int n = 0; n < 3; n++) put(TABLE_WAVE, 3 * j + n, row[n + 1]);
    end
    end_of_table(file);
  endtask

  // Columns of a table on a two-dimensional grid, the second name inner
  task automatic read_grid2(input string path, input string outer, input string inner,
                            input param_t outer_grid, input param_t inner_grid,
                            input int values, input table_t which, input int most);
    int  file, outer_points, inner_points;
    real outer_min, outer_step, inner_min, inner_step, row [0:6];
    string line;
    open_table(path, file);
    grid(file, outer, outer_grid, 256, outer_min, outer_step, outer_points);
    grid(file, inner, inner_grid, 512, inner_min, inner_step, inner_points);
    if (outer_points * inner_points > most) fail("grid too large");
    for (int a = 0; a < outer_points; a++)
      for (int b = 0; b < inner_points; b++) begin
        next_line(file, line);
        if (line == "") fail($sformatf("%0d of %0d rows", a * inner_points + b,
                                        outer_points * inner_points));
        numbers(line, values + 2, row);
        if (!on_grid(row[0], outer_min, outer_step, a) || !on_grid(row[1], inner_min, inner_step, b))
          fail($sformatf("row is not grid point (%0d, %0d): \"%s\"", a, b, line));
        for (int n = 0; n < values; n++)
          put(which, values * (a * inner_points + b) + n, row[n + 2]);
      end
    end_of_table(file);
  endtask

  // Clamp diode current and capacitance against drain less reservoir
  task automatic read_clamp(input string path);
    int  file, points;
    real minimum, step, row [0:6];
    string line;
    open_table(path, file);
    grid(file, "v", P_VC_MIN, CLAMP_MAX, minimum, step, points);
    for (int j = 0; j < points; j++) begin
      next_line(file, line);
      if (line == "") fail($sformatf("%0d of %0d clamp rows", j, points));
      numbers(line, 3, row);
      if (!on_grid(row[0], minimum, step, j))
        fail($sformatf("row is not grid point %0d: \"%s\"", j, line));
      if (row[2] < 0.0) fail($sformatf("negative clamp capacitance: \"%s\"", line));
      put(TABLE_CLAMP, 2 * j, row[1]);
      put(TABLE_CLAMP, 2 * j + 1, row[2]);
    end
    end_of_table(file);
  endtask

  // T network of the bank at each code
  task automatic read_bank(input string path);
    int  file;
    real row [0:6];
    string line;
    open_table(path, file);
    for (int k = 0; k < CODES; k++) begin
      next_line(file, line);
      if (line == "") fail($sformatf("%0d of %0d bank rows", k, CODES));
      numbers(line, 7, row);
      if (row[0] != real'(k)) fail($sformatf("row for code %g, not %0d", row[0], k));
      if (!(row[2] > 0.0) || !(row[4] > 0.0) || !(row[6] > 0.0))
        fail($sformatf("bank capacitance not positive at code %0d", k));
      for (int n = 0; n < BANK_FIELDS; n++)
        put(TABLE_BANK, k * BANK_FIELDS + n, row[n + 1]);
    end
    end_of_table(file);
  endtask

  // ------------------------------------------------------------------
  // Waveform of the last cycle
  // ------------------------------------------------------------------
  state_t last_cycle [0:65535];

  always @(negedge clock)
    if (model.running) last_cycle[model.step] = model.x;

  task automatic dump(input string path);
    int  file;
    real h;
    file = $fopen(path, "w");
    if (file == 0) begin
      $display("Error: cannot write %s", path);
      $fatal(1, "no dump");
    end
    h = 1.0 / (model.param[P_F0] * model.param[P_STEPS]);
    $fdisplay(file, "time i_choke v_drain v_gate i_series v_bank v_well v_fix i_match v_out");
    for (int j = 0; j < int'(model.param[P_STEPS]); j++)
      $fdisplay(file, "%.10e %.8e %.8e %.8e %.8e %.8e %.8e %.8e %.8e %.8e", real'(j) * h,
                last_cycle[j][I_CHOKE], last_cycle[j][V_DRAIN], last_cycle[j][V_GATE],
                last_cycle[j][I_SERIES], last_cycle[j][V_BANK], last_cycle[j][V_WELL],
                last_cycle[j][V_FIX], last_cycle[j][I_MATCH], last_cycle[j][V_OUT]);
    $fclose(file);
  endtask

  // ------------------------------------------------------------------
  // Code sweep
  // ------------------------------------------------------------------
  // Phase codes 0 to codes - 1 at the whole switch, or with +code the
  // amplitude codes first to last at that phase code; each row starts
  // with the swept code
  initial begin
    string tables;
    real   f0;
    int    codes, failures, dump_code, fixed_code, first, last;
    logic  amplitude_sweep;
    string dump_path;

    if (!$value$plusargs("tables=%s", tables)) begin
      $display("Error: no +tables=DIR");
      $fatal(1, "no tables");
    end
    if (!$value$plusargs("vpa=%f", vpa) || !(vpa > 0.0)) begin
      $display("Error: no positive +vpa=VOLTS");
      $fatal(1, "no supply");
    end
    if (!$value$plusargs("codes=%d", codes)) codes = CODES;
    if (!$value$plusargs("dump=%s", dump_path)) dump_path = "";
    if (!$value$plusargs("dump_code=%d", dump_code)) dump_code = 8;
    if (codes < 1 || codes > CODES) begin
      $display("Error: +codes=%0d is not 1 to %0d", codes, CODES);
      $fatal(1, "bad code count");
    end
    amplitude_sweep = $value$plusargs("code=%d", fixed_code);
    if (!$value$plusargs("amplitude_first=%d", first)) first = 1;
    if (!$value$plusargs("amplitude_last=%d", last)) last = AMPLITUDES - 1;
    if (amplitude_sweep && (fixed_code < 0 || fixed_code >= CODES)) begin
      $display("Error: +code=%0d is not 0 to %0d", fixed_code, CODES - 1);
      $fatal(1, "bad phase code");
    end
    if (amplitude_sweep && (first < 1 || last >= AMPLITUDES || first > last)) begin
      $display("Error: amplitude codes %0d to %0d are not within 1 to %0d", first, last,
               AMPLITUDES - 1);
      $fatal(1, "bad amplitude codes");
    end
    if (!amplitude_sweep) begin
      first = 0;
      last  = codes - 1;
    end

    repeat (2) @(negedge clock);
    reset = 1'b0;

    read_params({tables, "/params.txt"});
    f0 = model.param[P_F0];
    read_wave({tables, "/wave.txt"}, f0);
    read_grid2({tables, "/switch.txt"}, "vg", "vd", P_VG_MIN, P_VD_MIN, 1, TABLE_SWITCH,
               SWITCH_MAX);
    read_grid2({tables, "/switch_caps.txt"}, "vg", "vd", P_CVG_MIN, P_CVD_MIN, 4,
               TABLE_SWITCH_CAP, CAP_MAX);
    read_grid2({tables, "/driver.txt"}, "vin", "vout", P_VI_MIN, P_VO_MIN, 1, TABLE_DRIVER,
               DRIVER_MAX);
    read_grid2({tables, "/driver_caps.txt"}, "vin", "vout", P_CVI_MIN, P_CVO_MIN, 2,
               TABLE_DRIVER_CAP, CAP_MAX);
    read_clamp({tables, "/clamp.txt"});
    read_bank({tables, "/bank.txt"});

    failures = 0;
    $display("%4s %12s %11s %10s %9s %9s %9s %7s", amplitude_sweep ? "amp " : "code",
             "amplitude_V", "phase_deg", "pout_dBm", "eff_pct", "vpeak_V", "vres_V", "cycles");
    for (int k = first; k <= last; k++) begin
      if (amplitude_sweep) begin
        read_wave($sformatf("%s/wave_%0d.txt", tables, k), f0);
        read_grid2($sformatf("%s/switch_%0d.txt", tables, k), "vg", "vd", P_VG_MIN, P_VD_MIN,
                   1, TABLE_SWITCH, SWITCH_MAX);
        read_grid2($sformatf("%s/switch_caps_%0d.txt", tables, k), "vg", "vd", P_CVG_MIN,
                   P_CVD_MIN, 4, TABLE_SWITCH_CAP, CAP_MAX);
        read_grid2($sformatf("%s/driver_%0d.txt", tables, k), "vin", "vout", P_VI_MIN, P_VO_MIN,
                   1, TABLE_DRIVER, DRIVER_MAX);
        read_grid2($sformatf("%s/driver_caps_%0d.txt", tables, k), "vin", "vout", P_CVI_MIN,
                   P_CVO_MIN, 2, TABLE_DRIVER_CAP, CAP_MAX);
      end
      @(negedge clock);
      code      = amplitude_sweep ? fixed_code : k;
      amplitude = amplitude_sweep ? k : AMPLITUDES - 1;
      start     = 1'b1;
      @(negedge clock);
      start = 1'b0;
      @(posedge done);
      @(negedge clock);
      if (outcome == RUN_CONVERGED) begin
        $display("%4d %12.6f %11.5f %10.5f %9.4f %9.5f %9.5f %7d", k, amplitude_v, phase_deg,
                 10.0 * $log10(1000.0 * pout_w), 100.0 * pout_w / psupply_w, vpeak_v,
                 vres_v, cycles);
        if (dump_path != "" && k == dump_code) dump(dump_path);
      end else begin
        failures++;
        if (amplitude_sweep)
          $display("Error: amplitude code %0d: %s after %0d cycles", k, outcome.name(), cycles);
        else
          $display("Error: code %0d: %s after %0d cycles", k, outcome.name(), cycles);
      end
    end
    if (failures > 0) $fatal(1, "%0d codes failed", failures);
    $finish;
  end

endmodule
