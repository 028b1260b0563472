`timescale 1ns / 1ps
module logic_tb;

  localparam real PERIOD = 4.0;
  localparam real COMMON = 0.75;
  localparam real LSB = 0.8 / 32;
  localparam real MARGIN = 0.15;

  // 26 codes, every sample at least 0.22 LSB from a transition
  localparam int SINE_SAMPLES = 32;
  localparam int SINE_CYCLES = 7;
  localparam real SINE_AMPLITUDE = 0.394;
  localparam real SINE_PHASE = 0.1595;
  localparam real PI = 3.14159265358979;

  logic clk = 1'b0;
  logic rst_n;
  logic bubble_rst_n;
  real vrt = COMMON;
  real vrb = COMMON;
  real vinp = COMMON;
  real vinn = COMMON;
  real bubble_vinp = COMMON;
  real bubble_vinn = COMMON;
  logic [30:0] therm, bubble_therm;
  logic [4:0] code, bubble_code;

  int checks = 0;
  int failures = 0;
  int reset_unknowns = 0;
  int bubble_words = 0;
  realtime released;
  bit visited [0:31];

  // nominal samples in flight: [0] is sampled on the next edge, [2] has its code out
  real   pending_input [0:2];
  bit    pending_armed [0:2];
  string pending_label [0:2];

  // bubble case: thermometer words of the last two samples
  logic [30:0] word [0:1];
  bit          word_armed [0:1];

  gruvane_adc_model nominal (
    .vinp(vinp), .vinn(vinn), .vrt(vrt), .vrb(vrb),
    .clk(clk), .rst_n(rst_n), .therm(therm), .code(code)
  );

  gruvane_adc_model #(.PARAMS_PLUSARG("bubble_params")) bubble (
    .vinp(bubble_vinp), .vinn(bubble_vinn), .vrt(vrt), .vrb(vrb),
    .clk(clk), .rst_n(bubble_rst_n), .therm(bubble_therm), .code(bubble_code)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  function automatic int ideal(real value);
    int result = int'($floor(value / LSB)) + 16;
    return result < 0 ? 0 : result > 31 ? 31 : result;
  endfunction

  // in LSB, to the nearest of the 31 transitions at (j - 16) LSB
  function automatic real distance(real value);
    real x = value / LSB;
    real nearest = $floor(x + 0.5);
    nearest = nearest < -15.0 ? -15.0 : nearest > 15.0 ? 15.0 : nearest;
    return x > nearest ? x - nearest : nearest - x;
  endfunction

  // the specified corrector: two ones followed by a zero, ones below bit 0 and a zero above bit 30
  function automatic logic [4:0] corrected(logic [30:0] value);
    logic [32:0] padded = {1'b0, value, 1'b1};
    logic [4:0] result = '0;
    for (int i = 0; i < 31; i++)
      if (padded[i] && padded[i + 1] && !padded[i + 2])
        result = result | 5'(i + 1);
    return result;
  endfunction

  function automatic real sine(int n);
    return SINE_AMPLITUDE * $sin(2.0 * PI * SINE_CYCLES * n / SINE_SAMPLES + SINE_PHASE);
  endfunction

  task automatic compare(logic [4:0] got, int want, string what);
    checks++;
    if (got !== 5'(want)) begin
      failures++;
      $display("FAIL %s: code %b, expected %0d", what, got, want);
    end
  endtask

  // a sample that lost its registers to a reset reads code 0
  task automatic check_nominal();
    realtime registered = $realtime - 1.5 * PERIOD;
    if (!pending_armed[2])
      return;
    if (rst_n && released < registered)
      compare(code, ideal(pending_input[2]), pending_label[2]);
    else
      compare(code, 0, {pending_label[2], " in reset"});
  endtask

  // the pins change mid-cycle, a half period before the edge that samples them
  task automatic convert(real value, string what, bit armed = 1'b1);
    @(negedge clk);
    check_nominal();
    for (int i = 2; i > 0; i--) begin
      pending_input[i] = pending_input[i - 1];
      pending_armed[i] = pending_armed[i - 1];
      pending_label[i] = pending_label[i - 1];
    end
    pending_input[0] = value;
    pending_armed[0] = armed;
    pending_label[0] = $sformatf("%s at %.4f V", what, value);
    if (armed && distance(value) < MARGIN) begin
      failures++;
      $display("FAIL stimulus: %s at %.4f V is %.3f LSB from a transition", what, value, distance(value));
    end
    vinp = COMMON + value / 2.0;
    vinn = COMMON - value / 2.0;
  endtask

  task automatic convert_bubble(real value, bit armed = 1'b1);
    @(negedge clk);
    if (word_armed[1])
      compare(bubble_code, corrected(word[1]), $sformatf("bubble case, word %b", word[1]));
    word[1] = word[0];
    word_armed[1] = word_armed[0];
    word[0] = bubble_therm;
    word_armed[0] = armed;
    if (armed && (bubble_therm & (bubble_therm + 31'd1)) != '0)
      bubble_words++;
    bubble_vinp = COMMON + value / 2.0;
    bubble_vinn = COMMON - value / 2.0;
  endtask

  // unknown code bits at every clk edge, from the first reset on
  always @(clk)
    for (int b = 0; b < 5; b++) begin
      if ($isunknown(code[b]))
        reset_unknowns++;
      if ($isunknown(bubble_code[b]))
        reset_unknowns++;
    end

  initial begin
    rst_n = 1'b0;
    bubble_rst_n = 1'b0;
    wait (nominal.ready && bubble.ready);
    vrt = COMMON + 0.2 * nominal.th_gain;
    vrb = COMMON - 0.2 * nominal.th_gain;

    @(negedge clk);
    #0.5;
    rst_n = 1'b1;
    bubble_rst_n = 1'b1;
    released = $realtime;

    fork
      begin
        // slow ramp, three samples an LSB, each a sixth of an LSB or more from a transition
        for (int step = -17 * 3; step < 17 * 3; step++) begin
          visited[ideal((step + 0.5) * LSB / 3.0)] = 1'b1;
          convert((step + 0.5) * LSB / 3.0, "ramp");
        end
        foreach (visited[c])
          if (!visited[c]) begin
            failures++;
            $display("FAIL stimulus: the ramp never reaches code %0d", c);
          end

        // coherent sine, held for each conversion
        for (int n = 0; n < SINE_SAMPLES; n++)
          convert(sine(n), $sformatf("sine sample %0d", n));

        // the same sine again, with reset asserted mid-cycle and released three edges later
        fork
          for (int n = 0; n < SINE_SAMPLES; n++)
            convert(sine(n), $sformatf("sine sample %0d, reset pass", n));
          begin
            repeat (10) @(negedge clk);
            #0.7;
            rst_n = 1'b0;
            #0.1;
            compare(code, 0, "code just after reset is asserted");
            repeat (3) @(posedge clk);
            @(negedge clk);
            #0.5;
            rst_n = 1'b1;
            released = $realtime;
          end
        join

        repeat (3) convert(0.0, "drain", 1'b0);
      end

      begin
        // bubble case, a ramp from -2 to +3 LSB in steps of a twentieth of an LSB
        for (int step = -40; step <= 60; step++)
          convert_bubble(step * LSB / 20.0);
        repeat (3) convert_bubble(0.0, 1'b0);
      end
    join

    if (bubble_words == 0) begin
      failures++;
      $display("FAIL stimulus: the bubble case showed no bubble");
    end

    $display("checks = %0d", checks);
    $display("bubble_words = %0d", bubble_words);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  initial begin
    #1ms;
    $fatal(1, "logic_tb: timed out");
  end

endmodule
