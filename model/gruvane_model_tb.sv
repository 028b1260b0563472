`timescale 1ns / 1ps
module gruvane_model_tb;

  localparam real PI = 3.14159265358979;
  localparam real COMMON = 0.75;
  localparam int LATENCY = 2;

  // the sine is redrawn every 10 ps, and the model integrates it as linear segments between them
  localparam real DRIVE_STEP = 0.01;

  real vinp = COMMON;
  real vinn = COMMON;
  real vrt, vrb;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [30:0] therm;
  logic [4:0] code;

  string out_path, mode;
  real fs = 250.0e6;
  real period;
  int samples, settle = 8;
  real cycles, amplitude, phase = 0.0;
  real omega, first_edge;
  real start, stop;
  real vin;
  real sampled [$];
  int file;

  gruvane_adc_model model (
    .vinp(vinp), .vinn(vinn), .vrt(vrt), .vrb(vrb),
    .clk(clk), .rst_n(rst_n), .therm(therm), .code(code)
  );

  function automatic real required(string name);
    real number;
    if (!$value$plusargs({name, "=%f"}, number))
      $fatal(1, "gruvane_model_tb: no +%s", name);
    return number;
  endfunction

  // edge n rises at (n + 1) periods, sample i is taken on edge settle + i
  function automatic real rising(int n);
    return (n + 1) * period;
  endfunction

  // omega in rad/ns, time from the first recorded edge
  function automatic real sine(real t);
    return amplitude * $sin(omega * (t - first_edge) + phase);
  endfunction

  function automatic real ramp(int i);
    if (i <= 0)
      return start;
    return start + (stop - start) * i / (samples - 1);
  endfunction

  task automatic drive(real value);
    vin = value;
    vinp = COMMON + value / 2.0;
    vinn = COMMON - value / 2.0;
  endtask

  // settings
  initial begin
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "gruvane_model_tb: no +out=FILE");
    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "gruvane_model_tb: no +mode=sine or +mode=ramp");
    vrt = required("vrt");
    vrb = required("vrb");
    void'($value$plusargs("fs=%f", fs));
    void'($value$plusargs("settle=%d", settle));
    samples = int'(required("samples"));
    if (samples < 2 || settle < 0)
      $fatal(1, "gruvane_model_tb: +samples must be 2 or more and +settle not negative");
    if (mode == "sine") begin
      cycles = required("cycles");
      amplitude = required("amplitude");
      void'($value$plusargs("phase=%f", phase));
    end else if (mode == "ramp") begin
      start = required("start");
      stop = required("stop");
    end else begin
      $fatal(1, "gruvane_model_tb: unknown +mode=%s", mode);
    end
    period = 1.0e9 / fs;
    omega = 2.0 * PI * fs * cycles / samples * 1.0e-9;
    first_edge = rising(settle);
    file = $fopen(out_path, "w");
    if (file == 0)
      $fatal(1, "gruvane_model_tb: cannot write %s", out_path);
  end

  // the processes below start once the settings are read

  // clock
  initial begin
    #0;
    for (int n = 0; n < settle + samples + LATENCY + 1; n++) begin
      #(rising(n) - $realtime);
      clk = 1'b1;
      #(period / 2.0);
      clk = 1'b0;
    end
  end

  // reset released at the first falling edge
  initial begin
    #0;
    #(rising(0) + period / 2.0);
    rst_n = 1'b1;
  end

  // pin input
  initial begin
    #0;
    if (mode == "sine") begin
      forever begin
        drive(sine($realtime));
        #(DRIVE_STEP);
      end
    end else begin
      // each step lands mid-cycle, a full half period before the sample
      drive(ramp(0));
      for (int i = 1; i < samples; i++) begin
        #(rising(settle + i) - period / 2.0 - $realtime);
        drive(ramp(i));
      end
    end
  end

  // pin input at each sampling edge
  always @(posedge clk) begin
    if (mode == "sine")
      sampled.push_back(sine($realtime));
    else
      sampled.push_back(vin);
  end

  always @(negedge clk)
    if (rst_n && $isunknown(code))
      $fatal(1, "gruvane_model_tb: code %b at %0t", code, $realtime);

  // codes two edges after their sample
  initial begin
    #0;
    for (int i = 0; i < samples; i++) begin
      #(rising(settle + i + LATENCY) + period / 2.0 - $realtime);
      $fdisplay(file, "%0d %.9f %0d", i, sampled[settle + i], code);
    end
    $fclose(file);
    $display("samples = %0d", samples);
    $finish;
  end

endmodule
