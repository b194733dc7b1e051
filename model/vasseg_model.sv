// Real-number model of vasseg_stage with its output filter

package vasseg_model_pkg;

  localparam int MAX_POINTS = 64;

  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

endpackage

// The stage takes one fixed time step a clock, period / steps_per_period long. Each step
// solves the switch node sw implicitly by charge balance, with both channels as conductances
// that ramp over their edges, both body diodes and the inductor current, then advances the
// inductor current il and the capacitor voltage vcap by the implicit midpoint rule. The PMOS
// turns on at step 0 and the NMOS turns off dead_rise before the period ends, and duty is the
// PMOS time between its half-conductance points. Energies are summed from load or clear
// onwards, and the stage holds once it has run the number of periods asked for.
module vasseg_model
  import vasseg_model_pkg::*;
(
  input  logic              clk,
  input  logic              load,
  input  logic              clear,
  input  real               vin,
  input  real               vlogic,
  input  real               period,
  input  real               inductance,
  input  real               dcr,
  input  real               capacitance,
  input  real               esr,
  input  real               rp_route,
  input  real               rp_unit,
  input  real               rn_route,
  input  real               rn_unit,
  input  real               q_base,
  input  real               q_unit,
  input  real               q_logic_base,
  input  real               q_logic_unit,
  input  real               i_bias,
  input  real               i_logic,
  input  real               dead_rise,
  input  real               dead_fall,
  input  real               edge_p,
  input  real               edge_n,
  input  real               diode_current,
  input  real               vf_p,
  input  real               vf_n,
  input  real               diode_slope_p,
  input  real               diode_slope_n,
  input  int                sw_points,
  input  real               sw_voltage [MAX_POINTS],
  input  real               sw_charge [MAX_POINTS],
  input  logic [2:0]        code,
  input  real               duty,
  input  real               rload,
  input  int                steps_per_period,
  input  int                periods,
  input  real               il_start,
  input  real               vcap_start,
  input  real               sw_start,
  output real               il,
  output real               vcap,
  output real               sw,
  output real               e_pvin,
  output real               e_avin,
  output real               e_vddl,
  output real               e_load,
  output real               e_conduction,
  output real               e_diode,
  output real               e_node,
  output real               e_overlap,
  output real               vout_time,
  output logic              done,
  output logic              fault
);

  localparam int NEWTON_LIMIT = 100;
  localparam real EXP_LIMIT = 40.0;
  localparam real SW_TOLERANCE = 1e-11;
  localparam real SPLIT_MARGIN = 1e-6;

  // Indices of the filter step, the state and the energy sums
  localparam int P11 = 0, P12 = 1, P21 = 2, P22 = 3, G1 = 4, G2 = 5;
  localparam int IL = 0, VCAP = 1, SW = 2;
  localparam int PVIN = 0, LOAD = 1, CONDUCTION = 2, DIODE = 3, NODE = 4, OVERLAP = 5,
                 VOUT_TIME = 6, SUMS = 7;

  int  step;
  int  period_count;
  int  units;
  real dt;
  real r_p, r_n;
  real q_avin, q_vddl;
  real pmos_off, nmos_on, nmos_off;
  int  pwm_rise_step, pwm_fall_step;
  real is_p, is_n;

  real full_step [6];

  // Exponential, continued as a straight line so that a far Newton guess cannot overflow,
  // and taken as zero far below, where a reverse-biased diode carries only its saturation current
  function automatic real limited_exp(input real x);
    if (x > EXP_LIMIT)
      return $exp(EXP_LIMIT) * (1.0 + x - EXP_LIMIT);
    else if (x < -EXP_LIMIT)
      return 0.0;
    else
      return $exp(x);
  endfunction

  function automatic real limited_exp_slope(input real x);
    if (x > EXP_LIMIT)
      return $exp(EXP_LIMIT);
    else if (x < -EXP_LIMIT)
      return 0.0;
    else
      return $exp(x);
  endfunction

  // Integral of a unit ramp of width ramp that starts at 0, from minus infinity to x
  function automatic real ramp_area(input real x, input real ramp);
    if (x <= 0.0)
      return 0.0;
    else if (x < ramp)
      return 0.5 * x * x / ramp;
    else
      return x - 0.5 * ramp;
  endfunction

  // Mean over [t0, t1] of a window that ramps up from on_start and down from off_start
  function automatic real window_mean(input real t0, input real t1, input real on_start,
                                      input real off_start, input real ramp);
    real area;
    area = ramp_area(t1 - on_start, ramp) - ramp_area(t0 - on_start, ramp)
         - ramp_area(t1 - off_start, ramp) + ramp_area(t0 - off_start, ramp);
    return (area > 0.0) ? area / (t1 - t0) : 0.0;
  endfunction

  // Switch-node charge and capacitance, linear between table points, end slopes outside
  function automatic void node_charge(input real v, output real charge, output real slope);
    int low, high, middle;
    low = 0;
    high = sw_points - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (v < sw_voltage[middle])
        high = middle;
      else
        low = middle;
    end
    slope = (sw_charge[high] - sw_charge[low]) / (sw_voltage[high] - sw_voltage[low]);
    charge = sw_charge[low] + slope * (v - sw_voltage[low]);
  endfunction

  // Filter step x1 = P x0 + G sw over a span, x = (il, vcap), by the implicit midpoint rule
  function automatic void filter_step(input real span, output real step_matrix [6]);
    real share, m11, m12, m21, m22, h, a11, a12, a21, a22, det;
    share = rload / (rload + esr);
    m11 = -(dcr + esr * share) / inductance;
    m12 = -share / inductance;
    m21 = share / capacitance;
    m22 = -1.0 / ((rload + esr) * capacitance);
    h = 0.5 * span;
    a11 = 1.0 - h * m11;
    a12 = -h * m12;
    a21 = -h * m21;
    a22 = 1.0 - h * m22;
    det = a11 * a22 - a12 * a21;
    step_matrix[P11] = (a22 * (1.0 + h * m11) - a12 * h * m21) / det;
    step_matrix[P12] = (a22 * h * m12 - a12 * (1.0 + h * m22)) / det;
    step_matrix[P21] = (-a21 * (1.0 + h * m11) + a11 * h * m21) / det;
    step_matrix[P22] = (-a21 * h * m12 + a11 * (1.0 + h * m22)) / det;
    step_matrix[G1] = a22 * span / (inductance * det);
    step_matrix[G2] = -a21 * span / (inductance * det);
  endfunction

  // One implicit step of the stage from t0 to t1 within the period
  task automatic advance(input real t0, input real t1, input real step_matrix [6],
                         inout real state [3], inout real sums [SUMS], inout logic failed);
    real span, g_p, g_n, il_base, il_slope;
    real charge_old, charge_new, node_capacitance;
    real v, v_next, low, high, residual, slope, x_p, x_n;
    real il_next, vcap_next, il_mid, vcap_mid, vout_mid, i_esr;
    real i_p, i_n, i_diode_p, i_diode_n;
    logic solved;

    // Channel conductances, averaged over the step
    span = t1 - t0;
    g_p = 0.0;
    g_n = 0.0;
    if (units > 0) begin
      g_p = window_mean(t0, t1, 0.0, pmos_off, edge_p) / r_p;
      g_n = window_mean(t0, t1, nmos_on, nmos_off, edge_n) / r_n;
    end

    // Inductor current at the step's midpoint, as a function of the new sw
    il_base = 0.5 * (state[IL] + step_matrix[P11] * state[IL] + step_matrix[P12] * state[VCAP]);
    il_slope = 0.5 * step_matrix[G1];

    // Switch node: Q(v) - Q(sw) = span * (currents into sw at v), safeguarded Newton
    node_charge(state[SW], charge_old, node_capacitance);
    v = state[SW];
    low = -1e30;
    high = 1e30;
    solved = 1'b0;
    for (int iteration = 0; iteration < NEWTON_LIMIT && !solved; iteration++) begin
      node_charge(v, charge_new, node_capacitance);
      x_p = (v - vin) / diode_slope_p;
      x_n = -v / diode_slope_n;
      residual = charge_new - charge_old
               - span * (g_p * (vin - v) - g_n * v
                         + is_n * (limited_exp(x_n) - 1.0)
                         - is_p * (limited_exp(x_p) - 1.0)
                         - (il_base + il_slope * v));
      slope = node_capacitance
            + span * (g_p + g_n + il_slope
                      + is_n / diode_slope_n * limited_exp_slope(x_n)
                      + is_p / diode_slope_p * limited_exp_slope(x_p));
      if (residual == 0.0) begin
        solved = 1'b1;
      end else begin
        if (residual > 0.0)
          high = v;
        else
          low = v;
        v_next = v - residual / slope;
        if (v_next < low || v_next > high)
          v_next = 0.5 * (low + high);
        solved = magnitude(v_next - v) <= SW_TOLERANCE || high - low <= SW_TOLERANCE;
        v = v_next;
      end
    end
    if (!solved)
      failed = 1'b1;
    node_charge(v, charge_new, node_capacitance);

    // Filter
    il_next = step_matrix[P11] * state[IL] + step_matrix[P12] * state[VCAP] + step_matrix[G1] * v;
    vcap_next = step_matrix[P21] * state[IL] + step_matrix[P22] * state[VCAP]
              + step_matrix[G2] * v;
    il_mid = 0.5 * (state[IL] + il_next);
    vcap_mid = 0.5 * (state[VCAP] + vcap_next);
    vout_mid = (esr * il_mid + vcap_mid) * rload / (rload + esr);
    i_esr = (rload * il_mid - vcap_mid) / (rload + esr);

    // Currents at the new sw
    i_p = g_p * (vin - v);
    i_n = g_n * v;
    i_diode_p = is_p * (limited_exp((v - vin) / diode_slope_p) - 1.0);
    i_diode_n = is_n * (limited_exp(-v / diode_slope_n) - 1.0);

    // Energies. Conduction takes each channel at its full on-resistance, and the rest of
    // its loss while it ramps goes to overlap.
    sums[PVIN] += span * vin * (i_p - i_diode_p);
    sums[LOAD] += span * vout_mid * vout_mid / rload;
    sums[CONDUCTION] += span * (r_p * i_p * i_p + r_n * i_n * i_n
                                + dcr * il_mid * il_mid + esr * i_esr * i_esr);
    sums[DIODE] += span * ((v - vin) * i_diode_p - v * i_diode_n);
    sums[NODE] += v * (charge_new - charge_old);
    sums[OVERLAP] += span * (i_p * (vin - v) - r_p * i_p * i_p + i_n * v - r_n * i_n * i_n);
    sums[VOUT_TIME] += span * vout_mid;

    state[IL] = il_next;
    state[VCAP] = vcap_next;
    state[SW] = v;
  endtask

  // Operating point, set on load or clear. The stage's inputs hold while it runs.
  always_ff @(posedge clk) begin
    real step_time, off_time;
    int count;
    if (load || clear) begin
      count = int'(code[0]) + 2 * int'(code[1]) + 4 * int'(code[2]);
      units <= count;
      r_p <= rp_route + rp_unit / real'((count > 0) ? count : 1);
      r_n <= rn_route + rn_unit / real'((count > 0) ? count : 1);
      q_avin <= q_base + real'(count) * q_unit;
      q_vddl <= q_logic_base + real'(count) * q_logic_unit;
      step_time = period / real'(steps_per_period);
      dt <= step_time;
      filter_step(step_time, full_step);

      // Edge times within the period
      off_time = duty * period;
      pmos_off <= off_time;
      nmos_on <= off_time + edge_p + dead_fall;
      nmos_off <= period - dead_rise - edge_n;
      pwm_fall_step <= int'($floor(off_time / step_time)) % steps_per_period;
      pwm_rise_step <= int'($floor((period - dead_rise - edge_n) / step_time))
                     % steps_per_period;

      // Saturation currents of the body diodes
      is_p <= diode_current * $exp(-vf_p / diode_slope_p);
      is_n <= diode_current * $exp(-vf_n / diode_slope_n);
    end
  end

  assign done = (period_count >= periods);

  always_ff @(posedge clk) begin
    real t0, t1, start, swap;
    real corners [7];
    real state [3];
    real sums [SUMS];
    real part [6];
    logic failed;

    if (load) begin
      il <= il_start;
      vcap <= vcap_start;
      sw <= sw_start;
      step <= 0;
      fault <= 1'b0;
    end

    if (load || clear) begin
      period_count <= 0;
      e_pvin <= 0.0;
      e_avin <= 0.0;
      e_vddl <= 0.0;
      e_load <= 0.0;
      e_conduction <= 0.0;
      e_diode <= 0.0;
      e_node <= 0.0;
      e_overlap <= 0.0;
      vout_time <= 0.0;
    end else if (!done) begin
      t0 = real'(step) * dt;
      t1 = t0 + dt;
      state[IL] = il;
      state[VCAP] = vcap;
      state[SW] = sw;
      for (int k = 0; k < SUMS; k++)
        sums[k] = 0.0;
      failed = 1'b0;

      // A step that holds a corner of either conductance ramp is split there, so that a
      // switch never conducts for part of a step in which the other one is on as well.
      corners = '{edge_p, pmos_off, pmos_off + edge_p, nmos_on, nmos_on + edge_n, nmos_off,
                  nmos_off + edge_n};
      for (int i = 1; i < 7; i++)
        for (int j = i; j > 0 && corners[j] < corners[j - 1]; j--) begin
          swap = corners[j];
          corners[j] = corners[j - 1];
          corners[j - 1] = swap;
        end
      start = t0;
      for (int k = 0; k < 7; k++)
        if (corners[k] > start + SPLIT_MARGIN * dt && corners[k] < t1 - SPLIT_MARGIN * dt) begin
          filter_step(corners[k] - start, part);
          advance(start, corners[k], part, state, sums, failed);
          start = corners[k];
        end
      if (start == t0) begin
        advance(t0, t1, full_step, state, sums, failed);
      end else begin
        filter_step(t1 - start, part);
        advance(start, t1, part, state, sums, failed);
      end

      if (failed)
        fault <= 1'b1;
      e_pvin <= e_pvin + sums[PVIN];
      e_avin <= e_avin + dt * vin * i_bias
              + ((step == pwm_rise_step) ? 0.5 * vin * q_avin : 0.0)
              + ((step == pwm_fall_step) ? 0.5 * vin * q_avin : 0.0);
      e_vddl <= e_vddl + dt * vlogic * i_logic
              + ((step == pwm_rise_step) ? 0.5 * vlogic * q_vddl : 0.0)
              + ((step == pwm_fall_step) ? 0.5 * vlogic * q_vddl : 0.0);
      e_load <= e_load + sums[LOAD];
      e_conduction <= e_conduction + sums[CONDUCTION];
      e_diode <= e_diode + sums[DIODE];
      e_node <= e_node + sums[NODE];
      e_overlap <= e_overlap + sums[OVERLAP];
      vout_time <= vout_time + sums[VOUT_TIME];
      il <= state[IL];
      vcap <= state[VCAP];
      sw <= state[SW];

      if (step == steps_per_period - 1) begin
        step <= 0;
        period_count <= period_count + 1;
      end else begin
        step <= step + 1;
      end
    end
  end

endmodule
