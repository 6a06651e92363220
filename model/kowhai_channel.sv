// Real-number model of the kowhai-drive channel.
`timescale 1ns / 1ps

module kowhai_channel #(
    parameter real tstep = 1e-9,       // s advanced at each rising clock edge
    parameter int  substeps = 8,       // fewest RK4 steps per clock period

    // DEFAULT SET
    // Typical corner (model_check at tt, 1.8 V), tables reduced to their mid-range entries.
    // A corner's full set is the kowhai_params.svh that model_check writes.
    parameter real rs = 100.0,          // ohm, source impedance, 100 ohm in the benches

    // normal mode, kowhai_rc alone at vdd/2 with narrow low
    parameter real r1 = 2804.4,         // ohm, at DC
    parameter real r2 = 2804.4,         // ohm, at DC
    parameter real c1 = 16.053e-12,     // F, at 1 MHz
    parameter real c2 = 8.103e-12,      // F, at 1 MHz
    parameter real cmid = 0.211e-12,    // F, shunt on mid
    parameter real cout = 0.078e-12,    // F, shunt on out

    // narrow mode, kowhai_rc alone at vdd/2 with narrow high
    parameter real r1_narrow = 2804.4,
    parameter real r2_narrow = 2804.4,
    parameter real c1_narrow = 15.947e-12,
    parameter real c2_narrow = 8.362e-12,
    parameter real cmid_narrow = 0.022e-12,
    parameter real cout_narrow = 0.861e-12,
    parameter real c1n = 16.159e-12,    // F, bank on mid, in series with rs1 to out
    parameter real rs1 = 47.1,          // ohm, S1
    parameter real c2n = 7.698e-12,     // F, bank on inp, in series with rs2 to vss
    parameter real rs2 = 101.4,         // ohm, S2

    // Closed-loop output impedance of the follower into 3 pF,
    // (zout_num1 s + zout_num0) / (s^2 + zout_den1 s + zout_den0), fitted over 30 to 50 MHz
    parameter real zout_num1 = 1.572e11,
    parameter real zout_num0 = 4.488e17,
    parameter real zout_den1 = 1.045e9,
    parameter real zout_den0 = 8.770e17,

    parameter real slew_rise = 272.6e6, // V/s, follower step, steepest rising slope
    parameter real slew_fall = 507.5e6, // V/s, follower step, steepest falling slope
    parameter real vout_min = 0.0039,   // V, follower with its input at 0 V
    parameter real vout_max = 1.7984,   // V, follower with its input at vdd
    parameter int  table_points = 2,    // entries used in each table, 2 to 64
    parameter real table_first = 0.2,   // V of vinp at entry 0
    parameter real table_step = 1.4,    // V between entries
    parameter real wu [64] = '{default: 4.660e8},   // rad/s, loop into 3 pF, 1 MHz gain and PM
    parameter real wp2 [64] = '{default: 1.306e9},  // rad/s, loop into 3 pF, 1 MHz gain and PM
    parameter real cin [64] = '{default: 59.9e-15}, // F, follower inp admittance at 1 MHz
    parameter real vos [64] = '{default: -0.40e-3}, // V, follower DC sweep, vout - vin
    // s, follower error per unit input slope beyond the loop's, rising and falling, on a tone;
    // none by default
    parameter real lag_rise [64] = '{default: 0.0},
    parameter real lag_fall [64] = '{default: 0.0}
) (
    input  logic clk,
    input  real  vin,
    input  logic narrow,
    output real  vout
);

  localparam real STABLE_STEP = 2.0;  // rate times sub-step, inside RK4's real-axis limit of 2.78
  localparam int  MOST_SUBSTEPS = 100000;

  typedef struct {
    real vmid;
    real vinp;
    real x;
    real vf;    // follower output before the output impedance
    real z1;    // drop across the output impedance
    real z2;
    real q1;    // across C1n, mid side positive
    real q2;    // across C2n, inp side positive
  } channel_state;

  typedef struct {
    real r1;
    real r2;
    real c1;
    real c2;
    real cmid;
    real cout;
    bit  banks;
  } network;

  typedef struct {
    real wu;
    real wp2;
    real cin;
    real vos;
    real lag_rise;
    real lag_fall;
  } table_values;

  channel_state state;
  real vin_previous;
  bit  narrow_previous;
  bit  running;
  int  steps_per_edge;

  function automatic real clamp(input real value, input real minimum, input real maximum);
    return (value < minimum) ? minimum : (value > maximum) ? maximum : value;
  endfunction

  function automatic network elements(input bit narrow_mode);
    network chosen;
    if (narrow_mode) begin
      chosen.r1 = r1_narrow;
      chosen.r2 = r2_narrow;
      chosen.c1 = c1_narrow;
      chosen.c2 = c2_narrow;
      chosen.cmid = cmid_narrow;
      chosen.cout = cout_narrow;
    end else begin
      chosen.r1 = r1;
      chosen.r2 = r2;
      chosen.c1 = c1;
      chosen.c2 = c2;
      chosen.cmid = cmid;
      chosen.cout = cout;
    end
    chosen.banks = narrow_mode;
    return chosen;
  endfunction

  // STEP BOUND
  // Upper bound on the magnitude of the model's fastest eigenvalue in one mode: the loop, the
  // output impedance and the fastest network node added together.
  function automatic real fastest_rate(input bit narrow_mode);
    network net;
    real loop, output_rate, mid_capacitance, inp_capacitance, node, rate;

    net = elements(narrow_mode);
    loop = 0.0;
    inp_capacitance = net.c2 + cin[0];
    for (int index = 0; index < table_points; index++) begin
      if (wu[index] + wp2[index] > loop) loop = wu[index] + wp2[index];
      if (net.c2 + cin[index] < inp_capacitance) inp_capacitance = net.c2 + cin[index];
    end
    output_rate = zout_den1 + $sqrt(zout_den0);

    mid_capacitance = net.cmid + ((zout_num1 > 0.0)
        ? net.c1 / (1.0 + net.c1 * zout_num1 / (1.0 + net.cout * zout_num1)) : net.c1);
    node = (1.0 / (rs + net.r1) + 1.0 / net.r2 + (net.banks ? 1.0 / rs1 : 0.0)) / mid_capacitance;
    rate = (1.0 / net.r2 + (net.banks ? 1.0 / rs2 : 0.0)) / inp_capacitance;
    if (rate > node) node = rate;
    if (net.banks) begin
      rate = (1.0 / c1n + 1.0 / mid_capacitance) / rs1;
      if (rate > node) node = rate;
      rate = (1.0 / c2n + 1.0 / inp_capacitance) / rs2;
      if (rate > node) node = rate;
    end
    return loop + output_rate + node;
  endfunction

  initial begin
    real rate, needed;

    if (table_points < 2 || table_points > 64)
      $fatal(1, "kowhai_channel: table_points is %0d, outside 2 to 64", table_points);
    if (substeps < 1 || tstep <= 0.0)
      $fatal(1, "kowhai_channel: tstep and substeps must be positive");
    if (rs1 <= 0.0 || rs2 <= 0.0 || c1n <= 0.0 || c2n <= 0.0)
      $fatal(1, "kowhai_channel: the banks need positive rs1, rs2, c1n and c2n");
    if (zout_num1 < 0.0 || zout_num0 < 0.0 || zout_den1 <= 0.0 || zout_den0 <= 0.0)
      $fatal(1, "kowhai_channel: the output impedance's coefficients must be positive");

    // Sub-steps are chosen from the clock so that the step stays inside RK4's stable region at
    // any tstep; the model stops if that would take an unreasonable number of them.
    rate = fastest_rate(1'b0);
    if (fastest_rate(1'b1) > rate) rate = fastest_rate(1'b1);
    needed = $ceil(tstep * rate / STABLE_STEP);
    if (needed > real'(MOST_SUBSTEPS))
      $fatal(1, "kowhai_channel: tstep %g s breaks the step bound, %g s at most with %0d sub-steps",
             tstep, real'(MOST_SUBSTEPS) * STABLE_STEP / rate, MOST_SUBSTEPS);
    steps_per_edge = (int'(needed) > substeps) ? int'(needed) : substeps;
  end

  // CUBIC TABLE LOOKUP
  // Catmull-Rom through the four entries around v. Past an end of the grid the missing
  // entry is the straight-line extension of the last two, which gives the one-sided slope.
  function automatic table_values lookup(input real v);
    table_values at;
    real position, t, t2, t3;
    real weight_below, weight_lower, weight_upper, weight_above;
    bit [5:0] below, lower, upper, above;

    position = (v - table_first) / table_step;
    if (position <= 0.0) begin
      lower = 0;
      t = 0.0;
    end else if (position >= real'(table_points - 1)) begin
      lower = 6'(table_points - 2);
      t = 1.0;
    end else begin
      lower = 6'($rtoi(position));
      t = position - real'(lower);
    end
    upper = lower + 1;

    t2 = t * t;
    t3 = t2 * t;
    weight_below = 0.5 * (-t3 + 2.0 * t2 - t);
    weight_lower = 0.5 * (3.0 * t3 - 5.0 * t2 + 2.0);
    weight_upper = 0.5 * (-3.0 * t3 + 4.0 * t2 + t);
    weight_above = 0.5 * (t3 - t2);

    below = lower - 1;
    if (lower == 0) begin
      weight_lower += 2.0 * weight_below;
      weight_upper -= weight_below;
      weight_below = 0.0;
      below = lower;
    end
    above = upper + 1;
    if (upper == 6'(table_points - 1)) begin
      weight_upper += 2.0 * weight_above;
      weight_lower -= weight_above;
      weight_above = 0.0;
      above = upper;
    end

    at.wu = weight_below * wu[below] + weight_lower * wu[lower]
          + weight_upper * wu[upper] + weight_above * wu[above];
    at.wp2 = weight_below * wp2[below] + weight_lower * wp2[lower]
           + weight_upper * wp2[upper] + weight_above * wp2[above];
    at.cin = weight_below * cin[below] + weight_lower * cin[lower]
           + weight_upper * cin[upper] + weight_above * cin[above];
    at.vos = weight_below * vos[below] + weight_lower * vos[lower]
           + weight_upper * vos[upper] + weight_above * vos[above];
    at.lag_rise = weight_below * lag_rise[below] + weight_lower * lag_rise[lower]
                + weight_upper * lag_rise[upper] + weight_above * lag_rise[above];
    at.lag_fall = weight_below * lag_fall[below] + weight_lower * lag_fall[lower]
                + weight_upper * lag_fall[upper] + weight_above * lag_fall[above];
    return at;
  endfunction

  // DERIVATIVES
  function automatic channel_state derivatives(input real source, input channel_state now,
                                               input network net);
    channel_state slope;
    table_values at;
    real i1, i2, bank1, bank2, x, vout_now, drive, mid_capacitance, determinant;
    real dmid, dout, injected, input_offset;

    // The inner stages of an RK4 step can carry x past its limit, and vout would then
    // settle beyond the limit by about h * dx/dt, so x is held here as well.
    x = clamp(now.x, vout_min, vout_max);

    at = lookup(now.vinp);
    vout_now = now.vf + now.z1;
    i1 = (source - now.vmid) / (rs + net.r1);
    i2 = (now.vmid - now.vinp) / net.r2;
    bank1 = net.banks ? (now.vmid - now.q1 - vout_now) / rs1 : 0.0;
    bank2 = net.banks ? (now.vinp - now.q2) / rs2 : 0.0;

    // The follower's own response and the drop of the current that the network pushes into
    // out add up. That current depends on dvout/dt, so mid and out are solved together.
    // The pair that turns on at a zener edge lags the input, which the follower shows as an offset
    // in proportion to the input's slope, of its own size in each direction.
    slope.vinp = (i2 - bank2) / (net.c2 + at.cin);
    input_offset = at.vos + ((slope.vinp > 0.0) ? at.lag_rise : at.lag_fall) * slope.vinp;
    slope.vf = at.wp2 * (x - now.vf);
    slope.x = clamp(at.wu * (now.vinp + input_offset - now.vf), -slew_fall, slew_rise);
    drive = slope.vf - zout_den1 * now.z1 + now.z2;
    mid_capacitance = net.c1 + net.cmid;
    determinant = mid_capacitance + zout_num1 * (net.c1 * net.cmid + net.cout * net.c1
                                                 + net.cout * net.cmid);
    dout = ((drive + zout_num1 * bank1) * mid_capacitance
            + zout_num1 * net.c1 * (i1 - i2 - bank1)) / determinant;
    dmid = (i1 - i2 - bank1 + net.c1 * dout) / mid_capacitance;
    injected = net.c1 * (dmid - dout) + bank1 - net.cout * dout;

    slope.vmid = dmid;
    slope.z1 = -zout_den1 * now.z1 + now.z2 + zout_num1 * injected;
    slope.z2 = -zout_den0 * now.z1 + zout_num0 * injected;
    slope.q1 = net.banks ? bank1 / c1n : 0.0;
    slope.q2 = net.banks ? bank2 / c2n : 0.0;
    return slope;
  endfunction

  // RK4 STEP
  function automatic channel_state advance(input channel_state now, input channel_state slope,
                                           input real h);
    channel_state later;
    later.vmid = now.vmid + h * slope.vmid;
    later.vinp = now.vinp + h * slope.vinp;
    later.x = now.x + h * slope.x;
    later.vf = now.vf + h * slope.vf;
    later.z1 = now.z1 + h * slope.z1;
    later.z2 = now.z2 + h * slope.z2;
    later.q1 = now.q1 + h * slope.q1;
    later.q2 = now.q2 + h * slope.q2;
    return later;
  endfunction

  // The source moves linearly from source_start to source_end over the step h.
  function automatic channel_state rk4_step(input channel_state now, input real source_start,
                                            input real source_end, input real h,
                                            input network net);
    channel_state k1, k2, k3, k4, later;
    real source_middle;

    source_middle = 0.5 * (source_start + source_end);
    k1 = derivatives(source_start, now, net);
    k2 = derivatives(source_middle, advance(now, k1, 0.5 * h), net);
    k3 = derivatives(source_middle, advance(now, k2, 0.5 * h), net);
    k4 = derivatives(source_end, advance(now, k3, h), net);

    later = advance(now, k1, h / 6.0);
    later = advance(later, k2, h / 3.0);
    later = advance(later, k3, h / 3.0);
    later = advance(later, k4, h / 6.0);

    // x is clamped in its own state, not only where it drives vout, so it cannot wind up
    later.x = clamp(later.x, vout_min, vout_max);
    return later;
  endfunction

  // CLOCK EDGE
  // The mode sampled at an edge holds until the next one.
  always @(posedge clk) begin
    channel_state next;
    table_values at;
    network net;
    real h, source_start, source_end;

    if (running) begin
      next = state;
      net = elements(narrow_previous);
      h = tstep / real'(steps_per_edge);
      for (int step = 0; step < steps_per_edge; step++) begin
        source_start = vin_previous + (vin - vin_previous) * real'(step) / real'(steps_per_edge);
        source_end = vin_previous + (vin - vin_previous) * real'(step + 1)
                   / real'(steps_per_edge);
        next = rk4_step(next, source_start, source_end, h, net);
      end

      // Back to the normal mode T1 and T2 short the banks, and each bank's plates' charges
      // cancel, so mid and inp keep their levels. Into the narrow mode the banks start empty
      // and share charge through S1 and S2 from the next edge on.
      if (!narrow) begin
        next.q1 = 0.0;
        next.q2 = 0.0;
      end
    end else begin
      at = lookup(vin);
      next.vmid = vin;
      next.vinp = vin;
      next.x = clamp(vin + at.vos, vout_min, vout_max);
      next.vf = next.x;
      next.z1 = 0.0;
      next.z2 = 0.0;
      next.q1 = narrow ? vin - next.vf : 0.0;
      next.q2 = narrow ? vin : 0.0;
    end

    state <= next;
    vin_previous <= vin;
    narrow_previous <= narrow;
    running <= 1'b1;
    vout <= next.vf + next.z1;
  end

endmodule
