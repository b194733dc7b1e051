// Steady-state efficiency of the stage model at one operating point

module vasseg_model_tb;
  import vasseg_model_pkg::*;

  localparam int STDERR = 32'h8000_0002;
  localparam int WINDOW_PERIODS = 100;
  localparam int DEFAULT_STEPS = 25000;
  localparam int TRIM_LIMIT = 20;
  localparam real STORAGE_LIMIT_PCT = 1.0;

  // Trim tolerances on one period: il, vcap and sw drift, mean vout against its target
  localparam int TRIMMED = 4;
  localparam real IL_TOLERANCE = 1e-9;
  localparam real VCAP_TOLERANCE = 1e-10;
  localparam real SW_TOLERANCE = 1e-6;
  localparam real VOUT_TOLERANCE = 1e-8;

  // Finite-difference steps of the trim's Jacobian
  localparam real IL_DELTA = 1e-4;
  localparam real VCAP_DELTA = 1e-4;
  localparam real SW_DELTA = 1e-3;
  localparam real DUTY_DELTA = 1e-5;

  localparam int FIXED_KEYS = 27;
  localparam string KEYS [FIXED_KEYS] = '{
    "vin", "vlogic", "period", "inductance", "dcr", "capacitance", "esr",
    "rp_route", "rp_unit", "rn_route", "rn_unit",
    "q_base", "q_unit", "q_logic_base", "q_logic_unit", "i_bias", "i_logic",
    "dead_rise", "dead_fall", "edge_p", "edge_n",
    "diode_current", "vf_p", "vf_n", "diode_slope_p", "diode_slope_n", "sw_points"
  };

  logic clk = 1'b0;
  bit running = 1'b1;

  // Stage parameters, named as in the parameter file
  real vin, vlogic, period, inductance, dcr, capacitance, esr;
  real rp_route, rp_unit, rn_route, rn_unit;
  real q_base, q_unit, q_logic_base, q_logic_unit, i_bias, i_logic;
  real dead_rise, dead_fall, edge_p, edge_n;
  real diode_current, vf_p, vf_n, diode_slope_p, diode_slope_n;
  int sw_points;
  real sw_voltage [MAX_POINTS];
  real sw_charge [MAX_POINTS];

  logic [2:0] code;
  logic load = 1'b0;
  logic clear = 1'b0;
  real duty, rload;
  int steps_per_period;
  int periods = 0;
  real il_start, vcap_start, sw_start;

  real il, vcap, sw;
  real e_pvin, e_avin, e_vddl, e_load, e_conduction, e_diode, e_node, e_overlap, vout_time;
  logic done, fault;

  vasseg_model dut (.*);


  initial while (running) #1 clk = ~clk;

  task automatic fail(input string message);
    $fdisplay(STDERR, "model: error: %s", message);
    $fatal(1);
  endtask

  // Parsing
  function automatic string trim(input string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && (text.getc(first) inside {" ", "\t", "\n", "\r"}))
      first++;
    while (last >= first && (text.getc(last) inside {" ", "\t", "\n", "\r"}))
      last--;
    return (first > last) ? "" : text.substr(first, last);
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Decimal or scientific notation only, as [+-]digits[.digits][e[+-]digits]
  function automatic bit is_number(input string text);
    int position, mantissa_digits, exponent_digits;
    position = 0;
    mantissa_digits = 0;
    if (position < text.len() && (text.getc(position) inside {"+", "-"}))
      position++;
    while (position < text.len() && is_digit(text.getc(position))) begin
      position++;
      mantissa_digits++;
    end
    if (position < text.len() && text.getc(position) == ".") begin
      position++;
      while (position < text.len() && is_digit(text.getc(position))) begin
        position++;
        mantissa_digits++;
      end
    end
    if (mantissa_digits == 0)
      return 1'b0;
    if (position < text.len() && (text.getc(position) inside {"e", "E"})) begin
      position++;
      exponent_digits = 0;
      if (position < text.len() && (text.getc(position) inside {"+", "-"}))
        position++;
      while (position < text.len() && is_digit(text.getc(position))) begin
        position++;
        exponent_digits++;
      end
      if (exponent_digits == 0)
        return 1'b0;
    end
    return position == text.len();
  endfunction

  function automatic bit is_finite(input real value);
    return value == value && value - value == 0.0;
  endfunction

  task automatic parse_number(input string text, input string where, output real value);
    if (!is_number(text))
      fail($sformatf("%s: '%s' is not a number", where, text));
    value = text.atoreal();
    if (!is_finite(value))
      fail($sformatf("%s: '%s' is not finite", where, text));
  endtask

  task automatic parse_count(input string text, input string where, output int count);
    real value;
    parse_number(text, where, value);
    if (value != $floor(value) || value < 0.0 || value > 1e9)
      fail($sformatf("%s: '%s' is not a whole number", where, text));
    count = int'(value);
  endtask

  // Parameter file
  task automatic read_file(input string path, output real values [string]);
    int handle, number, equals;
    string line, key, text;
    real value;
    handle = $fopen(path, "r");
    if (handle == 0)
      fail($sformatf("%s: no such file", path));
    number = 0;
    while ($fgets(line, handle) != 0) begin
      number++;
      if (trim(line) == "" || line.getc(0) == "#")
        continue;
      equals = -1;
      for (int position = 0; position < line.len() && equals < 0; position++)
        if (line.getc(position) == "=")
          equals = position;
      if (equals < 0)
        fail($sformatf("%s:%0d: expected 'key = value', got '%s'", path, number, trim(line)));
      key = (equals > 0) ? trim(line.substr(0, equals - 1)) : "";
      text = trim(line.substr(equals + 1, line.len() - 1));
      parse_number(text, $sformatf("%s:%0d", path, number), value);
      if (values.exists(key) != 0)
        fail($sformatf("%s:%0d: %s is repeated", path, number, key));
      values[key] = value;
    end
    $fclose(handle);
  endtask

  task automatic require_positive(input string path, input string key, input real value);
    if (!(value > 0.0))
      fail($sformatf("%s: %s = %g must be positive", path, key, value));
  endtask

  task automatic require_not_negative(input string path, input string key, input real value);
    if (value < 0.0)
      fail($sformatf("%s: %s = %g must not be negative", path, key, value));
  endtask

  task automatic read_parameters(input string path);
    real values [string];
    bit expected [string];
    string key;
    int points;

    read_file(path, values);

    // Every key once, and no other
    foreach (KEYS[k])
      if (values.exists(KEYS[k]) == 0)
        fail($sformatf("%s: missing %s", path, KEYS[k]));
    if (values["sw_points"] != $floor(values["sw_points"]) || values["sw_points"] < 3.0)
      fail($sformatf("%s: sw_points = %g must be a whole number of at least 3",
                     path, values["sw_points"]));
    if (values["sw_points"] > real'(MAX_POINTS))
      fail($sformatf("%s: sw_points = %g is more than the model holds (%0d)",
                     path, values["sw_points"], MAX_POINTS));
    points = int'(values["sw_points"]);
    foreach (KEYS[k])
      expected[KEYS[k]] = 1'b1;
    for (int k = 0; k < points; k++) begin
      expected[$sformatf("sw_voltage_%0d", k)] = 1'b1;
      expected[$sformatf("sw_charge_%0d", k)] = 1'b1;
    end
    foreach (expected[name])
      if (values.exists(name) == 0)
        fail($sformatf("%s: missing %s", path, name));
    foreach (values[name])
      if (expected.exists(name) == 0)
        fail($sformatf("%s: unknown key '%s'", path, name));

    vin = values["vin"];
    vlogic = values["vlogic"];
    period = values["period"];
    inductance = values["inductance"];
    dcr = values["dcr"];
    capacitance = values["capacitance"];
    esr = values["esr"];
    rp_route = values["rp_route"];
    rp_unit = values["rp_unit"];
    rn_route = values["rn_route"];
    rn_unit = values["rn_unit"];
    q_base = values["q_base"];
    q_unit = values["q_unit"];
    q_logic_base = values["q_logic_base"];
    q_logic_unit = values["q_logic_unit"];
    i_bias = values["i_bias"];
    i_logic = values["i_logic"];
    dead_rise = values["dead_rise"];
    dead_fall = values["dead_fall"];
    edge_p = values["edge_p"];
    edge_n = values["edge_n"];
    diode_current = values["diode_current"];
    vf_p = values["vf_p"];
    vf_n = values["vf_n"];
    diode_slope_p = values["diode_slope_p"];
    diode_slope_n = values["diode_slope_n"];
    sw_points = points;
    for (int k = 0; k < points; k++) begin
      sw_voltage[k] = values[$sformatf("sw_voltage_%0d", k)];
      sw_charge[k] = values[$sformatf("sw_charge_%0d", k)];
    end

    // Values
    foreach (KEYS[k]) begin
      key = KEYS[k];
      if (key inside {"vin", "vlogic", "period", "inductance", "capacitance", "rp_unit",
                      "rn_unit", "vf_p", "vf_n", "diode_slope_p", "diode_slope_n"})
        require_positive(path, key, values[key]);
      else if (!(key inside {"q_unit", "q_logic_unit"}))
        require_not_negative(path, key, values[key]);
    end

    // A per-unit charge is a fitted slope and may come out a hair below zero where it is
    // negligible (vddl sees no unit), so only each code's total charge must not be negative.
    for (int units = 0; units <= 7; units++) begin
      if (values["q_base"] + units * values["q_unit"] < 0.0)
        fail($sformatf("%s: avin charge at %0d units is negative", path, units));
      if (values["q_logic_base"] + units * values["q_logic_unit"] < 0.0)
        fail($sformatf("%s: vddl charge at %0d units is negative", path, units));
    end
    if (dead_rise + dead_fall + 2.0 * (edge_p + edge_n) >= period)
      fail($sformatf("%s: the dead times and edges leave no on-time in the period", path));
    if (sw_charge[0] != 0.0)
      fail($sformatf("%s: sw_charge_0 = %g must be 0", path, sw_charge[0]));
    for (int k = 1; k < points; k++) begin
      if (!(sw_voltage[k] > sw_voltage[k - 1]))
        fail($sformatf("%s: sw_voltage_%0d does not increase", path, k));
      if (!(sw_charge[k] > sw_charge[k - 1]))
        fail($sformatf("%s: sw_charge_%0d does not increase", path, k));
    end
  endtask

  // Operating point from the plusargs
  task automatic plusarg_number(input string name, input bit required, input real default_value,
                                output real value);
    string text;
    if ($value$plusargs({name, "=%s"}, text))
      parse_number(text, {"+", name}, value);
    else if (required)
      fail($sformatf("+%s= is missing", name));
    else
      value = default_value;
  endtask

  task automatic plusarg_count(input string name, input int default_value, output int count);
    string text;
    if ($value$plusargs({name, "=%s"}, text))
      parse_count(text, {"+", name}, count);
    else
      count = default_value;
  endtask

  // Runs
  task automatic run_periods(input int count, input bit restart, input real il0, input real vcap0,
                             input real sw0, input real duty_value);
    @(negedge clk);
    duty = duty_value;
    periods = count;
    if (restart) begin
      il_start = il0;
      vcap_start = vcap0;
      sw_start = sw0;
      load = 1'b1;
    end else begin
      clear = 1'b1;
    end
    @(negedge clk);
    load = 1'b0;
    clear = 1'b0;
    if (count > 0)
      wait (done);
    if (fault)
      fail("the switch-node solve did not converge");
  endtask

  // One period from (il0, vcap0, sw0) at a duty: drift of il, vcap and sw, and mean vout off
  // target. The period starts as the PMOS turns on, where sw still holds what the dead time
  // left, which at light load is most of the way to vin, so sw is a state of the trim too.
  task automatic shoot(input real x [TRIMMED], input real vout_target,
                       output real residual [TRIMMED]);
    run_periods(1, 1'b1, x[0], x[1], x[2], x[3]);
    residual[0] = il - x[0];
    residual[1] = vcap - x[1];
    residual[2] = sw - x[2];
    residual[3] = vout_time / period - vout_target;
  endtask

  // Gaussian elimination with partial pivoting
  task automatic solve_linear(input real a_in [TRIMMED][TRIMMED], input real b_in [TRIMMED],
                              output real x [TRIMMED]);
    real a [TRIMMED][TRIMMED];
    real b [TRIMMED];
    real factor, swap;
    int pivot;
    for (int row = 0; row < TRIMMED; row++) begin
      b[row] = b_in[row];
      for (int k = 0; k < TRIMMED; k++)
        a[row][k] = a_in[row][k];
    end
    for (int column = 0; column < TRIMMED; column++) begin
      pivot = column;
      for (int row = column + 1; row < TRIMMED; row++)
        if (magnitude(a[row][column]) > magnitude(a[pivot][column]))
          pivot = row;
      if (a[pivot][column] == 0.0)
        fail("the trim's Jacobian is singular");
      for (int k = 0; k < TRIMMED; k++) begin
        swap = a[column][k];
        a[column][k] = a[pivot][k];
        a[pivot][k] = swap;
      end
      swap = b[column];
      b[column] = b[pivot];
      b[pivot] = swap;
      for (int row = column + 1; row < TRIMMED; row++) begin
        factor = a[row][column] / a[column][column];
        for (int k = column; k < TRIMMED; k++)
          a[row][k] -= factor * a[column][k];
        b[row] -= factor * b[column];
      end
    end
    for (int row = TRIMMED - 1; row >= 0; row--) begin
      x[row] = b[row];
      for (int k = row + 1; k < TRIMMED; k++)
        x[row] -= a[row][k] * x[k];
      x[row] /= a[row][row];
    end
  endtask

  function automatic bit trimmed(input real residual [TRIMMED]);
    return magnitude(residual[0]) <= IL_TOLERANCE && magnitude(residual[1]) <= VCAP_TOLERANCE
        && magnitude(residual[2]) <= SW_TOLERANCE && magnitude(residual[3]) <= VOUT_TOLERANCE;
  endfunction

  function automatic real residual_size(input real residual [TRIMMED]);
    return magnitude(residual[0]) / IL_TOLERANCE + magnitude(residual[1]) / VCAP_TOLERANCE
         + magnitude(residual[2]) / SW_TOLERANCE + magnitude(residual[3]) / VOUT_TOLERANCE;
  endfunction

  initial begin
    string path;
    real code_value, iload, vout_target, duty_max, ripple;
    int settle;

    // Built with -fno-life: with Verilator's life optimisation on, 5.032 and 5.046 both
    // dropped this count's updates across the timed task calls below.
    int runs;
    bit settle_given, fresh_jacobian;
    real x [TRIMMED];
    real trial [TRIMMED];
    real residual [TRIMMED];
    real shifted [TRIMMED];
    real step [TRIMMED];
    real jacobian [TRIMMED][TRIMMED];
    real deltas [TRIMMED];
    real minus_residual [TRIMMED];
    real last_size;
    real il0, vcap0, il1, vcap1, window, e_in, delta_e_inductor, delta_e_capacitor;
    real e_bias, e_gate, efficiency, storage, vout_mean, e_switching, balance;

    // Operating point
    if (!$value$plusargs("parameters=%s", path))
      fail("+parameters=PATH is missing");
    read_parameters(path);
    plusarg_number("code", 1'b1, 0.0, code_value);
    if (code_value != $floor(code_value) || code_value < 1.0 || code_value > 7.0)
      fail($sformatf("+code=%g must be a whole number from 1 to 7", code_value));
    code = 3'(int'(code_value));
    plusarg_number("iload", 1'b1, 0.0, iload);
    if (!(iload > 0.0))
      fail($sformatf("+iload=%g must be positive", iload));
    plusarg_number("vout", 1'b0, 1.8, vout_target);
    if (!(vout_target > 0.0 && vout_target < vin))
      fail($sformatf("+vout=%g must lie between 0 and vin = %g", vout_target, vin));
    settle_given = $test$plusargs("settle=");
    plusarg_count("settle", 0, settle);
    plusarg_count("steps", DEFAULT_STEPS, steps_per_period);
    if (steps_per_period < 100)
      fail($sformatf("+steps=%0d is fewer than 100 steps a period", steps_per_period));
    rload = vout_target / iload;
    duty_max = (period - edge_p - dead_fall - edge_n - dead_rise)
             / period;
    runs = 0;

    if (settle_given) begin
      // Lossless start, then settle periods
      x = '{iload, vout_target, 0.0, vout_target / vin};
      run_periods(settle, 1'b1, x[0], x[1], x[2], x[3]);
      runs += settle;
      il0 = il;
      vcap0 = vcap;
      run_periods(WINDOW_PERIODS, 1'b0, 0.0, 0.0, 0.0, x[3]);
    end else begin
      // Trim: Newton steps on (il0, vcap0, duty) for one periodic period at the target
      ripple = (vin - vout_target) * vout_target / vin * period
             / inductance;
      x = '{iload - 0.5 * ripple, vout_target, 0.0, vout_target / vin};
      deltas = '{IL_DELTA, VCAP_DELTA, SW_DELTA, DUTY_DELTA};
      shoot(x, vout_target, residual);
      runs = runs + 1;
      fresh_jacobian = 1'b1;
      last_size = residual_size(residual);
      for (int iteration = 0; !trimmed(residual); iteration++) begin
        if (iteration == TRIM_LIMIT)
          fail($sformatf("the trim did not settle in %0d steps (il drift %g A, vcap drift %g V, sw drift %g V, vout off by %g V)",
                         TRIM_LIMIT, residual[0], residual[1], residual[2], residual[3]));
        if (fresh_jacobian) begin
          for (int j = 0; j < TRIMMED; j++) begin
            for (int i = 0; i < TRIMMED; i++)
              trial[i] = x[i] + ((i == j) ? deltas[j] : 0.0);
            shoot(trial, vout_target, shifted);
            runs = runs + 1;
            for (int i = 0; i < TRIMMED; i++)
              jacobian[i][j] = (shifted[i] - residual[i]) / deltas[j];
          end
        end
        for (int i = 0; i < TRIMMED; i++)
          minus_residual[i] = -residual[i];
        solve_linear(jacobian, minus_residual, step);
        for (int i = 0; i < TRIMMED; i++)
          x[i] += step[i];
        if (x[3] < 0.0 || x[3] > duty_max)
          fail($sformatf("the trim needs a duty of %g, outside 0 to %g", x[3], duty_max));
        shoot(x, vout_target, residual);
        runs = runs + 1;

        // Keep the Jacobian while each step gains at least a factor of ten
        fresh_jacobian = residual_size(residual) > 0.1 * last_size;
        last_size = residual_size(residual);
      end

      // Window from the trimmed state, which the last shot left in the stage
      il0 = x[0];
      vcap0 = x[1];
      run_periods(WINDOW_PERIODS, 1'b1, x[0], x[1], x[2], x[3]);
    end
    runs += WINDOW_PERIODS;

    // Energies over the window
    il1 = il;
    vcap1 = vcap;
    window = WINDOW_PERIODS * period;
    e_in = e_pvin + e_avin + e_vddl;
    delta_e_inductor = 0.5 * inductance * (il1 * il1 - il0 * il0);
    delta_e_capacitor = 0.5 * capacitance * (vcap1 * vcap1 - vcap0 * vcap0);
    storage = 100.0 * magnitude(delta_e_inductor + delta_e_capacitor) / e_load;
    efficiency = 100.0 * (e_load + delta_e_inductor + delta_e_capacitor) / e_in;
    vout_mean = vout_time / window;
    e_bias = window * (vin * i_bias + vlogic * i_logic);
    e_gate = e_avin + e_vddl - e_bias;
    e_switching = e_pvin - (e_load + delta_e_inductor + delta_e_capacitor) - e_conduction
                - e_diode;
    balance = 100.0 * (e_switching - e_node - e_overlap) / e_in;

    if (!(e_load > 0.0))
      fail($sformatf("load energy %g J is not positive", e_load));
    if (!(e_in > 0.0))
      fail($sformatf("input energy %g J is not positive", e_in));
    if (!(efficiency > 0.0 && efficiency <= 100.0))
      fail($sformatf("efficiency %.3f %% is outside 0 to 100 %%", efficiency));
    if (storage > STORAGE_LIMIT_PCT)
      fail($sformatf("stored energy moved by %.2f %% of the load energy (limit %.1f %%), so the window was not in steady state",
                     storage, STORAGE_LIMIT_PCT));

    // Figures
    $display("efficiency_pct = %.6f", efficiency);
    $display("vout_mean_v = %.9f", vout_mean);
    $display("vout_error_pct = %.6f", 100.0 * magnitude(vout_mean - vout_target) / vout_target);
    $display("storage_pct = %.6f", storage);
    $display("duty_pct = %.6f", 100.0 * x[3]);
    $display("e_in_nj = %.6f", 1e9 * e_in);
    $display("e_load_nj = %.6f", 1e9 * e_load);
    $display("e_pvin_nj = %.6f", 1e9 * e_pvin);
    $display("e_avin_nj = %.6f", 1e9 * e_avin);
    $display("e_vddl_nj = %.6f", 1e9 * e_vddl);
    $display("delta_e_inductor_nj = %.9f", 1e9 * delta_e_inductor);
    $display("delta_e_capacitor_nj = %.9f", 1e9 * delta_e_capacitor);
    $display("loss_conduction_mw = %.6f", 1e3 * e_conduction / window);
    $display("loss_diode_mw = %.6f", 1e3 * e_diode / window);
    $display("loss_switching_mw = %.6f", 1e3 * e_switching / window);
    $display("loss_gate_mw = %.6f", 1e3 * e_gate / window);
    $display("loss_bias_mw = %.6f", 1e3 * e_bias / window);
    $display("loss_node_mw = %.6f", 1e3 * e_node / window);
    $display("loss_overlap_mw = %.6f", 1e3 * e_overlap / window);
    $display("balance_error_pct = %.3e", balance);
    $display("il_start_a = %.12g", il0);
    $display("il_end_a = %.12g", il1);
    $display("vcap_start_v = %.12g", vcap0);
    $display("vcap_end_v = %.12g", vcap1);
    $display("units = %0d", int'(code[0]) + 2 * int'(code[1]) + 4 * int'(code[2]));
    $display("steps_per_period = %0d", steps_per_period);
    $display("periods_run = %0d", runs);
    running = 1'b0;
  end

endmodule

