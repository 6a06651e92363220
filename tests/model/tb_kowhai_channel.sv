// Self-checking testbench of the channel model with known answers.
`timescale 1ns / 1ps

module tb_kowhai_channel;

  localparam real PI = 3.14159265358979323846;
  localparam real VDD = 1.8;
  localparam real MID = VDD / 2.0;

  // NETWORK
  localparam real RS = 100.0;
  localparam real R1 = 2.93e3;
  localparam real R2 = 2.93e3;
  localparam real C1 = 16e-12;
  localparam real C2 = 8e-12;
  localparam real RS_UNEQUAL = 1e3;
  localparam real R1_UNEQUAL = 1e3;
  localparam real R2_UNEQUAL = 4e3;

  // OP-AMP
  localparam real W_IDEAL = 2.0 * PI * 2e9;   // both poles, far above the network
  localparam real WU_TYPICAL = 2.0 * PI * 75e6;
  localparam real WP2_TYPICAL = 2.0 * PI * 150e6;
  localparam real CIN_TYPICAL = 70e-15;

  // TONES
  localparam real PROBE = 1e-3;        // V
  localparam real REFERENCE = 100e3;   // Hz
  localparam real SETTLE = 1e-6;       // s, about 20 time constants of the network
  localparam real WINDOW = 2e-6;       // s, shortest window
  localparam real SEARCH_LOW = 2e6;    // Hz
  localparam real SEARCH_HIGH = 10e6;  // Hz

  // UNITS
  typedef enum bit [2:0] {
    IDEAL, IDEAL_UNEQUAL, RISE_SLOWER, FALL_SLOWER, OVERLOAD, OFFSET,
    TYPICAL, TYPICAL_HALF_STEP
  } unit_name;
  localparam int UNITS = 8;
  localparam real TSTEP [UNITS] = '{1e-9, 1e-9, 0.1e-9, 0.1e-9, 1e-9, 1e-9, 1e-9, 1e-9};

  logic [UNITS-1:0] clocks;
  real vin [UNITS];
  real vout [UNITS];
  longint edges [UNITS];

  kowhai_channel #(
      .tstep(TSTEP[IDEAL]), .substeps(32), .rs(RS), .r1(R1), .r2(R2), .c1(C1), .c2(C2),
      .wu('{default: W_IDEAL}), .wp2('{default: W_IDEAL}), .cin('{default: 0.0}),
      .vos('{default: 0.0})
  ) ideal (.clk(clocks[IDEAL]), .vin(vin[IDEAL]), .vout(vout[IDEAL]));

  // Unequal resistors, whose swap moves f3dB by 7 %, and 1 pF of op-amp input capacitance
  // that makes up the 8 pF of C2
  kowhai_channel #(
      .tstep(TSTEP[IDEAL_UNEQUAL]), .substeps(32), .rs(RS_UNEQUAL), .r1(R1_UNEQUAL),
      .r2(R2_UNEQUAL), .c1(C1), .c2(C2 - 1e-12), .wu('{default: W_IDEAL}),
      .wp2('{default: W_IDEAL}), .cin('{default: 1e-12}), .vos('{default: 0.0})
  ) ideal_unequal (
      .clk(clocks[IDEAL_UNEQUAL]), .vin(vin[IDEAL_UNEQUAL]), .vout(vout[IDEAL_UNEQUAL]));

  // The network is about 100 times faster than the slewing edge, so the slew limit alone
  // sets the slope.
  kowhai_channel #(
      .tstep(TSTEP[RISE_SLOWER]), .substeps(4), .rs(10.0), .r1(100.0), .r2(100.0),
      .c1(1e-12), .c2(1e-12), .slew_rise(100e6), .slew_fall(250e6),
      .wu('{default: W_IDEAL}), .wp2('{default: W_IDEAL}), .cin('{default: 0.0}),
      .vos('{default: 0.0})
  ) rise_slower (.clk(clocks[RISE_SLOWER]), .vin(vin[RISE_SLOWER]), .vout(vout[RISE_SLOWER]));

  kowhai_channel #(
      .tstep(TSTEP[FALL_SLOWER]), .substeps(4), .rs(10.0), .r1(100.0), .r2(100.0),
      .c1(1e-12), .c2(1e-12), .slew_rise(250e6), .slew_fall(100e6),
      .wu('{default: W_IDEAL}), .wp2('{default: W_IDEAL}), .cin('{default: 0.0}),
      .vos('{default: 0.0})
  ) fall_slower (.clk(clocks[FALL_SLOWER]), .vin(vin[FALL_SLOWER]), .vout(vout[FALL_SLOWER]));

  // A first stage twice as fast as the typical one: had x wound up for 2 us at vdd, it
  // would need over 1 us to slew back, which the recovery check then catches.
  kowhai_channel #(
      .tstep(TSTEP[OVERLOAD]), .substeps(8), .rs(RS), .r1(R1), .r2(R2), .c1(C1), .c2(C2),
      .vout_min(0.08), .vout_max(1.72), .wu('{default: 2.0 * WU_TYPICAL}),
      .wp2('{default: 2.0 * WP2_TYPICAL}), .cin('{default: CIN_TYPICAL}), .vos('{default: 0.0})
  ) overload (.clk(clocks[OVERLOAD]), .vin(vin[OVERLOAD]), .vout(vout[OVERLOAD]));

  kowhai_channel #(
      .tstep(TSTEP[OFFSET]), .substeps(8), .rs(RS), .r1(R1), .r2(R2), .c1(C1), .c2(C2),
      .table_points(8), .table_first(0.2), .table_step(0.2),
      .wu('{default: WU_TYPICAL}), .wp2('{default: WP2_TYPICAL}), .cin('{default: CIN_TYPICAL}),
      .vos('{0: 2e-3, 1: -1e-3, 2: 6e-3, 3: 1e-3, 4: -3e-3, 5: 4e-3, 6: -2e-3, 7: 5e-3,
             default: 0.0})
  ) offset (.clk(clocks[OFFSET]), .vin(vin[OFFSET]), .vout(vout[OFFSET]));

  kowhai_channel #(
      .tstep(TSTEP[TYPICAL]), .substeps(8), .rs(RS), .r1(R1), .r2(R2), .c1(C1), .c2(C2),
      .wu('{default: WU_TYPICAL}), .wp2('{default: WP2_TYPICAL}), .cin('{default: CIN_TYPICAL}),
      .vos('{default: 0.0})
  ) typical (.clk(clocks[TYPICAL]), .vin(vin[TYPICAL]), .vout(vout[TYPICAL]));

  kowhai_channel #(
      .tstep(TSTEP[TYPICAL_HALF_STEP]), .substeps(16), .rs(RS), .r1(R1), .r2(R2), .c1(C1),
      .c2(C2), .wu('{default: WU_TYPICAL}), .wp2('{default: WP2_TYPICAL}),
      .cin('{default: CIN_TYPICAL}), .vos('{default: 0.0})
  ) typical_half_step (
      .clk(clocks[TYPICAL_HALF_STEP]), .vin(vin[TYPICAL_HALF_STEP]),
      .vout(vout[TYPICAL_HALF_STEP]));

  // CHECKS
  int passed, failed;

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  task automatic check(input string name, input real value, input real expected,
                       input real tolerance);
    bit good;
    good = magnitude(value - expected) <= tolerance;
    if (good) passed++;
    else failed++;
    $display("%s %s = %.7g, expected %.7g, tolerance %.3g", good ? "pass" : "FAIL", name, value,
             expected, tolerance);
  endtask

  task automatic check_below(input string name, input real value, input real limit);
    bit good;
    good = value < limit;
    if (good) passed++;
    else failed++;
    $display("%s %s = %.7g, expected below %.7g", good ? "pass" : "FAIL", name, value, limit);
  endtask

  // CLOCKING
  // Each unit keeps its own edge count, and its time is edges * tstep. Simulation time only
  // carries the clocks, which run one unit at a time.
  function automatic real now(input unit_name unit);
    return real'(edges[unit]) * TSTEP[unit];
  endfunction

  task automatic tick(input unit_name unit, input real source);
    vin[unit] = source;
    edges[unit]++;
    clocks[unit] = 1'b1;
    #0.5;
    clocks[unit] = 1'b0;
    #0.5;
  endtask

  task automatic hold(input unit_name unit, input real level, input real duration);
    repeat (int'(duration / TSTEP[unit])) tick(unit, level);
  endtask

  // FREQUENCY RESPONSE
  // The window ends on the sample nearest to a whole number of periods, and through the
  // leftover part of a period the 0.9 V level would leak into the bin by up to 0.9 V over
  // the number of samples, 0.45 mV in a 2 us window against a 1 mV tone. The window's own
  // mean is taken out first, which removes the level exactly and leaves only the tone's
  // leak into that mean, a second-order term.
  task automatic tone_amplitude(input unit_name unit, input real frequency, output real amplitude);
    real start, angle, sample, sum, sum_cos, sum_sin, basis_cos, basis_sin, mean, re, im;
    int periods, samples;

    start = now(unit);
    repeat (int'(SETTLE / TSTEP[unit]))
      tick(unit, MID + PROBE * $sin(2.0 * PI * frequency * (now(unit) + TSTEP[unit] - start)));

    periods = int'($ceil(WINDOW * frequency));
    samples = int'(real'(periods) / (frequency * TSTEP[unit]));
    sum = 0.0;
    sum_cos = 0.0;
    sum_sin = 0.0;
    basis_cos = 0.0;
    basis_sin = 0.0;
    repeat (samples) begin
      angle = 2.0 * PI * frequency * (now(unit) + TSTEP[unit] - start);
      tick(unit, MID + PROBE * $sin(angle));
      sample = vout[unit];
      sum += sample;
      sum_cos += sample * $cos(angle);
      sum_sin += sample * $sin(angle);
      basis_cos += $cos(angle);
      basis_sin += $sin(angle);
    end

    mean = sum / real'(samples);
    re = sum_cos - mean * basis_cos;
    im = sum_sin - mean * basis_sin;
    amplitude = 2.0 * $sqrt(re * re + im * im) / real'(samples);
  endtask

  // Bisection in log frequency for the gain of 1/sqrt(2) against the reference tone
  task automatic find_f3db(input unit_name unit, output real f3db);
    real reference, low, high, middle, amplitude, gain_low, gain_high;

    tone_amplitude(unit, REFERENCE, reference);
    low = SEARCH_LOW;
    high = SEARCH_HIGH;
    tone_amplitude(unit, low, amplitude);
    gain_low = amplitude / reference;
    tone_amplitude(unit, high, amplitude);
    gain_high = amplitude / reference;
    if (gain_low < $sqrt(0.5) || gain_high > $sqrt(0.5)) begin
      $display("FAIL f3db search: gain %.5g at %.3g Hz and %.5g at %.3g Hz do not bracket -3 dB",
               gain_low, low, gain_high, high);
      f3db = 0.0;
      return;
    end

    while (high / low > 1.0 + 1e-5) begin
      middle = $sqrt(low * high);
      tone_amplitude(unit, middle, amplitude);
      if (amplitude / reference > $sqrt(0.5)) low = middle;
      else high = middle;
    end
    f3db = $sqrt(low * high);
  endtask

  // H = 1 / (1 + s a + s^2 b), so |H|^2 = 1/2 where b^2 w^4 + (a^2 - 2 b) w^2 - 1 = 0
  function automatic real sallen_key_f3db(input real rs, input real r1, input real r2,
                                          input real c1, input real c2);
    real a, b, w2;
    a = c2 * (rs + r1 + r2);
    b = (rs + r1) * r2 * c1 * c2;
    w2 = (2.0 * b - a * a + $sqrt((a * a - 2.0 * b) ** 2 + 4.0 * b * b)) / (2.0 * b * b);
    return $sqrt(w2) / (2.0 * PI);
  endfunction

  // SLEW
  // Slope between the 10 % and 90 % crossings of a step from one level to another
  task automatic step_slope(input unit_name unit, input real from, input real to,
                            output real slope);
    real level_10, level_90, time_10, time_90, previous, latest, fraction;
    bit rising;

    hold(unit, from, 20e-9);
    level_10 = from + 0.1 * (to - from);
    level_90 = from + 0.9 * (to - from);
    rising = to > from;
    time_10 = 0.0;
    time_90 = 0.0;
    previous = vout[unit];
    repeat (int'(40e-9 / TSTEP[unit])) begin
      tick(unit, to);
      latest = vout[unit];
      if ((previous < level_10) == rising && (latest < level_10) != rising) begin
        fraction = (level_10 - previous) / (latest - previous);
        time_10 = now(unit) - (1.0 - fraction) * TSTEP[unit];
      end
      if ((previous < level_90) == rising && (latest < level_90) != rising) begin
        fraction = (level_90 - previous) / (latest - previous);
        time_90 = now(unit) - (1.0 - fraction) * TSTEP[unit];
      end
      previous = latest;
    end
    slope = (time_90 > time_10) ? magnitude(level_90 - level_10) / (time_90 - time_10) : 0.0;
  endtask

  // OVERLOAD
  // Time from the return to vdd/2 until the last sample outside 1 mV of vdd/2
  task automatic recovery(input unit_name unit, output real duration);
    real release_time;
    release_time = now(unit);
    duration = 0.0;
    repeat (int'(3e-6 / TSTEP[unit])) begin
      tick(unit, MID);
      if (magnitude(vout[unit] - MID) > 1e-3) duration = now(unit) - release_time;
    end
  endtask

  // RUN
  initial begin
    real f3db_network, f3db, f3db_typical, f3db_half_step, slope, duration;

    clocks = '0;
    passed = 0;
    failed = 0;
    foreach (edges[unit]) edges[unit] = 0;

    // a. f3dB of the network with an ideal op-amp
    f3db_network = sallen_key_f3db(RS, R1, R2, C1, C2);
    find_f3db(IDEAL, f3db);
    check("f3db_ideal_mhz", f3db / 1e6, f3db_network / 1e6, 0.002 * f3db_network / 1e6);
    f3db_network = sallen_key_f3db(RS_UNEQUAL, R1_UNEQUAL, R2_UNEQUAL, C1, C2);
    find_f3db(IDEAL_UNEQUAL, f3db);
    check("f3db_ideal_unequal_mhz", f3db / 1e6, f3db_network / 1e6, 0.002 * f3db_network / 1e6);

    // b. slew limits, unequal and in both orders
    step_slope(RISE_SLOWER, 0.35, 1.35, slope);
    check("rise_slower_rise_v_us", slope / 1e6, 100.0, 2.0);
    step_slope(RISE_SLOWER, 1.35, 0.35, slope);
    check("rise_slower_fall_v_us", slope / 1e6, 250.0, 5.0);
    step_slope(FALL_SLOWER, 0.35, 1.35, slope);
    check("fall_slower_rise_v_us", slope / 1e6, 250.0, 5.0);
    step_slope(FALL_SLOWER, 1.35, 0.35, slope);
    check("fall_slower_fall_v_us", slope / 1e6, 100.0, 2.0);

    // c. swing limits and recovery from both rails
    hold(OVERLOAD, MID, 100e-9);
    hold(OVERLOAD, VDD, 2e-6);
    check("vout_at_vdd_v", vout[OVERLOAD], 1.72, 1e-3);
    recovery(OVERLOAD, duration);
    check_below("recovery_from_vdd_ns", duration * 1e9, 1000.0);
    hold(OVERLOAD, 0.0, 2e-6);
    check("vout_at_0v_v", vout[OVERLOAD], 0.08, 1e-3);
    recovery(OVERLOAD, duration);
    check_below("recovery_from_0v_ns", duration * 1e9, 1000.0);

    // d. DC output through the offset table. The first edge starts at the DC solution, the
    // others settle from the previous level. Grid points are 0.2 V apart from 0.2 V.
    tick(OFFSET, 1.0);
    check("dc_first_edge_1v0_v", vout[OFFSET], 1.0 - 3e-3, 20e-6);
    hold(OFFSET, 0.6, 3e-6);
    check("dc_grid_0v6_v", vout[OFFSET], 0.6 + 6e-3, 20e-6);
    hold(OFFSET, 1.0, 3e-6);
    check("dc_grid_1v0_v", vout[OFFSET], 1.0 - 3e-3, 20e-6);
    // halfway between entries 2 and 3, (9 (p2 + p3) - p1 - p4) / 16
    hold(OFFSET, 0.7, 3e-6);
    check("dc_between_0v7_v", vout[OFFSET],
          0.7 + (9.0 * (6e-3 + 1e-3) - (-1e-3) - (-3e-3)) / 16.0, 20e-6);
    // halfway along the first segment, whose lower slope is the one-sided p1 - p0:
    // (p0 + p1) / 2 + (m0 - m1) / 8 with m0 = p1 - p0 and m1 = (p2 - p0) / 2
    hold(OFFSET, 0.3, 3e-6);
    check("dc_end_segment_0v3_v", vout[OFFSET],
          0.3 + (2e-3 + (-1e-3)) / 2.0 + ((-1e-3 - 2e-3) - (6e-3 - 2e-3) / 2.0) / 8.0, 20e-6);
    hold(OFFSET, 0.1, 3e-6);
    check("dc_below_grid_0v1_v", vout[OFFSET], 0.1 + 2e-3, 20e-6);

    // e. f3dB of a typical set against half the sub-step
    find_f3db(TYPICAL, f3db_typical);
    find_f3db(TYPICAL_HALF_STEP, f3db_half_step);
    $display("typical f3db_mhz = %.7g, half sub-step f3db_mhz = %.7g", f3db_typical / 1e6,
             f3db_half_step / 1e6);
    check("f3db_substep_change_pct",
          (f3db_typical > 0.0) ? 100.0 * (f3db_half_step - f3db_typical) / f3db_typical : 100.0,
          0.0, 0.2);

    $display("model bench: %0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "model bench: %0d checks failed", failed);
    $finish;
  end

endmodule
