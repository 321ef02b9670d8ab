// Real-number model of the column's first-order modulator, stepped once a clock cycle.
`timescale 1ns/1ps

module column_model #(
  parameter integer OSR = 1000
);

  // PARAMETERS
  real vref;          // DAC level, from the decode's constant
  real a;             // integrator leakage a cycle, chop swaps included
  real bi, bd;        // input and DAC weights, Cs/Ci with their wiring
  real oc, o;         // offset alternated by the chopper, and what it leaves
  real k, r;          // pixel-bus charge sharing and relaxation
  real voc;           // comparator trip point
  real sigma;         // noise a cycle at the integrator output
  real tau, slew;     // settling time constant (ns) and slew rate (V/ns) of a step
  real window;        // integration window (ns)
  real v0, v0_slope;  // start state of the model after rst, and its part that follows the input
  real cm_gain;       // part of the summing islands' common-mode settling that turns differential
  real cm_pole;       // what is left of that settling after each cycle
  integer seed;

  // STATE
  real u, s, v, z, dac, step, target;
  integer y, y_previous, chop, cycle, job, bit_value, count;
  integer inputs_file, bits_file, out_file;
  reg [8*256:1] inputs_path, bits_path, out_path;
  reg [8*4096:1] forced;
  reg forcing;

  // SETTLED STEP
  // Linear settling leaves exp(-T/tau) of the step; a step beyond slew*tau first slews.
  function real settle(input real wanted);
    real size, kept, slewing;
    begin
      size = (wanted < 0.0) ? -wanted : wanted;
      if (tau <= 0.0) begin
        settle = wanted;
      end else if (size <= slew * tau) begin
        settle = wanted * (1.0 - $exp(-window / tau));
      end else begin
        slewing = size / slew - tau;
        if (slewing >= window) kept = slew * window;
        else kept = size - slew * tau * $exp(-(window - slewing) / tau);
        settle = (wanted < 0.0) ? -kept : kept;
      end
    end
  endfunction

  function real plus_real(input reg [8*16:1] name);
    real value;
    reg [8*24:1] format;
    begin
      format = {name, "=%f"};
      if (!$value$plusargs(format, value)) begin
        $display("column_model: no +%0s given", name);
        $finish(1);
      end
      plus_real = value;
    end
  endfunction

  // CONVERSIONS
  initial begin
    vref = plus_real("vref");
    a = plus_real("a");
    bi = plus_real("bi");
    bd = plus_real("bd");
    oc = plus_real("oc");
    o = plus_real("o");
    k = plus_real("k");
    r = plus_real("r");
    voc = plus_real("voc");
    sigma = plus_real("sigma");
    tau = plus_real("tau");
    slew = plus_real("slew");
    window = plus_real("window");
    v0 = plus_real("v0");
    v0_slope = plus_real("v0_slope");
    cm_gain = plus_real("cm_gain");
    cm_pole = plus_real("cm_pole");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("inputs=%s", inputs_path) || !$value$plusargs("out=%s", out_path)) begin
      $display("column_model: +inputs and +out are needed");
      $finish(1);
    end
    forcing = $value$plusargs("bits=%s", bits_path);

    inputs_file = $fopen(inputs_path, "r");
    out_file = $fopen(out_path, "w");
    if (inputs_file == 0 || out_file == 0) begin
      $display("column_model: cannot open %0s or %0s", inputs_path, out_path);
      $finish(1);
    end
    if (forcing) begin
      bits_file = $fopen(bits_path, "r");
      if (bits_file == 0 || $fscanf(bits_file, "%s", forced) != 1) begin
        $display("column_model: no bits in %0s", bits_path);
        $finish(1);
      end
      if (forced[8*OSR -: 8] == 0 || forced[8*(OSR + 1) -: 8] != 0) begin
        $display("column_model: %0s does not hold exactly %0d bits", bits_path, OSR);
        $finish(1);
      end
    end

    job = 0;
    while ($fscanf(inputs_file, "%f", u) == 1) begin
      // RESET
      // rst clears Ci and leaves the bus settled at the input, with the first chop phase straight. It also holds the
      // summing islands at vcmi, and their common mode then settles towards a level that follows the input.
      v = v0 + v0_slope * u;
      s = u;
      z = u;
      y_previous = -1;
      chop = 1;
      $fwrite(out_file, "input %0d %.9e\n", job, u);

      for (cycle = 0; cycle < OSR; cycle = cycle + 1) begin
        // DECISION
        if (forcing) begin
          bit_value = forced[8*(OSR - cycle) -: 8] - "0";
          if (bit_value != 0 && bit_value != 1) begin
            $display("column_model: bit %0d of %0s is not 0 or 1", cycle, bits_path);
            $finish(1);
          end
          y = 2 * bit_value - 1;
        end else begin
          y = (v - voc > 0.0) ? 1 : -1;
        end

        // PIXEL BUS
        dac = y_previous * vref;
        s = u + k * (dac - u) + r * (s - u);

        // INTEGRATOR
        target = bi * s - bd * y * vref + chop * oc + o;
        step = settle(target);
        v = a * v + step + cm_gain * z + sigma * $itor($dist_normal(seed, 0, 1000000)) / 1.0e6;
        z = cm_pole * z;
        $fwrite(out_file, "cycle %0d %0d %.9e\n", cycle, (y + 1) / 2, v);

        y_previous = y;
        chop = -chop;
      end
      job = job + 1;
    end

    if (job == 0) begin
      $display("column_model: no input in %0s", inputs_path);
      $finish(1);
    end
    $fclose(out_file);
    $finish(0);
  end

endmodule
