`timescale 1ns / 1ps

package th_model_params;

  localparam real PI = 3.141592653589793;

  // corner, as read from the parameter file
  real vdd, vcm, tper, rs, c_out, t_track, c_h, sigma_n, skew_pn, k_track, k_prev;
  real levels[5], ron[5], t_cut[5], a_m[5], k_a_aux[5], vth[5];
  real q_main[2], q_dummy[2], q_main_residual[5], q_dummy_residual[5];

  // derived once the file is read
  real ron_curve[5], t_cut_curve[5], a_m_curve[5], k_a_aux_curve[5], vth_curve[5];
  real q_main_residual_curve[5], q_dummy_residual_curve[5];
  int  track_steps;
  bit  ideal_track;

  function automatic void fail(string message);
    $fatal(1, "th_model: %s", message);
  endfunction

  // Newton coefficients of the quartic through the five levels
  function automatic void fit(input real values[5], output real curve[5]);
    curve = values;
    for (int order = 1; order < 5; order++)
      for (int i = 4; i >= order; i--)
        curve[i] = (curve[i] - curve[i - 1]) / (levels[i] - levels[i - order]);
  endfunction

  // Outside the characterised range the end values hold, so that a quartic
  // is never extrapolated into a negative resistance.
  function automatic real at_level(input real curve[5], input real v);
    real x = v < levels[0] ? levels[0] : v > levels[4] ? levels[4] : v;
    real sum = curve[4];
    for (int i = 3; i >= 0; i--)
      sum = curve[i] + (x - levels[i]) * sum;
    return sum;
  endfunction

  // Bootstrap attenuation: the gate of MS stands a_m(v_s) vdd above the
  // input v_s at the start of the track phase, when CB shares its charge,
  // less k_prev for each volt that the value held before, v_h, stands above
  // v_s, as the channel forms between the two. Within the phase the gate
  // follows the input with a gain of 1 - k_track.
  function automatic real gate_drive(real v, real v_start, real v_held);
    return at_level(a_m_curve, v_start) * vdd - k_prev * (v_held - v_start) - k_track * (v - v_start);
  endfunction

  // MS in triode: the on-resistance characterised at the drive a_m(v) vdd,
  // scaled by the overdrive that the gate has now.
  function automatic real switch_resistance(real v, real drive);
    real threshold = at_level(vth_curve, v);
    real overdrive = drive - threshold;
    if (overdrive <= 0.0)
      fail($sformatf("MS has no overdrive at %g V (drive %g V, threshold %g V)", v, drive, threshold));
    return at_level(ron_curve, v) * (at_level(a_m_curve, v) * vdd - threshold) / overdrive;
  endfunction

  function automatic real track_tau(real v, real drive);
    return (rs + switch_resistance(v, drive)) * c_out;
  endfunction

  function automatic real static_tau(real v);
    return track_tau(v, at_level(a_m_curve, v) * vdd);
  endfunction

  function automatic void prepare();
    real tau, tau_low, step;

    fit(ron, ron_curve);
    fit(t_cut, t_cut_curve);
    fit(a_m, a_m_curve);
    fit(k_a_aux, k_a_aux_curve);
    fit(vth, vth_curve);
    fit(q_main_residual, q_main_residual_curve);
    fit(q_dummy_residual, q_dummy_residual_curve);

    // a switch of no resistance and a source of none is an ideal switch
    ideal_track = rs == 0.0;
    foreach (ron[i]) ideal_track &= ron[i] == 0.0;
    if (ideal_track) begin
      track_steps = 1;
      return;
    end

    // time constant over the range at the static drive, between the levels too
    tau_low = static_tau(levels[0]);
    for (int i = 1; i <= 200; i++) begin
      tau = static_tau(levels[0] + i * (levels[4] - levels[0]) / 200.0);
      tau_low = tau < tau_low ? tau : tau_low;
    end

    if (tau_low < 0.5e-12)
      fail($sformatf("track time constant of %g s is below 0.5 ps somewhere in the range", tau_low));
    // a tenth of the shortest static time constant, as the drive moves it within the phase
    step = tau_low / 10.0 < 5e-12 ? tau_low / 10.0 : 5e-12;
    track_steps = int'($ceil(t_track / step));
  endfunction

endpackage


module th_half #(
    parameter real SIDE = 1.0,
    parameter int STREAM = 0
) (
    input  logic            clk,
    input  real             edge_time,
    input  real             amplitude,
    input  real             frequency,
    input  bit              noise,
    input  longint unsigned seed,
    output real             held
);
  import th_model_params::*;

  bit started;
  longint unsigned state;

  function automatic real vin(real t);
    return vcm + SIDE * amplitude * $sin(2.0 * PI * frequency * t);
  endfunction

  function automatic real slope(real input_level, real out, real v_start, real v_held);
    return (input_level - out) / track_tau(out, gate_drive(input_level, v_start, v_held));
  endfunction

  // the cut-off lies t_cut(v) after the edge, v being the input at the cut-off itself
  function automatic real cut_off(real clock_edge);
    real t = clock_edge;
    repeat (4) t = clock_edge + at_level(t_cut_curve, vin(t));
    return t;
  endfunction

  // fourth-order Runge-Kutta in fixed steps over the track window
  function automatic real track(real start, real stop, real out);
    real step = (stop - start) / track_steps;
    real t, at_start, at_middle, at_end, k1, k2, k3, k4;
    real v_start = vin(start);
    real v_held = out;

    if (ideal_track) return vin(stop);

    at_end = v_start;
    for (int i = 0; i < track_steps; i++) begin
      t = start + i * step;
      at_start = at_end;
      at_middle = vin(t + step / 2.0);
      at_end = vin(t + step);
      k1 = slope(at_start, out, v_start, v_held);
      k2 = slope(at_middle, out + step / 2.0 * k1, v_start, v_held);
      k3 = slope(at_middle, out + step / 2.0 * k2, v_start, v_held);
      k4 = slope(at_end, out + step * k3, v_start, v_held);
      out += step / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4);
    end
    return out;
  endfunction

  // Charge left on the held node, coulombs: the channel's share of the
  // overdrive at the cut-off and the overlap's of the gate swing, plus what
  // these two terms leave of the charge measured at each level. The dummy's
  // charge is measured at the characterised order margin, so that margin is
  // in it already.
  function automatic real main_charge(real v, real drive);
    real threshold = at_level(vth_curve, v);
    return q_main[0] * (drive - threshold) + q_main[1] * (v + threshold)
         + at_level(q_main_residual_curve, v);
  endfunction

  function automatic real dummy_charge(real v);
    real boost = at_level(k_a_aux_curve, v) * vdd;
    return q_dummy[0] * (boost - at_level(vth_curve, v)) + q_dummy[1] * (v + boost)
         + at_level(q_dummy_residual_curve, v);
  endfunction

  // splitmix64
  function automatic real uniform();
    longint unsigned z;
    state += 64'h9e3779b97f4a7c15;
    z = state;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    z = z ^ (z >> 31);
    return (real'(z >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Box-Muller
  function automatic real gaussian();
    real radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * PI * uniform());
  endfunction

  // sampled on the falling edge of clk
  always @(negedge clk) begin
    real cut, start, earlier, out, pedestal;

    if (!started) state = seed * 64'd2 + 64'(STREAM);

    cut = cut_off(edge_time);
    start = cut - t_track;
    earlier = started ? held : vcm;
    out = track(start, cut, earlier);

    pedestal = (main_charge(out, gate_drive(vin(cut), vin(start), earlier)) + dummy_charge(out)) / c_h;
    held <= out + pedestal + (noise ? sigma_n * gaussian() : 0.0);
    started <= 1'b1;
  end

endmodule


module th_model;
  import th_model_params::*;

  // name and number of values of every line of the parameter file
  int value_count[string] = '{
      "vdd": 1, "vcm": 1, "tper": 1, "rs": 1, "c_out": 1,
      "levels": 5, "ron": 5, "t_cut": 5, "vth_cut": 1, "t_track": 1,
      "a_m": 5, "k_a_aux": 5, "vth": 5, "k_track": 1, "k_prev": 1, "order_margin": 1, "c_h": 1,
      "q_main": 2, "q_dummy": 2, "q_main_residual": 5, "q_dummy_residual": 5,
      "sigma_n": 1, "skew_pn": 1
  };

  logic clk = 1'b1;
  real edge_p, edge_n, amplitude, frequency;
  real held_p, held_n;
  bit noise;
  longint unsigned seed;

  th_half #(.SIDE(1.0), .STREAM(0)) half_p (
      .clk, .edge_time(edge_p), .amplitude, .frequency, .noise, .seed, .held(held_p)
  );

  th_half #(.SIDE(-1.0), .STREAM(1)) half_n (
      .clk, .edge_time(edge_n), .amplitude, .frequency, .noise, .seed, .held(held_n)
  );

  // words

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_number(string word);
    int i = 0;
    int digits = 0;
    if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
    while (i < word.len() && is_digit(word[i])) begin
      i++;
      digits++;
    end
    if (i < word.len() && word[i] == ".") begin
      i++;
      while (i < word.len() && is_digit(word[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
      i++;
      if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
      if (i == word.len() || !is_digit(word[i])) return 1'b0;
      while (i < word.len() && is_digit(word[i])) i++;
    end
    return i == word.len();
  endfunction

  function automatic bit is_count(string word);
    if (word.len() == 0 || word.len() > 15) return 1'b0;
    for (int i = 0; i < word.len(); i++)
      if (!is_digit(word[i])) return 1'b0;
    return 1'b1;
  endfunction

  function automatic longint count_of(string word);
    longint value = 0;
    for (int i = 0; i < word.len(); i++)
      value = value * 10 + longint'(word[i]) - 48;
    return value;
  endfunction

  function automatic void split(string line, ref string words[$]);
    string word = "";
    words.delete();
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == "\r") begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(line[i])};
      end
    end
    if (word.len() > 0) words.push_back(word);
  endfunction

  // command line

  function automatic string argument(string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) fail($sformatf("missing +%s=", name));
    return text;
  endfunction

  function automatic real real_argument(string name);
    string text = argument(name);
    if (!is_number(text)) fail($sformatf("+%s=%s is not a number", name, text));
    return text.atoreal();
  endfunction

  function automatic longint count_argument(string name);
    string text = argument(name);
    if (!is_count(text)) fail($sformatf("+%s=%s is not a whole number", name, text));
    return count_of(text);
  endfunction

  // parameter file

  function automatic void store(string name, real values[$]);
    case (name)
      "vdd": vdd = values[0];
      "vcm": vcm = values[0];
      "tper": tper = values[0];
      "rs": rs = values[0];
      "c_out": c_out = values[0];
      // the threshold behind t_cut, which the model does not need again
      "vth_cut": ;
      "t_track": t_track = values[0];
      // the margin at which the dummy's charge was measured, which is in that charge
      "order_margin": ;
      "k_track": k_track = values[0];
      "k_prev": k_prev = values[0];
      "c_h": c_h = values[0];
      "sigma_n": sigma_n = values[0];
      "skew_pn": skew_pn = values[0];
      "levels": foreach (levels[i]) levels[i] = values[i];
      "ron": foreach (ron[i]) ron[i] = values[i];
      "t_cut": foreach (t_cut[i]) t_cut[i] = values[i];
      "a_m": foreach (a_m[i]) a_m[i] = values[i];
      "k_a_aux": foreach (k_a_aux[i]) k_a_aux[i] = values[i];
      "vth": foreach (vth[i]) vth[i] = values[i];
      "q_main": foreach (q_main[i]) q_main[i] = values[i];
      "q_dummy": foreach (q_dummy[i]) q_dummy[i] = values[i];
      "q_main_residual": foreach (q_main_residual[i]) q_main_residual[i] = values[i];
      "q_dummy_residual": foreach (q_dummy_residual[i]) q_dummy_residual[i] = values[i];
      default: fail($sformatf("no place for parameter %s", name));
    endcase
  endfunction

  // Blank lines and lines starting with # are skipped.
  function automatic void read_params(string path);
    int file;
    int line_number = 0;
    string line, name;
    string words[$];
    real values[$];
    bit seen[string];

    file = $fopen(path, "r");
    if (file == 0) fail($sformatf("cannot read the parameter file %s", path));

    while ($fgets(line, file) > 0) begin
      line_number++;
      split(line, words);
      if (words.size() == 0 || words[0][0] == "#") continue;

      name = words[0];
      if (!value_count.exists(name))
        fail($sformatf("%s:%0d: unknown parameter %s", path, line_number, name));
      if (seen.exists(name))
        fail($sformatf("%s:%0d: %s is given twice", path, line_number, name));
      if (words.size() - 1 != value_count[name])
        fail($sformatf("%s:%0d: %s takes %0d values, not %0d",
                       path, line_number, name, value_count[name], words.size() - 1));

      values.delete();
      for (int i = 1; i < words.size(); i++) begin
        if (!is_number(words[i]))
          fail($sformatf("%s:%0d: value %0d of %s is not a number (%s)", path, line_number, i, name, words[i]));
        values.push_back(words[i].atoreal());
      end
      store(name, values);
      seen[name] = 1'b1;
    end
    $fclose(file);

    foreach (value_count[required])
      if (!seen.exists(required)) fail($sformatf("%s gives no %s", path, required));
  endfunction

  function automatic void check_params();
    if (vdd <= 0.0) fail("vdd must be positive");
    if (tper <= 0.0) fail("tper must be positive");
    if (c_h <= 0.0) fail("c_h must be positive");
    if (rs < 0.0 || c_out < 0.0) fail("rs and c_out must not be negative");
    if (sigma_n < 0.0) fail("sigma_n must not be negative");
    if (k_track < 0.0 || k_track >= 1.0) fail("k_track must lie from 0 up to 1");
    if (k_prev <= -1.0 || k_prev >= 1.0) fail("k_prev must lie between -1 and 1");
    if (t_track <= 0.0 || t_track >= tper) fail("t_track must lie between 0 and tper");
    if (skew_pn <= -tper / 2.0 || skew_pn >= tper / 2.0) fail("skew_pn must be within half a period");
    for (int i = 0; i < 5; i++) begin
      if (ron[i] < 0.0) fail("ron must not be negative");
      if (t_cut[i] <= -tper / 2.0 || t_cut[i] >= tper / 2.0) fail("t_cut must be within half a period");
      if (i > 0 && levels[i] <= levels[i - 1]) fail("levels must rise");
    end
  endfunction

  // run

  initial begin
    string params_path, out_path;
    longint points, warmup;
    real cycles;
    int out_file;

    params_path = argument("params");
    out_path = argument("out");
    points = count_argument("points");
    cycles = real_argument("cycles");
    amplitude = real_argument("amplitude");
    warmup = count_argument("warmup");
    seed = 64'(count_argument("seed"));
    case (argument("noise"))
      "0": noise = 1'b0;
      "1": noise = 1'b1;
      default: fail("+noise= takes 0 or 1");
    endcase
    if (points < 1) fail("+points= must be at least 1");
    if (cycles < 0.0) fail("+cycles= must not be negative");
    if (amplitude < 0.0) fail("+amplitude= must not be negative");

    read_params(params_path);
    check_params();
    prepare();
    frequency = cycles / (points * tper);

    out_file = $fopen(out_path, "w");
    if (out_file == 0) fail($sformatf("cannot write %s", out_path));

    // Simulated time only orders the edges. The model keeps its own time in edge_p and edge_n.
    for (longint k = -warmup; k < points; k++) begin
      edge_p = k * tper;
      edge_n = edge_p + skew_pn;
      clk = 1'b0;
      #1;
      if (k >= 0) $fdisplay(out_file, "%.9e", held_p - held_n);
      clk = 1'b1;
      #1;
    end
    $fclose(out_file);
  end

endmodule
