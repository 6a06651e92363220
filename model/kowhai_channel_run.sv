// Model bench run by scripts/model_check.py, driven by plusargs.
`timescale 1ns / 1ps
`include "kowhai_params.svh"

module kowhai_channel_run;

  localparam real PI = 3.14159265358979323846;
  localparam real CORNER_STEP = 1e-9;
  localparam real FINE_STEP = 0.5e-9;
  localparam real LOW_STEP = 1e-9;
  localparam real HALF_PERIOD = 0.5;  // ns of simulation time, which only carries the clocks

  // MODELS
  logic [2:0] clocks;  // corner, fine, low
  logic narrow;
  real vin;
  real vout_corner, vout_fine, vout_low;

  kowhai_channel #(`KOWHAI_PARAMS_CORNER, .tstep(CORNER_STEP), .substeps(8)) corner (
      .clk(clocks[0]), .narrow(narrow), .vin(vin), .vout(vout_corner));
  kowhai_channel #(`KOWHAI_PARAMS_CORNER, .tstep(FINE_STEP), .substeps(8)) fine (
      .clk(clocks[1]), .narrow(narrow), .vin(vin), .vout(vout_fine));
  kowhai_channel #(`KOWHAI_PARAMS_LOW, .tstep(LOW_STEP), .substeps(8)) low (
      .clk(clocks[2]), .narrow(narrow), .vin(vin), .vout(vout_low));

  // PLUSARGS
  function automatic bit real_plusarg(input string name, output real value);
    string text, rest;
    value = 0.0;
    rest = "";
    if (!$value$plusargs({name, "=%s"}, text)) return 1'b0;
    void'($sscanf(text, "%f%s", value, rest));
    if ($sscanf(text, "%f", value) != 1 || rest != "")
      $fatal(1, "kowhai_channel_run: +%s=%s is not a number", name, text);
    return 1'b1;
  endfunction

  // RUN
  initial begin
    string set_name, wave, record_path;
    real supply, tstep, level, freq, amp, hold, stop, from, every_value, narrow_value, t;
    longint last_edge, first_record, every, overload_first, overload_end;
    bit [2:0] chosen;
    bit tone;
    int file;

    clocks = '0;
    narrow = 1'b0;
    vin = 0.0;
    hold = 0.0;
    file = 0;

    if (!$value$plusargs("set=%s", set_name))
      $fatal(1, "kowhai_channel_run: +set=corner|fine|low is required");
    case (set_name)
      "corner": begin chosen = 3'b001; supply = `KOWHAI_SUPPLY_CORNER; tstep = CORNER_STEP; end
      "fine":   begin chosen = 3'b010; supply = `KOWHAI_SUPPLY_CORNER; tstep = FINE_STEP; end
      "low":    begin chosen = 3'b100; supply = `KOWHAI_SUPPLY_LOW; tstep = LOW_STEP; end
      default: $fatal(1, "kowhai_channel_run: +set=%s is not corner, fine or low", set_name);
    endcase

    if (!$value$plusargs("wave=%s", wave))
      $fatal(1, "kowhai_channel_run: +wave=tone|overload is required");
    if (wave == "tone") begin
      tone = 1'b1;
      if (!real_plusarg("freq", freq) || !real_plusarg("amp", amp))
        $fatal(1, "kowhai_channel_run: a tone needs +freq and +amp");
    end else if (wave == "overload") begin
      tone = 1'b0;
      if (!real_plusarg("hold", hold))
        $fatal(1, "kowhai_channel_run: an overload needs +hold");
    end else begin
      $fatal(1, "kowhai_channel_run: +wave=%s is not tone or overload", wave);
    end

    if (real_plusarg("narrow", narrow_value)) begin
      if (narrow_value != 0.0 && narrow_value != 1.0)
        $fatal(1, "kowhai_channel_run: +narrow must be 0 or 1");
      narrow = narrow_value == 1.0;
    end
    if (!real_plusarg("level", level)) level = supply / 2.0;
    if (!real_plusarg("stop", stop)) $fatal(1, "kowhai_channel_run: +stop is required");
    if (!real_plusarg("from", from)) from = 0.0;
    if (!real_plusarg("every", every_value)) every_value = 1.0;
    if (every_value < 1.0 || every_value != $floor(every_value))
      $fatal(1, "kowhai_channel_run: +every must be a whole number of edges, at least 1");

    // Edge times are whole multiples of tstep, so a time given in the plusargs is taken to its
    // edge with a millionth of a step to spare for the decimal rounding.
    every = longint'(every_value);
    last_edge = longint'($floor(stop / tstep + 1e-6));
    first_record = longint'($ceil(from / tstep - 1e-6));
    if (first_record < 1) first_record = 1;
    overload_first = longint'($ceil(1e-6 / tstep - 1e-6));
    overload_end = longint'($ceil((1e-6 + hold) / tstep - 1e-6));
    if (last_edge < 1) $fatal(1, "kowhai_channel_run: +stop is before the first edge");

    if ($value$plusargs("record=%s", record_path)) begin
      file = $fopen(record_path, "w");
      if (file == 0) $fatal(1, "kowhai_channel_run: cannot write %s", record_path);
      $fwrite(file, "time v(vout)\n");
    end

    for (longint k = 1; k <= last_edge; k++) begin
      t = real'(k) * tstep;
      if (tone) vin = level + amp * $sin(2.0 * PI * freq * t);
      else vin = (k >= overload_first && k < overload_end) ? supply : level;

      clocks = chosen;
      #(HALF_PERIOD);
      if (file != 0 && k >= first_record && (k - first_record) % every == 0)
        $fwrite(file, "%.12e %.12e\n", t,
                chosen[0] ? vout_corner : chosen[1] ? vout_fine : vout_low);
      clocks = '0;
      #(HALF_PERIOD);
    end

    if (file != 0) $fclose(file);
    $finish;
  end

endmodule
