`timescale 1ns / 1ps
module gruvane_adc_model #(
  // a second instance in one simulation reads its file from another plusarg
  parameter string PARAMS_PLUSARG = "params"
) (
  input  real         vinp,
  input  real         vinn,
  input  real         vrt,
  input  real         vrb,
  input  logic        clk,
  input  logic        rst_n,
  output logic [30:0] therm,
  output logic [4:0]  code
);

  localparam int FIRST_NODES = 18;
  localparam int SECOND_NODES = 33;
  localparam int SIZE = SECOND_NODES;
  localparam real STEP = 0.01;  // ns
  localparam real PI = 3.14159265358979;

  // parameters, in SI units as the file gives them
  real th_gain, th_cubic, th_offset, th_delay, th_bandwidth, th_noise;
  real ladder_end;
  real pre_current, pre_width;
  real pre_offset [1:16];
  real r_load, r_avg, r_term;
  real if_current, if_width, if_shift, if_load;
  real gain_current, gain_width;
  real gain_offset [1:16];
  real gain_load, gain_interp, gain_term;
  real settled_fraction, cmp_noise, cmp_window, strobe_delay;
  real cmp_offset [1:31];

  string names [$];
  real   values [$];
  bit    seen [$];

  int seed = 1;
  bit ready = 1'b0;

  // one matrix for building and inverting, the two inverses kept
  real network [0:SIZE-1][0:SIZE-1];
  real inverse [0:SIZE-1][0:SIZE-1];
  real first_inverse [0:FIRST_NODES-1][0:FIRST_NODES-1];
  real second_inverse [0:SECOND_NODES-1][0:SECOND_NODES-1];
  real first_current [0:FIRST_NODES-1];
  real first [0:FIRST_NODES-1];
  real second_current [0:SECOND_NODES-1];
  real second [0:SECOND_NODES-1];

  // track-and-hold state, times in seconds
  real tau;
  real now, interval, pin_input, slope, decay;
  real track;
  real pin_last;
  real time_last;
  real held;
  real tap [1:16];
  real vref [1:16];

  initial therm = '0;

  gruvane_encoder encoder (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

  // parameter file

  function automatic void declare(string name);
    names.push_back(name);
    values.push_back(0.0);
    seen.push_back(1'b0);
  endfunction

  function automatic int find(string name);
    for (int i = 0; i < names.size(); i++)
      if (names[i] == name)
        return i;
    return -1;
  endfunction

  function automatic real value(string name);
    return values[find(name)];
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // sign, digits with one optional point, optional exponent, nothing after
  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-"))
      i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0)
      return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-"))
        i++;
      digits = 0;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
      if (digits == 0)
        return 1'b0;
    end
    return i == text.len();
  endfunction

  task automatic read_params();
    string path, line, name, text, extra;
    int file, count, index, number;

    declare("th_gain");
    declare("th_cubic");
    declare("th_offset");
    declare("th_delay");
    declare("th_bandwidth");
    declare("th_noise");
    declare("ladder_end");
    declare("pre_current");
    declare("pre_width");
    for (int k = 1; k <= 16; k++)
      declare($sformatf("pre_offset%0d", k));
    declare("r_load");
    declare("r_avg");
    declare("r_term");
    declare("if_current");
    declare("if_width");
    declare("if_shift");
    declare("if_load");
    declare("gain_current");
    declare("gain_width");
    for (int k = 1; k <= 16; k++)
      declare($sformatf("gain_offset%0d", k));
    declare("gain_load");
    declare("gain_interp");
    declare("gain_term");
    declare("settled_fraction");
    for (int j = 1; j <= 31; j++)
      declare($sformatf("cmp_offset%0d", j));
    declare("cmp_noise");
    declare("cmp_window");
    declare("strobe_delay");

    if (!$value$plusargs({PARAMS_PLUSARG, "=%s"}, path))
      $fatal(1, "gruvane_adc_model: no +%s=FILE", PARAMS_PLUSARG);
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "gruvane_adc_model: cannot open %s", path);

    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      while (line.len() > 0 && line[line.len() - 1] <= " ")
        line = line.substr(0, line.len() - 2);
      name = "";
      count = $sscanf(line, "%s %s %s", name, text, extra);
      if (count <= 0 || name == "")
        continue;
      if (count != 2)
        $fatal(1, "%s:%0d: expected 'name value', read '%s'", path, number, line);
      index = find(name);
      if (index < 0)
        $fatal(1, "%s:%0d: unknown parameter %s", path, number, name);
      if (seen[index])
        $fatal(1, "%s:%0d: %s given twice", path, number, name);
      if (!is_number(text))
        $fatal(1, "%s:%0d: %s has no number: %s", path, number, name, text);
      values[index] = text.atoreal();
      seen[index] = 1'b1;
    end
    $fclose(file);

    foreach (names[i])
      if (!seen[i])
        $fatal(1, "%s: %s missing", path, names[i]);

    th_gain = value("th_gain");
    th_cubic = value("th_cubic");
    th_offset = value("th_offset");
    th_delay = value("th_delay");
    th_bandwidth = value("th_bandwidth");
    th_noise = value("th_noise");
    ladder_end = value("ladder_end");
    pre_current = value("pre_current");
    pre_width = value("pre_width");
    for (int k = 1; k <= 16; k++)
      pre_offset[k] = value($sformatf("pre_offset%0d", k));
    r_load = value("r_load");
    r_avg = value("r_avg");
    r_term = value("r_term");
    if_current = value("if_current");
    if_width = value("if_width");
    if_shift = value("if_shift");
    if_load = value("if_load");
    gain_current = value("gain_current");
    gain_width = value("gain_width");
    for (int k = 1; k <= 16; k++)
      gain_offset[k] = value($sformatf("gain_offset%0d", k));
    gain_load = value("gain_load");
    gain_interp = value("gain_interp");
    gain_term = value("gain_term");
    settled_fraction = value("settled_fraction");
    for (int j = 1; j <= 31; j++)
      cmp_offset[j] = value($sformatf("cmp_offset%0d", j));
    cmp_noise = value("cmp_noise");
    cmp_window = value("cmp_window");
    strobe_delay = value("strobe_delay");

    if (th_bandwidth <= 0 || pre_width <= 0 || if_width <= 0 || gain_width <= 0 || r_load <= 0 || r_avg <= 0
        || r_term <= 0 || if_load <= 0 || gain_load <= 0 || gain_interp <= 0 || gain_term <= 0)
      $fatal(1, "%s: bandwidth, widths and resistances must be positive", path);
    // the decision uses the sample of its own cycle
    if (th_delay < 0 || strobe_delay <= th_delay)
      $fatal(1, "%s: strobe_delay must come after th_delay", path);
  endtask

  // conductance matrices of both stages' half circuits and their inverses

  function automatic void clear(int size);
    for (int a = 0; a < size; a++)
      for (int b = 0; b < size; b++)
        network[a][b] = 0.0;
  endfunction

  function automatic void connect(int a, int b, real resistance);
    network[a][a] += 1.0 / resistance;
    if (b >= 0) begin
      network[b][b] += 1.0 / resistance;
      network[a][b] -= 1.0 / resistance;
      network[b][a] -= 1.0 / resistance;
    end
  endfunction

  // node 0 bottom interface, 1 to 16 preamplifiers, 17 top interface; -1 is ground
  function automatic void build_first_stage();
    clear(FIRST_NODES);
    for (int k = 1; k <= 16; k++)
      connect(k, -1, r_load);
    connect(0, -1, if_load);
    connect(FIRST_NODES - 1, -1, if_load);
    for (int k = 1; k < 16; k++)
      connect(k, k + 1, r_avg);
    connect(0, 1, r_term);
    connect(16, 17, r_term);
  endfunction

  // node 0 bottom edge amplifier, 2k - 1 amplifier k, even nodes interpolated, 32 top edge amplifier
  function automatic void build_second_stage();
    clear(SECOND_NODES);
    for (int j = 1; j <= 31; j += 2)
      connect(j, -1, gain_load);
    connect(0, -1, gain_load);
    connect(SECOND_NODES - 1, -1, gain_load);
    for (int j = 1; j <= 30; j++)
      connect(j, j + 1, gain_interp);
    connect(0, 1, gain_term);
    connect(31, 32, gain_term);
  endfunction

  // gauss-jordan without pivoting, which is safe because the matrix is symmetric and diagonally dominant
  function automatic bit invert_network(int size);
    real pivot, factor;
    for (int a = 0; a < size; a++)
      for (int b = 0; b < size; b++)
        inverse[a][b] = (a == b) ? 1.0 : 0.0;
    for (int p = 0; p < size; p++) begin
      pivot = network[p][p];
      if (pivot <= 0.0)
        return 1'b0;
      for (int b = 0; b < size; b++) begin
        network[p][b] /= pivot;
        inverse[p][b] /= pivot;
      end
      for (int a = 0; a < size; a++)
        if (a != p && network[a][p] != 0.0) begin
          factor = network[a][p];
          for (int b = 0; b < size; b++) begin
            network[a][b] -= factor * network[p][b];
            inverse[a][b] -= factor * inverse[p][b];
          end
        end
    end
    return 1'b1;
  endfunction

  task automatic solve_networks();
    build_first_stage();
    if (!invert_network(FIRST_NODES))
      $fatal(1, "gruvane_adc_model: first-stage network matrix is singular");
    for (int a = 0; a < FIRST_NODES; a++)
      for (int b = 0; b < FIRST_NODES; b++)
        first_inverse[a][b] = inverse[a][b];

    build_second_stage();
    if (!invert_network(SECOND_NODES))
      $fatal(1, "gruvane_adc_model: second-stage network matrix is singular");
    for (int a = 0; a < SECOND_NODES; a++)
      for (int b = 0; b < SECOND_NODES; b++)
        second_inverse[a][b] = inverse[a][b];
  endtask

  // sources

  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) * 1.0e-6;
  endfunction

  // single-pole track, exact for an input that is linear over the step
  task advance();
    now = $realtime * 1.0e-9;
    interval = now - time_last;
    if (interval <= 0.0)
      return;
    pin_input = vinp - vinn;
    slope = (pin_input - pin_last) / interval;
    decay = $exp(-interval / tau);
    track = pin_input - slope * tau + (track - pin_last + slope * tau) * decay;
    pin_last = pin_input;
    time_last = now;
  endtask

  task automatic hold();
    advance();
    held = th_gain * (track + th_cubic * track ** 3) + th_offset + th_noise * gauss();
  endtask

  task automatic decide();
    real level;
    logic [30:0] word;

    // ladder taps and preamplifier references
    for (int k = 1; k <= 16; k++)
      tap[k] = vrb + (ladder_end + k - 1) * (vrt - vrb) / (2.0 * ladder_end + 15.0);
    for (int k = 1; k <= 16; k++)
      vref[k] = tap[k] - tap[17 - k];

    // first stage, norton currents into every node
    for (int k = 1; k <= 16; k++)
      first_current[k] = pre_current * $tanh((held - vref[k] - pre_offset[k]) / pre_width);
    first_current[0] = if_current * $tanh((held - vref[1]) / if_width) + if_shift;
    first_current[FIRST_NODES - 1] = if_current * $tanh((held - vref[16]) / if_width) - if_shift;
    for (int a = 0; a < FIRST_NODES; a++) begin
      first[a] = 0.0;
      for (int b = 0; b < FIRST_NODES; b++)
        first[a] += first_inverse[a][b] * first_current[b];
    end

    // second stage, driven by the first stage's outputs
    for (int k = 1; k <= 16; k++)
      second_current[2 * k - 1] = gain_current * $tanh((first[k] - gain_offset[k]) / gain_width);
    second_current[0] = gain_current * $tanh(first[0] / gain_width);
    second_current[SECOND_NODES - 1] = gain_current * $tanh(first[FIRST_NODES - 1] / gain_width);

    // comparator nodes, from the columns that carry a source
    for (int j = 1; j <= 31; j++) begin
      second[j] = second_inverse[j][0] * second_current[0]
                  + second_inverse[j][SECOND_NODES - 1] * second_current[SECOND_NODES - 1];
      for (int k = 1; k <= 16; k++)
        second[j] += second_inverse[j][2 * k - 1] * second_current[2 * k - 1];
    end

    // comparators
    for (int j = 1; j <= 31; j++) begin
      level = settled_fraction * second[j] - cmp_offset[j];
      if ((level < 0 ? -level : level) < cmp_window)
        word[j - 1] = $dist_uniform(seed, 0, 1) != 0;
      else
        word[j - 1] = level + cmp_noise * gauss() > 0.0;
    end
    therm = word;
  endtask

  initial begin
    void'($value$plusargs("seed=%d", seed));
    read_params();
    solve_networks();
    tau = 1.0 / (2.0 * PI * th_bandwidth);
    time_last = $realtime * 1.0e-9;
    pin_last = vinp - vinn;
    track = pin_last;
    ready = 1'b1;

    // pins are read after the other updates of the same time step, so that the driver's order does not matter
    forever begin
      #(STEP);
      #0 advance();
    end
  end

  always @(posedge clk)
    if (ready) begin
      #(th_delay * 1.0e9);
      #0 hold();
    end

  always @(posedge clk)
    if (ready) begin
      #(strobe_delay * 1.0e9);
      decide();
    end

endmodule
