// Real-number model of the kowhai-drive channel.
`timescale 1ns / 1ps

module kowhai_channel #(
    parameter real tstep = 1e-9,       // s advanced at each rising clock edge
    parameter int  substeps = 8,       // RK4 steps per clock period

    // DEFAULT SET
    // Typical corner (model_check at tt, 1.8 V), tables reduced to their mid-range entries.
    // A corner's full set is the kowhai_params.svh that model_check writes.
    parameter real rs = 100.0,          // ohm, source impedance, 100 ohm in the benches
    parameter real r1 = 2827.4,         // ohm, kowhai_rc alone at vdd/2, mid read, at DC
    parameter real r2 = 2827.4,         // ohm, kowhai_rc alone at vdd/2, mid read, at DC
    parameter real c1 = 16.038e-12,     // F, kowhai_rc alone at vdd/2, mid read, at 1 MHz
    parameter real c2 = 8.032e-12,      // F, kowhai_rc alone at vdd/2, mid read, at 1 MHz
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
    parameter real vos [64] = '{default: -0.40e-3}  // V, follower DC sweep, vout - vin
) (
    input  logic clk,
    input  real  vin,
    output real  vout
);

  typedef struct {
    real vmid;
    real vinp;
    real x;
    real vout;
  } channel_state;

  typedef struct {
    real wu;
    real wp2;
    real cin;
    real vos;
  } table_values;

  channel_state state;
  real vin_previous;
  bit  running;

  initial begin
    if (table_points < 2 || table_points > 64)
      $fatal(1, "kowhai_channel: table_points is %0d, outside 2 to 64", table_points);
    if (substeps < 1 || tstep <= 0.0)
      $fatal(1, "kowhai_channel: tstep and substeps must be positive");
  end

  function automatic real clamp(input real value, input real minimum, input real maximum);
    return (value < minimum) ? minimum : (value > maximum) ? maximum : value;
  endfunction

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
    return at;
  endfunction

  // DERIVATIVES
  function automatic channel_state derivatives(input real source, input channel_state now);
    channel_state slope;
    table_values at;
    real i1, i2, x;

    // The inner stages of an RK4 step can carry x past its limit, and vout would then
    // settle beyond the limit by about h * dx/dt, so x is held here as well.
    x = clamp(now.x, vout_min, vout_max);

    at = lookup(now.vinp);
    i1 = (source - now.vmid) / (rs + r1);
    i2 = (now.vmid - now.vinp) / r2;
    slope.vout = at.wp2 * (x - now.vout);
    slope.vmid = (i1 - i2) / c1 + slope.vout;
    slope.vinp = i2 / (c2 + at.cin);
    slope.x = clamp(at.wu * (now.vinp + at.vos - now.vout), -slew_fall, slew_rise);
    return slope;
  endfunction

  // RK4 STEP
  function automatic channel_state advance(input channel_state now, input channel_state slope,
                                           input real h);
    channel_state later;
    later.vmid = now.vmid + h * slope.vmid;
    later.vinp = now.vinp + h * slope.vinp;
    later.x = now.x + h * slope.x;
    later.vout = now.vout + h * slope.vout;
    return later;
  endfunction

  // The source moves linearly from source_start to source_end over the step h.
  function automatic channel_state rk4_step(input channel_state now, input real source_start,
                                            input real source_end, input real h);
    channel_state k1, k2, k3, k4, later;
    real source_middle;

    source_middle = 0.5 * (source_start + source_end);
    k1 = derivatives(source_start, now);
    k2 = derivatives(source_middle, advance(now, k1, 0.5 * h));
    k3 = derivatives(source_middle, advance(now, k2, 0.5 * h));
    k4 = derivatives(source_end, advance(now, k3, h));

    later = advance(now, k1, h / 6.0);
    later = advance(later, k2, h / 3.0);
    later = advance(later, k3, h / 3.0);
    later = advance(later, k4, h / 6.0);

    // x is clamped in its own state, not only where it drives vout, so it cannot wind up
    later.x = clamp(later.x, vout_min, vout_max);
    return later;
  endfunction

  // CLOCK EDGE
  always @(posedge clk) begin
    channel_state next;
    table_values at;
    real h, source_start, source_end;

    if (running) begin
      next = state;
      h = tstep / real'(substeps);
      for (int step = 0; step < substeps; step++) begin
        source_start = vin_previous + (vin - vin_previous) * real'(step) / real'(substeps);
        source_end = vin_previous + (vin - vin_previous) * real'(step + 1) / real'(substeps);
        next = rk4_step(next, source_start, source_end, h);
      end
    end else begin
      at = lookup(vin);
      next.vmid = vin;
      next.vinp = vin;
      next.x = clamp(vin + at.vos, vout_min, vout_max);
      next.vout = next.x;
    end

    state <= next;
    vin_previous <= vin;
    running <= 1'b1;
    vout <= next.vout;
  end

endmodule
