// Real-number switching model of the Tuprise loop
//
// Every block advances one STEP at each rising edge of clock and registers what it hands on, so a signal that
// crosses between blocks arrives one step (25 ps) late. Edges inside a step keep their exact times: crossings are
// interpolated within the step, and the switch node and the array current reach the board as their averages over it.

package tuprise_model;

  localparam real STEP = 25e-12;
  localparam real PERIOD = 20e-9;
  localparam real PI = 3.141592653589793;

  // board (bench/board.sp)
  localparam real INDUCTANCE = 470e-9;
  localparam real INDUCTOR_SERIES = 0.5;
  localparam real INDUCTOR_ACROSS = 3e3;
  localparam real CAPACITANCE = 4.7e-9;
  localparam real CAPACITOR_ESR = 20e-3;
  localparam real LOAD = 50.0;
  localparam real ENVELOPE_SOURCE = 50.0;
  // Each bond wire is its 0.1 ohm alone. Its 1 nH is left out: on LX it only slows the edges, and FB and BB
  // carry no fast current that the loop would see through it.
  localparam real PIN = 0.1;
  localparam real POWER_PINS = PIN / 4;

  // CLK's rising edge crosses VDDA/2 at 2.25 ns, then every PERIOD (bench/step.sp).
  localparam real CLOCK_EDGE = 2.25e-9;

  // Netlist values at tt: rppd and cmim of circuit/compensation.sp, circuit/feedforward.sp and circuit/bangbang.sp,
  // each read from the kit's models in an operating point or a 1 MHz AC analysis. The model scales them by
  // resistor_scale and capacitor_scale.
  localparam real NETWORK_R1 = 98.829e3;         // R1 and RB alike
  localparam real NETWORK_R2 = 21.0345e3;
  localparam real NETWORK_R3 = 1.31867e3;
  localparam real NETWORK_C1 = 2 * 3.86385e-12;  // two in parallel
  localparam real NETWORK_C2 = 79.566e-15;
  localparam real NETWORK_C3 = 889.62e-15;
  localparam real DIVIDER_TOP = 57.6966e3;
  localparam real DIVIDER_BOTTOM = 38.4792e3;
  localparam real LEAD = 1.28363e-12;
  localparam real DERIVATIVE_R = 12.8388e3;
  localparam real DERIVATIVE_C = 964.18e-15;
  localparam real DERIVATIVE_FILTER = 483.48e-15;
  localparam real REFERENCE_R = 5.00283e3;
  localparam real REFERENCE_C = 6.00147e-12;
  localparam real BANGBANG_DIVIDER = 2 * 19.9128e3;
  // wire loads of circuit/modulator.sp, metal and not scaled
  localparam real WIRE_FF = 10e-15;
  localparam real WIRE_FD = 10e-15;

  import "DPI-C" function real corner(input string name);

  function automatic real clip(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Time since the last CLK edge crossed VDDA/2.
  function automatic real clock_phase(input real time_now);
    real since;
    since = time_now - CLOCK_EDGE;
    return since - PERIOD * $floor(since / PERIOD);
  endfunction

  // The ramp's shape, with its times after CLK crosses VDDA/2. It rises from the bottom at end_at, passes high at
  // peak_at near the next edge and keeps its slope until the reset pulls it to the bottom in fall from fall_start.
  typedef struct {
    real low, high, peak_at, fall_start, fall, end_at, slope;
  } ramp_t;

  function automatic ramp_t ramp_shape();
    ramp_t ramp;
    ramp.low = corner("ramp_low");
    ramp.high = corner("ramp_high");
    ramp.peak_at = corner("ramp_peak_at");
    ramp.fall_start = corner("reset_fall_start");
    ramp.fall = corner("reset_fall");
    ramp.end_at = corner("reset_end");
    ramp.slope = (ramp.high - ramp.low) / (PERIOD + ramp.peak_at - ramp.end_at);
    return ramp;
  endfunction

  function automatic real ramp_at(input real time_now, input ramp_t ramp);
    real phase;
    phase = clock_phase(time_now);
    if (phase < ramp.fall_start)
      return ramp.high + ramp.slope * (phase - ramp.peak_at);
    if (phase < ramp.fall_start + ramp.fall)
      return ramp.low + (ramp.high + ramp.slope * (ramp.fall_start - ramp.peak_at) - ramp.low)
                        * (1 - (phase - ramp.fall_start) / ramp.fall);
    if (phase < ramp.end_at)
      return ramp.low;
    return ramp.low + ramp.slope * (phase - ramp.end_at);
  endfunction

  // Linear crossing time within the last step, from the values at its start and end.
  function automatic real crossing(input real time_now, input real was, input real is, input real level);
    return time_now - STEP + STEP * (level - was) / (is - was);
  endfunction

  localparam int NETWORK_STATES = 9;
  typedef real network_vector_t[NETWORK_STATES];
  typedef real network_matrix_t[NETWORK_STATES][NETWORK_STATES];

  // Gauss-Jordan with partial pivoting
  function automatic network_matrix_t invert(input network_matrix_t a);
    network_matrix_t inverse;
    real pivot, factor, swap;
    int best;
    for (int i = 0; i < NETWORK_STATES; i++)
      for (int j = 0; j < NETWORK_STATES; j++)
        inverse[i][j] = i == j ? 1.0 : 0.0;
    for (int column = 0; column < NETWORK_STATES; column++) begin
      best = column;
      for (int row = column + 1; row < NETWORK_STATES; row++)
        if (magnitude(a[row][column]) > magnitude(a[best][column])) best = row;
      for (int j = 0; j < NETWORK_STATES; j++) begin
        swap = a[column][j]; a[column][j] = a[best][j]; a[best][j] = swap;
        swap = inverse[column][j]; inverse[column][j] = inverse[best][j]; inverse[best][j] = swap;
      end
      pivot = a[column][column];
      for (int j = 0; j < NETWORK_STATES; j++) begin
        a[column][j] = a[column][j] / pivot;
        inverse[column][j] = inverse[column][j] / pivot;
      end
      for (int row = 0; row < NETWORK_STATES; row++)
        if (row != column) begin
          factor = a[row][column];
          for (int j = 0; j < NETWORK_STATES; j++) begin
            a[row][j] = a[row][j] - factor * a[column][j];
            inverse[row][j] = inverse[row][j] - factor * inverse[column][j];
          end
        end
    end
    return inverse;
  endfunction

  // A short queue of timed edges of one signal, oldest first
  localparam int EDGES = 16;
  typedef struct {
    real at[EDGES];
    logic level[EDGES];
    int count;
    logic first_level;  // the level before the oldest edge
  } edges_t;

  function automatic logic level_at(input edges_t edges, input real time_at);
    logic level;
    level = edges.first_level;
    for (int i = 0; i < edges.count; i++)
      if (edges.at[i] <= time_at) level = edges.level[i];
    return level;
  endfunction

  // An edge that comes no later than the last one cancels it, as a pulse too short to pass.
  function automatic edges_t push_edge(input edges_t edges, input real at, input logic level);
    edges_t result;
    result = edges;
    if (result.count > 0 && at <= result.at[result.count - 1]) begin
      result.count = result.count - 1;
      return result;
    end
    if (result.count == EDGES) begin
      result.first_level = result.level[0];
      for (int i = 1; i < EDGES; i++) begin
        result.at[i - 1] = result.at[i];
        result.level[i - 1] = result.level[i];
      end
      result.count = EDGES - 1;
    end
    result.at[result.count] = at;
    result.level[result.count] = level;
    result.count = result.count + 1;
    return result;
  endfunction

  // Edges older than this time are folded into the level before them.
  function automatic edges_t forget_before(input edges_t edges, input real time_at);
    edges_t result;
    int keep;
    result = edges;
    keep = 0;
    while (keep < result.count && result.at[keep] < time_at) keep++;
    if (keep > 0) begin
      result.first_level = result.level[keep - 1];
      for (int i = keep; i < result.count; i++) begin
        result.at[i - keep] = result.at[i];
        result.level[i - keep] = result.level[i];
      end
      result.count = result.count - keep;
    end
    return result;
  endfunction

  function automatic edges_t no_edges(input logic level);
    edges_t result;
    for (int i = 0; i < EDGES; i++) begin
      result.at[i] = 0.0;
      result.level[i] = 1'b0;
    end
    result.count = 0;
    result.first_level = level;
    return result;
  endfunction

endpackage


// Balanced type-III networks around the OTA, the envelope feedforward and the output's high-pass. VC, the OTA's
// output, is held over each step.
module control_network import tuprise_model::*; (
  input  logic clock,
  input  logic reset,
  input  real  fb,
  input  real  env,
  input  real  control,
  input  real  settled_control,
  output real  feedforward,
  output real  derivative,
  output real  env_load,
  output real  fb_load,
  output real  inn,
  output real  inp
);
  real r1, r2, r3, c1, c2, c3, top, bottom, lead, rd, cd, cf, rref, cref, bias, reference;

  // States: on the FB side the voltages across C1, C2 and C3; on the envelope side C1's node, INP and the voltage
  // across C3; the feedforward node's and FD's charges less their inputs' share; REFERENCE.
  localparam int C1F = 0, C2F = 1, C3F = 2, C1E = 3, INP = 4, C3E = 5, FF_CHARGE = 6, FD_CHARGE = 7, REFERENCE = 8;
  network_vector_t state;
  network_matrix_t backward;
  real previous_fb, previous_env;

  function automatic real ff_of(input network_vector_t x, input real env_now);
    return (x[FF_CHARGE] + lead * env_now) / (lead + WIRE_FF);
  endfunction

  function automatic real fd_of(input network_vector_t x, input real fb_now);
    return (x[FD_CHARGE] + cd * fb_now) / (cd + cf + WIRE_FD);
  endfunction

  function automatic network_vector_t slope(input network_vector_t x, input real fb_now, input real env_now,
                                            input real vc);
    network_vector_t dx;
    real inverting, i1, i2, i3, ib, j1, j2, j3, jb, ff, fd;
    inverting = vc + x[C2F];
    i1 = (fb_now - inverting) / r1;
    i2 = (inverting - vc - x[C1F]) / r2;
    i3 = (fb_now - inverting - x[C3F]) / r3;
    ib = inverting / r1;
    dx[C1F] = i2 / c1;
    dx[C2F] = (i1 + i3 - ib - i2) / c2;
    dx[C3F] = i3 / c3;
    j1 = (env_now - x[INP]) / r1;
    j2 = (x[INP] - x[C1E]) / r2;
    j3 = (env_now - x[INP] - x[C3E]) / r3;
    jb = x[INP] / r1;
    dx[C1E] = j2 / c1;
    dx[INP] = (j1 + j3 - jb - j2) / c2;
    dx[C3E] = j3 / c3;
    ff = ff_of(x, env_now);
    dx[FF_CHARGE] = (env_now - ff) / top - ff / bottom;
    fd = fd_of(x, fb_now);
    dx[FD_CHARGE] = bias - (fd - x[REFERENCE]) / rd;
    dx[REFERENCE] = ((fd - x[REFERENCE]) / rd - x[REFERENCE] / rref) / cref;
    return dx;
  endfunction

  initial begin
    network_vector_t zero, constant, column;
    network_matrix_t implicit;
    real resistor_scale, capacitor_scale;
    resistor_scale = corner("resistor_scale");
    capacitor_scale = corner("capacitor_scale");
    r1 = NETWORK_R1 * resistor_scale;
    r2 = NETWORK_R2 * resistor_scale;
    r3 = NETWORK_R3 * resistor_scale;
    c1 = NETWORK_C1 * capacitor_scale;
    c2 = NETWORK_C2 * capacitor_scale;
    c3 = NETWORK_C3 * capacitor_scale;
    top = DIVIDER_TOP * resistor_scale;
    bottom = DIVIDER_BOTTOM * resistor_scale;
    lead = LEAD * capacitor_scale;
    rd = DERIVATIVE_R * resistor_scale;
    cd = DERIVATIVE_C * capacitor_scale;
    cf = DERIVATIVE_FILTER * capacitor_scale;
    rref = REFERENCE_R * resistor_scale;
    cref = REFERENCE_C * capacitor_scale;
    reference = corner("derivative_reference");
    bias = reference / (rd + rref);

    // The trapezoidal step solves with I - STEP A / 2, whose inverse is kept.
    for (int i = 0; i < NETWORK_STATES; i++) zero[i] = 0.0;
    constant = slope(zero, 0.0, 0.0, 0.0);
    for (int j = 0; j < NETWORK_STATES; j++) begin
      network_vector_t unit;
      unit = zero;
      unit[j] = 1.0;
      column = slope(unit, 0.0, 0.0, 0.0);
      for (int i = 0; i < NETWORK_STATES; i++)
        implicit[i][j] = (i == j ? 1.0 : 0.0) - STEP / 2 * (column[i] - constant[i]);
    end
    backward = invert(implicit);
  end

  always_ff @(posedge clock) begin
    if (reset) begin
      real ff, half;
      // settled, with no current in R2 or R3 and FB at the envelope
      half = env / 2;
      ff = env * bottom / (top + bottom);
      state[C1F] <= half - settled_control;
      state[C2F] <= half - settled_control;
      state[C3F] <= env - half;
      state[C1E] <= half;
      state[INP] <= half;
      state[C3E] <= env - half;
      state[FF_CHARGE] <= (lead + WIRE_FF) * ff - lead * env;
      state[FD_CHARGE] <= (cd + cf + WIRE_FD) * reference - cd * env;
      state[REFERENCE] <= bias * rref;
      previous_fb <= env;
      previous_env <= env;
    end else begin
      network_vector_t at_start, at_end, zero, driven, stepped;
      for (int i = 0; i < NETWORK_STATES; i++) zero[i] = 0.0;
      at_start = slope(state, previous_fb, previous_env, control);
      at_end = slope(zero, fb, env, control);
      for (int i = 0; i < NETWORK_STATES; i++)
        driven[i] = state[i] + STEP / 2 * (at_start[i] + at_end[i]);
      for (int i = 0; i < NETWORK_STATES; i++) begin
        stepped[i] = 0.0;
        for (int j = 0; j < NETWORK_STATES; j++)
          stepped[i] = stepped[i] + backward[i][j] * driven[j];
      end
      state <= stepped;
      previous_fb <= fb;
      previous_env <= env;
    end
  end

  // Pin currents. What the envelope pushes into the feedforward divider leaves through its lower resistor, its
  // 10 fF wire load aside. FB's share through CD is left out: it drops microvolts across FB's 0.1 ohm.
  always_comb begin
    inn = control + state[C2F];
    inp = state[INP];
    feedforward = ff_of(state, previous_env);
    derivative = fd_of(state, previous_fb);
    env_load = (previous_env - state[INP]) / r1 + (previous_env - state[INP] - state[C3E]) / r3
               + feedforward / bottom;
    fb_load = (previous_fb - inn) / r1 + (previous_fb - inn - state[C3F]) / r3;
  end

endmodule


// The OTA: a first stage of one pole with its DC gain and gain-bandwidth product, then the Miller zero and the
// output pole, then the output stage's limits.
//
// The first stage slews at most ota_slew, and past a limit it runs on by at most the over-range before it
// saturates, so VC leaves a limit only once the first stage is back. Within a knee of each limit the output stage
// compresses, as its device leaves saturation, so VC approaches the limit and leaves it along an exponential.
module ota import tuprise_model::*; (
  input  logic clock,
  input  logic reset,
  input  real  inp,
  input  real  inn,
  input  real  settled_control,
  output real  control
);
  real gain, first_decay, output_decay, lead, slew, low, high, floor, ceiling, knee_low, knee_high;
  real first, lagged;

  // the output stage's compression near its limits
  function automatic real output_stage(input real drive);
    if (drive < low + knee_low)
      return low + knee_low * $exp((drive - low - knee_low) / knee_low);
    if (drive > high - knee_high)
      return high - knee_high * $exp((high - knee_high - drive) / knee_high);
    return drive;
  endfunction

  initial begin
    gain = corner("ota_gain");
    first_decay = $exp(-2 * PI * corner("ota_unity") / gain * STEP);
    output_decay = $exp(-2 * PI * corner("ota_pole") * STEP);
    lead = corner("ota_pole") / corner("ota_zero");
    slew = corner("ota_slew");
    low = corner("control_low");
    high = corner("control_high");
    floor = low - corner("ota_overrange_low");
    ceiling = high + corner("ota_overrange_high");
    knee_low = corner("control_knee_low");
    knee_high = corner("control_knee_high");
  end

  // The zero and the output pole act as lagged + lead (first - lagged), where lagged follows first through the
  // output pole.
  always_ff @(posedge clock) begin
    if (reset) begin
      first <= settled_control;
      lagged <= settled_control;
    end else begin
      real first_next, lagged_next;
      first_next = gain * (inp - inn) + (first - gain * (inp - inn)) * first_decay;
      first_next = clip(first + clip(first_next - first, -slew * STEP, slew * STEP), floor, ceiling);
      lagged_next = first_next + (lagged - first_next) * output_decay;
      first <= first_next;
      lagged <= lagged_next;
    end
  end

  assign control = output_stage(lagged + lead * (first - lagged));

endmodule


// PWM comparator: the ramp pair VC against RAMP and the feedforward pair FF against FD
//
// Both pairs sum into a preamp of one pole, which a Schmitt trigger follows after a fixed delay for each direction.
// Referred to the ramp pair's input, the preamp is driven by the pairs' sum less its offset, and the trigger
// switches where the preamp passes half its hysteresis. The ramp pair saturates beyond preamp_limit, while the
// degenerated feedforward pair stays linear over the envelope's whole range. Narrow pulses then shrink and
// vanish at low duty as on transistors, where an ideal comparator would pass them, and PWM rises sooner after the
// reset as the threshold rises, since the preamp starts from a smaller drive and swings to a larger one.
module pwm_comparator import tuprise_model::*; (
  input  logic clock,
  input  logic reset,
  input  real  time_now,
  input  real  control,
  input  real  feedforward,
  input  real  derivative,
  output logic pwm_edge,
  output real  pwm_edge_at,
  output logic pwm_edge_level
);
  ramp_t ramp;
  real pair_ratio, offset, hysteresis, preamp_time, limit, delay_rise, delay_fall, decay;
  real previous_drive, preamp;
  logic decision;
  edges_t pending;

  initial begin
    ramp = ramp_shape();
    pair_ratio = corner("pair_ratio");
    offset = corner("comparator_offset");
    hysteresis = corner("comparator_hysteresis");
    preamp_time = corner("preamp_time");
    limit = corner("preamp_limit");
    delay_rise = corner("trigger_delay_rise");
    delay_fall = corner("trigger_delay_fall");
    decay = $exp(-STEP / preamp_time);
  end

  always_ff @(posedge clock) begin
    if (reset) begin
      previous_drive <= -limit;
      preamp <= -limit;
      decision <= 1'b0;
      pending <= no_edges(1'b0);
      pwm_edge <= 1'b0;
      pwm_edge_at <= 0.0;
      pwm_edge_level <= 1'b0;
    end else begin
      real drive, next, threshold;
      edges_t queue;
      drive = clip(control - ramp_at(time_now, ramp), -limit, limit) + pair_ratio * (feedforward - derivative)
              - offset;
      // exact for a drive that moves linearly over the step
      next = drive + (preamp - previous_drive) * decay - (drive - previous_drive) * preamp_time / STEP * (1 - decay);
      queue = pending;
      threshold = decision ? -hysteresis / 2 : hysteresis / 2;
      if (decision ? next < threshold : next > threshold) begin
        queue = push_edge(queue, crossing(time_now, preamp, next, threshold) + (decision ? delay_fall : delay_rise),
                          !decision);
        decision <= !decision;
      end
      // one edge a step leaves, once due
      if (queue.count > 0 && queue.at[0] < time_now + STEP) begin
        pwm_edge <= 1'b1;
        pwm_edge_at <= queue.at[0];
        pwm_edge_level <= queue.level[0];
        queue = forget_before(queue, queue.at[0] + STEP * 1e-6);
      end else
        pwm_edge <= 1'b0;
      pending <= queue;
      previous_drive <= drive;
      preamp <= next;
    end
  end
endmodule


// Dead-time generator, drivers and switches, to the switch node's Thevenin source over the coming step
//
// Each switch's request waits for PWM and for the other switch's gate, so the PMOS is on while PWM delayed by
// driver_delay_rise and by driver_delay_fall are both high, and the NMOS while PWM delayed by driver_delay_rise
// less dead_time_rise and by driver_delay_fall plus dead_time_fall are both low. With the inductor current
// flowing out of LX, LX falls as the PMOS lets go and rises as the PMOS closes, which is where the driver bench
// reads its delays. A pulse shorter than the gap between two delays never reaches its switch.
module power_stage import tuprise_model::*; (
  input  logic clock,
  input  logic reset,
  input  real  time_now,
  input  logic pwm_edge,
  input  real  pwm_edge_at,
  input  logic pwm_edge_level,
  input  real  inductor_current,
  output real  source,
  output real  source_resistance,
  output real  switch_node
);
  real supply, high_on, high_off, low_off, low_on, high_resistance, low_resistance, clamp;
  edges_t pwm;

  initial begin
    supply = corner("supply");
    high_on = corner("driver_delay_rise");
    high_off = corner("driver_delay_fall");
    low_off = high_on - corner("dead_time_rise");
    low_on = high_off + corner("dead_time_fall");
    high_resistance = corner("pmos_resistance") + POWER_PINS;
    low_resistance = corner("nmos_resistance") + POWER_PINS;
    clamp = corner("clamp_drop");
  end

  always_ff @(posedge clock) begin
    if (reset) begin
      pwm <= no_edges(1'b0);
      source <= 0.0;
      source_resistance <= low_resistance;
      switch_node <= 0.0;
    end else begin
      edges_t history;
      real breaks[4 * EDGES + 2];
      real delays[4];
      real start, stop, swap, middle, width, voltage, resistance, total_voltage, total_resistance;
      int count;
      logic high, low;
      history = pwm;
      if (pwm_edge) history = push_edge(history, pwm_edge_at, pwm_edge_level);
      start = time_now + STEP;
      stop = time_now + 2 * STEP;
      delays[0] = high_on;
      delays[1] = high_off;
      delays[2] = low_off;
      delays[3] = low_on;
      count = 0;
      breaks[0] = start;
      count = 1;
      for (int i = 0; i < history.count; i++)
        for (int k = 0; k < 4; k++)
          if (history.at[i] + delays[k] > start && history.at[i] + delays[k] < stop)
          begin
            breaks[count] = history.at[i] + delays[k];
            count = count + 1;
          end
      breaks[count] = stop;
      count = count + 1;
      for (int i = 1; i < count; i++)
        for (int j = i; j > 0 && breaks[j] < breaks[j - 1]; j--) begin
          swap = breaks[j]; breaks[j] = breaks[j - 1]; breaks[j - 1] = swap;
        end
      total_voltage = 0.0;
      total_resistance = 0.0;
      for (int i = 0; i + 1 < count; i++) begin
        middle = (breaks[i] + breaks[i + 1]) / 2;
        width = (breaks[i + 1] - breaks[i]) / STEP;
        high = level_at(history, middle - high_on) && level_at(history, middle - high_off);
        low = !level_at(history, middle - low_off) && !level_at(history, middle - low_on);
        if (high && low) begin
          resistance = high_resistance * low_resistance / (high_resistance + low_resistance);
          voltage = supply * low_resistance / (high_resistance + low_resistance);
        end else if (high) begin
          resistance = high_resistance;
          voltage = supply;
        end else if (low) begin
          resistance = low_resistance;
          voltage = 0.0;
        end else begin
          // dead time: the clamp carries the inductor current
          resistance = 0.0;
          voltage = inductor_current >= 0.0 ? -clamp : supply + clamp;
        end
        total_voltage = total_voltage + width * voltage;
        total_resistance = total_resistance + width * resistance;
      end
      source <= total_voltage;
      source_resistance <= total_resistance;
      switch_node <= total_voltage - total_resistance * inductor_current;
      pwm <= forget_before(history, time_now - 2 * (high_on + low_on) - PERIOD);
    end
  end
endmodule


// Bang-bang source: ENV against FB with its offset, hysteresis, delay and hand-over hold-off
module bangbang import tuprise_model::*; (
  input  logic clock,
  input  logic reset,
  input  real  time_now,
  input  real  env,
  input  real  fb,
  input  logic enable,
  output real  array_current
);
  real offset, hysteresis, delay, current, hold_off, hold_lift;
  real previous_gap, hold_until;
  logic decision;
  edges_t array;

  initial begin
    offset = corner("bangbang_offset");
    hysteresis = corner("bangbang_hysteresis");
    delay = corner("bangbang_delay");
    current = corner("bangbang_current");
    hold_off = corner("bangbang_hold_off");
    hold_lift = corner("bangbang_hold_lift");
  end

  always_ff @(posedge clock) begin
    if (reset) begin
      previous_gap <= 0.0;
      hold_until <= -1.0;
      decision <= 1'b0;
      array <= no_edges(1'b0);
      array_current <= 0.0;
    end else begin
      edges_t queue;
      real gap, trip, release_at, start, stop, on_time, hold;
      queue = array;
      hold = hold_until;
      gap = env - fb;
      trip = offset + (time_now < hold ? hold_lift : 0.0);
      release_at = offset - hysteresis;
      if (!decision && gap > trip) begin
        queue = push_edge(queue, crossing(time_now, previous_gap, gap, trip) + delay, 1'b1);
        decision <= 1'b1;
      end else if (decision && gap < release_at) begin
        queue = push_edge(queue, crossing(time_now, previous_gap, gap, release_at) + delay, 1'b0);
        decision <= 1'b0;
      end
      // array current over the coming step, and the hold-off from each turn-off of a driven array
      start = time_now + STEP;
      stop = time_now + 2 * STEP;
      on_time = 0.0;
      if (queue.first_level) on_time = STEP;
      for (int i = 0; i < queue.count; i++)
        if (queue.at[i] < stop) begin
          on_time = on_time + (queue.level[i] ? 1.0 : -1.0) * (stop - (queue.at[i] > start ? queue.at[i] : start));
          if (!queue.level[i] && enable) hold = queue.at[i] + hold_off;
        end
      array_current <= enable ? current * on_time / STEP : 0.0;
      hold_until <= hold;
      array <= forget_before(queue, stop);
      previous_gap <= gap;
    end
  end
endmodule


// Board: LX pin, inductor, output capacitor and load, with the array current into the output
module board import tuprise_model::*; (
  input  logic clock,
  input  logic reset,
  input  real  env,
  input  real  source,
  input  real  source_resistance,
  input  real  array_current,
  input  real  injection,
  input  real  fb_load,
  output real  output_voltage,
  output real  inductor_current,
  output real  fb
);
  real capacitor;

  // the output node, from the states and the switch node's source through the LX pin
  function automatic real output_of(input real current, input real capacitor_now, input real bang);
    real pin, across, esr, load;
    pin = 1.0 / (source_resistance + PIN);
    across = 1.0 / INDUCTOR_ACROSS;
    esr = 1.0 / CAPACITOR_ESR;
    load = 1.0 / LOAD;
    return (current + bang + capacitor_now * esr + across * (source * pin - current) / (pin + across))
           / (load + esr + across - across * across / (pin + across));
  endfunction

  function automatic real inductor_slope(input real current, input real capacitor_now, input real bang);
    real out, pin, across, lx;
    out = output_of(current, capacitor_now, bang);
    pin = 1.0 / (source_resistance + PIN);
    across = 1.0 / INDUCTOR_ACROSS;
    lx = (source * pin - current + out * across) / (pin + across);
    return (lx - out - INDUCTOR_SERIES * current) / INDUCTANCE;
  endfunction

  function automatic real capacitor_slope(input real current, input real capacitor_now, input real bang);
    return (output_of(current, capacitor_now, bang) - capacitor_now) / (CAPACITOR_ESR * CAPACITANCE);
  endfunction

  always_ff @(posedge clock) begin
    if (reset) begin
      inductor_current <= env / LOAD;
      capacitor <= env;
      output_voltage <= env;
      fb <= env;
    end else begin
      real a11, a12, a21, a22, b1, b2, m11, m12, m21, m22, r1, r2, determinant, current, charged;
      // trapezoidal step of the two states, whose slopes are linear in them over the step
      b1 = inductor_slope(0.0, 0.0, array_current);
      b2 = capacitor_slope(0.0, 0.0, array_current);
      a11 = inductor_slope(1.0, 0.0, array_current) - b1;
      a21 = capacitor_slope(1.0, 0.0, array_current) - b2;
      a12 = inductor_slope(0.0, 1.0, array_current) - b1;
      a22 = capacitor_slope(0.0, 1.0, array_current) - b2;
      m11 = 1.0 - STEP / 2 * a11;
      m12 = -STEP / 2 * a12;
      m21 = -STEP / 2 * a21;
      m22 = 1.0 - STEP / 2 * a22;
      r1 = inductor_current + STEP / 2 * (a11 * inductor_current + a12 * capacitor) + STEP * b1;
      r2 = capacitor + STEP / 2 * (a21 * inductor_current + a22 * capacitor) + STEP * b2;
      determinant = m11 * m22 - m12 * m21;
      current = (r1 * m22 - m12 * r2) / determinant;
      charged = (m11 * r2 - m21 * r1) / determinant;
      inductor_current <= current;
      capacitor <= charged;
      output_voltage <= output_of(current, charged, array_current);
      fb <= output_of(current, charged, array_current) + injection - PIN * fb_load;
    end
  end
endmodule


// The whole loop with its board
module modulator import tuprise_model::*; (
  input  logic clock,
  input  logic reset,
  input  real  start_time,
  input  real  envelope,
  input  logic bangbang_enable,
  input  real  injection,
  output real  time_now,
  output real  output_voltage,
  output real  switch_node,
  output real  inductor_current,
  output real  array_current,
  output real  control,
  output real  fb,
  output real  env_pin,
  output real  feedforward,
  output real  derivative,
  output real  inn,
  output real  inp
);
  longint steps;
  real settled_control, env_load, fb_load, source, source_resistance, array_next;
  logic pwm_edge, pwm_edge_level;
  real pwm_edge_at;

  assign time_now = start_time + steps * STEP;

  real divider;

  initial divider = BANGBANG_DIVIDER * corner("resistor_scale");

  // VC for the duty that holds the output at the envelope, so that the loop starts near its settled state
  function automatic real settled_vc(input real level);
    real current, high, low, dead, duty, rise, fall_crossing, ramp, ff;
    current = level / LOAD;
    high = corner("pmos_resistance") + POWER_PINS;
    low = corner("nmos_resistance") + POWER_PINS;
    dead = (corner("dead_time_rise") + corner("dead_time_fall")) / PERIOD;
    duty = (level + current * (INDUCTOR_SERIES + PIN) + (1 - dead) * current * low + dead * corner("clamp_drop"))
           / (corner("supply") - current * high + current * low);
    rise = corner("reset_fall_start") + corner("reset_fall") / 2 + corner("preamp_time")
           + corner("trigger_delay_rise");
    fall_crossing = rise + duty * PERIOD + corner("driver_delay_rise") - corner("driver_delay_fall")
                    - corner("preamp_time") - corner("trigger_delay_fall");
    ramp = ramp_at(CLOCK_EDGE + fall_crossing, ramp_shape());
    ff = level * DIVIDER_BOTTOM / (DIVIDER_TOP + DIVIDER_BOTTOM);
    return clip(ramp - corner("pair_ratio") * (ff - corner("derivative_reference")),
                corner("control_low"), corner("control_high"));
  endfunction

  // ENV through the DAC's 50 ohm and its pin, into the networks and the bang-bang divider. Reset lasts two
  // clocks, the first of which settles VC's starting value.
  always_ff @(posedge clock) begin
    if (reset) begin
      steps <= 0;
      env_pin <= envelope;
      settled_control <= settled_vc(envelope);
    end else begin
      steps <= steps + 1;
      env_pin <= envelope - (ENVELOPE_SOURCE + PIN) * (env_load + env_pin / divider);
    end
  end

  control_network network (
    .clock, .reset, .fb, .env(env_pin), .control, .settled_control, .feedforward, .derivative, .env_load,
    .fb_load, .inn, .inp);

  ota amplifier (.clock, .reset, .inp, .inn, .settled_control, .control);

  pwm_comparator comparator (
    .clock, .reset, .time_now, .control, .feedforward, .derivative, .pwm_edge, .pwm_edge_at, .pwm_edge_level);

  power_stage switches (
    .clock, .reset, .time_now, .pwm_edge, .pwm_edge_at, .pwm_edge_level, .inductor_current, .source,
    .source_resistance, .switch_node);

  bangbang assist (
    .clock, .reset, .time_now, .env(env_pin), .fb, .enable(bangbang_enable), .array_current(array_next));

  board output_filter (
    .clock, .reset, .env(envelope), .source, .source_resistance, .array_current(array_next), .injection,
    .fb_load(fb_load + fb / divider), .output_voltage, .inductor_current,
    .fb);

  assign array_current = array_next;

endmodule
