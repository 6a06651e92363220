// Self-checking testbench of the channel model with known answers.
`timescale 1ns / 1ps

// Units that predate the shunts and the output impedance keep their known answers without them.
`define BARE .cmid(0.0), .cout(0.0), .zout_num1(0.0), .zout_num0(0.0)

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
  localparam real STOP_BAND [3] = '{20e6, 30e6, 45e6};  // Hz

  // NARROW MODE
  localparam real R1_NARROW = 2.0e3;   // unequal, so that a swapped set moves f3dB
  localparam real R2_NARROW = 4.0e3;
  localparam real BANK_SWITCH = 50.0;  // ohm

  // UNITS
  typedef enum bit [3:0] {
    IDEAL, IDEAL_UNEQUAL, RISE_SLOWER, FALL_SLOWER, OVERLOAD, OFFSET,
    TYPICAL, TYPICAL_HALF_STEP, OUTPUT_IMPEDANCE, NARROW, MODE_CHANGE, CLOCK_1NS, CLOCK_10NS,
    SLOPE_OFFSET
  } unit_name;
  localparam int UNITS = 14;
  localparam real TSTEP [UNITS] = '{1e-9, 1e-9, 0.1e-9, 0.1e-9, 1e-9, 1e-9, 1e-9, 1e-9, 1e-9,
                                    1e-9, 1e-9, 1e-9, 10e-9, 1e-9};

  logic [UNITS-1:0] clocks;
  logic [UNITS-1:0] narrow;
  real vin [UNITS];
  real vout [UNITS];
  longint edges [UNITS];

  kowhai_channel #(
      .tstep(TSTEP[IDEAL]), .substeps(32), `BARE, .rs(RS), .r1(R1), .r2(R2), .c1(C1), .c2(C2),
      .wu('{default: W_IDEAL}), .wp2('{default: W_IDEAL}), .cin('{default: 0.0}),
      .vos('{default: 0.0})
  ) ideal (.clk(clocks[IDEAL]), .narrow(narrow[IDEAL]), .vin(vin[IDEAL]), .vout(vout[IDEAL]));

  // Unequal resistors, whose swap moves f3dB by 7 %, and 1 pF of op-amp input capacitance
  // that makes up the 8 pF of C2
  kowhai_channel #(
      .tstep(TSTEP[IDEAL_UNEQUAL]), .substeps(32), `BARE, .rs(RS_UNEQUAL), .r1(R1_UNEQUAL),
      .r2(R2_UNEQUAL), .c1(C1), .c2(C2 - 1e-12), .wu('{default: W_IDEAL}),
      .wp2('{default: W_IDEAL}), .cin('{default: 1e-12}), .vos('{default: 0.0})
  ) ideal_unequal (
      .clk(clocks[IDEAL_UNEQUAL]), .narrow(narrow[IDEAL_UNEQUAL]), .vin(vin[IDEAL_UNEQUAL]), .vout(vout[IDEAL_UNEQUAL]));

  // The network is about 100 times faster than the slewing edge, so the slew limit alone
  // sets the slope.
  kowhai_channel #(
      .tstep(TSTEP[RISE_SLOWER]), .substeps(4), `BARE, .rs(10.0), .r1(100.0), .r2(100.0),
      .c1(1e-12), .c2(1e-12), .slew_rise(100e6), .slew_fall(250e6),
      .wu('{default: W_IDEAL}), .wp2('{default: W_IDEAL}), .cin('{default: 0.0}),
      .vos('{default: 0.0})
  ) rise_slower (.clk(clocks[RISE_SLOWER]), .narrow(narrow[RISE_SLOWER]), .vin(vin[RISE_SLOWER]), .vout(vout[RISE_SLOWER]));

  kowhai_channel #(
      .tstep(TSTEP[FALL_SLOWER]), .substeps(4), `BARE, .rs(10.0), .r1(100.0), .r2(100.0),
      .c1(1e-12), .c2(1e-12), .slew_rise(250e6), .slew_fall(100e6),
      .wu('{default: W_IDEAL}), .wp2('{default: W_IDEAL}), .cin('{default: 0.0}),
      .vos('{default: 0.0})
  ) fall_slower (.clk(clocks[FALL_SLOWER]), .narrow(narrow[FALL_SLOWER]), .vin(vin[FALL_SLOWER]), .vout(vout[FALL_SLOWER]));

  // A first stage twice as fast as the typical one: had x wound up for 2 us at vdd, it
  // would need over 1 us to slew back, which the recovery check then catches.
  kowhai_channel #(
      .tstep(TSTEP[OVERLOAD]), .substeps(8), `BARE, .rs(RS), .r1(R1), .r2(R2), .c1(C1), .c2(C2),
      .vout_min(0.08), .vout_max(1.72), .wu('{default: 2.0 * WU_TYPICAL}),
      .wp2('{default: 2.0 * WP2_TYPICAL}), .cin('{default: CIN_TYPICAL}), .vos('{default: 0.0})
  ) overload (.clk(clocks[OVERLOAD]), .narrow(narrow[OVERLOAD]), .vin(vin[OVERLOAD]), .vout(vout[OVERLOAD]));

  kowhai_channel #(
      .tstep(TSTEP[OFFSET]), .substeps(8), `BARE, .rs(RS), .r1(R1), .r2(R2), .c1(C1), .c2(C2),
      .table_points(8), .table_first(0.2), .table_step(0.2),
      .wu('{default: WU_TYPICAL}), .wp2('{default: WP2_TYPICAL}), .cin('{default: CIN_TYPICAL}),
      .vos('{0: 2e-3, 1: -1e-3, 2: 6e-3, 3: 1e-3, 4: -3e-3, 5: 4e-3, 6: -2e-3, 7: 5e-3,
             default: 0.0})
  ) offset (.clk(clocks[OFFSET]), .narrow(narrow[OFFSET]), .vin(vin[OFFSET]), .vout(vout[OFFSET]));

  kowhai_channel #(
      .tstep(TSTEP[TYPICAL]), .substeps(8), `BARE, .rs(RS), .r1(R1), .r2(R2), .c1(C1), .c2(C2),
      .wu('{default: WU_TYPICAL}), .wp2('{default: WP2_TYPICAL}), .cin('{default: CIN_TYPICAL}),
      .vos('{default: 0.0})
  ) typical (.clk(clocks[TYPICAL]), .narrow(narrow[TYPICAL]), .vin(vin[TYPICAL]), .vout(vout[TYPICAL]));

  kowhai_channel #(
      .tstep(TSTEP[TYPICAL_HALF_STEP]), .substeps(16), `BARE, .rs(RS), .r1(R1), .r2(R2), .c1(C1),
      .c2(C2), .wu('{default: WU_TYPICAL}), .wp2('{default: WP2_TYPICAL}),
      .cin('{default: CIN_TYPICAL}), .vos('{default: 0.0})
  ) typical_half_step (
      .clk(clocks[TYPICAL_HALF_STEP]), .narrow(narrow[TYPICAL_HALF_STEP]), .vin(vin[TYPICAL_HALF_STEP]),
      .vout(vout[TYPICAL_HALF_STEP]));

  // Ideal follower behind the default output impedance
  kowhai_channel #(
      .tstep(TSTEP[OUTPUT_IMPEDANCE]), .substeps(8), .rs(RS), .r1(R1), .r2(R2), .c1(C1),
      .c2(C2), .cmid(0.0), .cout(0.0), .wu('{default: W_IDEAL}), .wp2('{default: W_IDEAL}),
      .cin('{default: 0.0}), .vos('{default: 0.0})
  ) output_impedance (
      .clk(clocks[OUTPUT_IMPEDANCE]), .narrow(narrow[OUTPUT_IMPEDANCE]),
      .vin(vin[OUTPUT_IMPEDANCE]), .vout(vout[OUTPUT_IMPEDANCE]));

  // Banks of 1 ohm switches double both capacitors of the narrow set
  kowhai_channel #(
      .tstep(TSTEP[NARROW]), .substeps(8), `BARE, .rs(RS), .r1(R1), .r2(R2), .c1(C1), .c2(C2),
      .r1_narrow(R1_NARROW), .r2_narrow(R2_NARROW), .c1_narrow(C1), .c2_narrow(C2),
      .cmid_narrow(0.0), .cout_narrow(0.0), .c1n(C1), .c2n(C2), .rs1(1.0), .rs2(1.0),
      .wu('{default: W_IDEAL}), .wp2('{default: W_IDEAL}), .cin('{default: 0.0}),
      .vos('{default: 0.0})
  ) narrow_unit (.clk(clocks[NARROW]), .narrow(narrow[NARROW]), .vin(vin[NARROW]),
                 .vout(vout[NARROW]));

  kowhai_channel #(
      .tstep(TSTEP[MODE_CHANGE]), .substeps(8), `BARE, .rs(RS), .r1(R1), .r2(R2), .c1(C1),
      .c2(C2), .r1_narrow(R1), .r2_narrow(R2), .c1_narrow(C1), .c2_narrow(C2),
      .cmid_narrow(0.0), .cout_narrow(0.0), .c1n(C1), .c2n(C2), .rs1(BANK_SWITCH),
      .rs2(BANK_SWITCH), .wu('{default: W_IDEAL}), .wp2('{default: W_IDEAL}),
      .cin('{default: 0.0}), .vos('{default: 0.0})
  ) mode_change (.clk(clocks[MODE_CHANGE]), .narrow(narrow[MODE_CHANGE]),
                 .vin(vin[MODE_CHANGE]), .vout(vout[MODE_CHANGE]));

  // The default set, shunts and output impedance included, at two clocks. At 10 ns a fixed
  // 8 sub-steps would take the output impedance's and the banks' poles out of RK4's region.
  kowhai_channel #(
      .tstep(TSTEP[CLOCK_1NS]), .substeps(8), .wu('{default: WU_TYPICAL}),
      .wp2('{default: WP2_TYPICAL}), .cin('{default: CIN_TYPICAL}), .vos('{default: 0.0})
  ) clock_1ns (.clk(clocks[CLOCK_1NS]), .narrow(narrow[CLOCK_1NS]), .vin(vin[CLOCK_1NS]),
               .vout(vout[CLOCK_1NS]));

  kowhai_channel #(
      .tstep(TSTEP[CLOCK_10NS]), .substeps(8), .wu('{default: WU_TYPICAL}),
      .wp2('{default: WP2_TYPICAL}), .cin('{default: CIN_TYPICAL}), .vos('{default: 0.0})
  ) clock_10ns (.clk(clocks[CLOCK_10NS]), .narrow(narrow[CLOCK_10NS]), .vin(vin[CLOCK_10NS]),
                .vout(vout[CLOCK_10NS]));

  // 2 ns of lag on a rising input, none on a falling one
  kowhai_channel #(
      .tstep(TSTEP[SLOPE_OFFSET]), .substeps(8), `BARE, .rs(RS), .r1(R1), .r2(R2), .c1(C1),
      .c2(C2), .wu('{default: W_IDEAL}), .wp2('{default: W_IDEAL}), .cin('{default: 0.0}),
      .vos('{default: 0.0}), .lag_rise('{default: 2e-9}), .lag_fall('{default: 0.0})
  ) slope_offset (.clk(clocks[SLOPE_OFFSET]), .narrow(narrow[SLOPE_OFFSET]),
                  .vin(vin[SLOPE_OFFSET]), .vout(vout[SLOPE_OFFSET]));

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

  // OUTPUT IMPEDANCE
  // Gain of the network around an ideal follower whose output has the model's default
  // impedance in series. Complex numbers are pairs (re, im).
  typedef struct {
    real re;
    real im;
  } complex_value;

  function automatic complex_value cx(input real re, input real im);
    complex_value value;
    value.re = re;
    value.im = im;
    return value;
  endfunction

  function automatic complex_value cx_add(input complex_value a, input complex_value b);
    return cx(a.re + b.re, a.im + b.im);
  endfunction

  function automatic complex_value cx_multiply(input complex_value a, input complex_value b);
    return cx(a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re);
  endfunction

  function automatic complex_value cx_divide(input complex_value a, input complex_value b);
    real size;
    size = b.re * b.re + b.im * b.im;
    return cx((a.re * b.re + a.im * b.im) / size, (a.im * b.re - a.re * b.im) / size);
  endfunction

  // vinp = a vmid, vout = b vmid with the injected current s c1 (vmid - vout) through zo
  function automatic real gain_with_output_impedance(input real frequency);
    complex_value s, one, zo, a, b, sc1, loading, vmid;
    real w;
    w = 2.0 * PI * frequency;
    s = cx(0.0, w);
    one = cx(1.0, 0.0);
    zo = cx_divide(cx(output_impedance.zout_num0, w * output_impedance.zout_num1),
                   cx(output_impedance.zout_den0 - w * w, w * output_impedance.zout_den1));
    a = cx_divide(one, cx(1.0, w * C2 * R2));
    sc1 = cx_multiply(s, cx(C1, 0.0));
    b = cx_divide(cx_add(a, cx_multiply(zo, sc1)), cx_add(one, cx_multiply(zo, sc1)));
    loading = cx_add(cx((1.0 - a.re) / R2, -a.im / R2),
                     cx_multiply(sc1, cx(1.0 - b.re, -b.im)));
    vmid = cx_divide(one, cx_add(one, cx_multiply(cx(RS + R1, 0.0), loading)));
    vmid = cx_multiply(b, vmid);
    return 20.0 * $log10($sqrt(vmid.re * vmid.re + vmid.im * vmid.im));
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
    real reference, amplitude, lowest, largest;

    clocks = '0;
    narrow = '0;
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

    // f. stop band through the output impedance, which lifts it by about 5 dB at 40 MHz
    tone_amplitude(OUTPUT_IMPEDANCE, REFERENCE, reference);
    foreach (STOP_BAND[index]) begin
      tone_amplitude(OUTPUT_IMPEDANCE, STOP_BAND[index], amplitude);
      check($sformatf("stop_band_%0.0fmhz_db", STOP_BAND[index] / 1e6),
            20.0 * $log10(amplitude / reference), gain_with_output_impedance(STOP_BAND[index]),
            0.25);
    end

    // g. narrow mode, both capacitors doubled by the banks, own resistors
    narrow[NARROW] = 1'b1;
    f3db_network = sallen_key_f3db(RS, R1_NARROW, R2_NARROW, 2.0 * C1, 2.0 * C2);
    find_f3db(NARROW, f3db);
    check("f3db_narrow_mhz", f3db / 1e6, f3db_network / 1e6, 0.003 * f3db_network / 1e6);

    // h. mode change at rest: the empty C2n takes half of inp's charge, and back in the normal
    // mode the shorted banks leave the levels alone
    hold(MODE_CHANGE, MID, 1e-6);
    repeat (2) begin
      narrow[MODE_CHANGE] = 1'b1;
      lowest = MID;
      repeat (int'(2e-6 / TSTEP[MODE_CHANGE])) begin
        tick(MODE_CHANGE, MID);
        if (vout[MODE_CHANGE] < lowest) lowest = vout[MODE_CHANGE];
      end
      check("narrow_edge_lowest_v", lowest, MID / 2.0, 0.02);
      check("narrow_settled_v", vout[MODE_CHANGE], MID, 1e-4);
      narrow[MODE_CHANGE] = 1'b0;
      largest = 0.0;
      repeat (int'(1e-6 / TSTEP[MODE_CHANGE])) begin
        tick(MODE_CHANGE, MID);
        if (magnitude(vout[MODE_CHANGE] - MID) > largest) largest = magnitude(vout[MODE_CHANGE] - MID);
      end
      check_below("normal_edge_step_v", largest, 1e-4);
    end

    // i. the default set at a 10 ns clock stays stable and agrees with 1 ns
    find_f3db(CLOCK_1NS, f3db_typical);
    find_f3db(CLOCK_10NS, f3db);
    $display("default set f3db_mhz = %.7g at 1 ns, %.7g at 10 ns", f3db_typical / 1e6, f3db / 1e6);
    check("f3db_10ns_change_pct", (f3db_typical > 0.0) ? 100.0 * (f3db - f3db_typical) / f3db_typical
                                                        : 100.0, 0.0, 2.0);
    hold(CLOCK_10NS, MID + 0.3, 2e-6);
    check("step_10ns_settled_v", vout[CLOCK_10NS], MID + 0.3, 1e-4);

    // j. slope offset on 1 V/us ramps each way; the ideal loop's own lag is 1 V/us over wu
    hold(SLOPE_OFFSET, 0.5, 1e-6);
    for (int count = 1; count <= 600; count++) tick(SLOPE_OFFSET, 0.5 + 1e6 * real'(count) * 1e-9);
    check("ramp_up_offset_mv", 1e3 * (vout[SLOPE_OFFSET] - (0.5 + 0.6 - 1e6 * (RS + R1 + R2) * C2)),
          2.0 - 1e3 * 1e6 / W_IDEAL, 0.02);
    hold(SLOPE_OFFSET, 1.1, 1e-6);
    for (int count = 1; count <= 600; count++) tick(SLOPE_OFFSET, 1.1 - 1e6 * real'(count) * 1e-9);
    check("ramp_down_offset_mv", 1e3 * (vout[SLOPE_OFFSET] - (1.1 - 0.6 + 1e6 * (RS + R1 + R2) * C2)),
          1e3 * 1e6 / W_IDEAL, 0.02);

    $display("model bench: %0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "model bench: %0d checks failed", failed);
    $finish;
  end

endmodule
