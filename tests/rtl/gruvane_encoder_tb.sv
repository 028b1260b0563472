`timescale 1ns / 1ps
module gruvane_encoder_tb;

  localparam real PERIOD = 4.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [30:0] therm = 'x;
  logic [4:0]  code;

  logic [30:0] word;

  int passed = 0;
  int failures = 0;
  int reset_unknowns = 0;

  logic [4:0]  expected [0:1];
  logic        armed [0:1];
  string       label [0:1];

  gruvane_encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

  always #(PERIOD / 2) clk = ~clk;

  function automatic logic [30:0] ones(int count);
    return count >= 31 ? '1 : (31'(1) << count) - 31'(1);
  endfunction

  // golden model: every bit that is a one over a one and under a zero adds its code
  function automatic logic [4:0] golden(logic [30:0] value);
    logic [4:0] result = '0;
    for (int i = 0; i < 31; i++) begin
      logic below = (i == 0) ? 1'b1 : value[i - 1];
      logic above = (i == 30) ? 1'b0 : value[i + 1];
      if (value[i] && below && !above)
        result = result | 5'(i + 1);
    end
    return result;
  endfunction

  task automatic check(string what, logic [4:0] want);
    if (code === want) begin
      passed++;
    end else begin
      failures++;
      $display("FAIL %s: code %b, expected %0d", what, code, want);
    end
  endtask

  task automatic flush();
    armed[0] = 1'b0;
    armed[1] = 1'b0;
  endtask

  // therm changes on the falling edge, as the latches do, and code is checked
  // there, two rising edges after the value that produced it
  task automatic apply(logic [30:0] value, logic [4:0] want, string what);
    @(negedge clk);
    if (armed[1])
      check(label[1], expected[1]);
    expected[1] = expected[0];
    armed[1] = armed[0];
    label[1] = label[0];
    expected[0] = want;
    armed[0] = 1'b1;
    label[0] = what;
    therm = value;
  endtask

  task automatic drain();
    repeat (2) apply('0, 5'd0, "drain");
  endtask

  task automatic count_unknowns(string what);
    int count = 0;
    for (int b = 0; b < 5; b++)
      if ($isunknown(code[b]))
        count++;
    if (count > 0)
      $display("UNKNOWN %s: code %b", what, code);
    reset_unknowns += count;
  endtask

  initial begin
    flush();

    // reset at power-up with therm unknown and the clock running
    rst_n = 1'b0;
    #0.1;
    count_unknowns("power-up reset");
    check("power-up reset", 5'd0);
    repeat (3) begin
      @(posedge clk);
      #0.1;
      count_unknowns("reset held, therm unknown");
      check("reset held, therm unknown", 5'd0);
    end
    therm = '1;
    @(posedge clk);
    #0.1;
    count_unknowns("reset held, therm ones");
    check("reset held, therm ones", 5'd0);

    // release between edges, first code after two rising edges
    @(negedge clk);
    #0.5;
    rst_n = 1'b1;
    @(posedge clk);
    #0.1;
    count_unknowns("first edge after reset");
    check("first edge after reset", 5'd0);
    @(posedge clk);
    #0.1;
    count_unknowns("second edge after reset");
    check("second edge after reset", 5'd31);

    // every thermometer code, up, down and alternating ends
    flush();
    for (int j = 0; j <= 31; j++)
      apply(ones(j), 5'(j), $sformatf("code %0d rising", j));
    for (int j = 31; j >= 0; j--)
      apply(ones(j), 5'(j), $sformatf("code %0d falling", j));
    for (int j = 0; j <= 31; j++) begin
      apply(ones(j), 5'(j), $sformatf("code %0d after 31", j));
      apply(ones(31 - j), 5'(31 - j), $sformatf("code %0d after %0d", 31 - j, j));
    end

    // single bubble: the comparator below the top one reads zero
    for (int j = 2; j <= 31; j++)
      apply(ones(j) & ~(31'(1) << (j - 2)), 5'(j - 2), $sformatf("single bubble under one %0d", j - 1));

    // double bubble: the two comparators below the top one read zero
    for (int j = 3; j <= 31; j++)
      apply(ones(j) & ~(31'(3) << (j - 3)), 5'(j - 3), $sformatf("double bubble under one %0d", j - 1));

    // isolated one anywhere above the run, singly and in pairs
    for (int j = 0; j <= 29; j++)
      for (int k = j + 1; k <= 30; k++) begin
        apply(ones(j) | (31'(1) << k), 5'(j), $sformatf("stray one %0d over code %0d", k, j));
        if (k + 2 <= 30)
          apply(ones(j) | (31'(1) << k) | (31'(1) << (k + 2)), 5'(j),
                $sformatf("stray ones %0d and %0d over code %0d", k, k + 2, j));
      end

    // a zero deep inside the run leaves two hot positions, which the rom merges
    for (int j = 4; j <= 31; j++)
      for (int b = 1; b <= j - 3; b++)
        apply(ones(j) & ~(31'(1) << b), golden(ones(j) & ~(31'(1) << b)),
              $sformatf("buried zero %0d under code %0d", b, j));

    // random words against the golden model
    for (int n = 0; n < 2000; n++) begin
      word = 31'($urandom);
      apply(word, golden(word), $sformatf("random %h", word));
    end
    drain();

    // asynchronous reset in mid-cycle clears code at once
    flush();
    apply(ones(20), 5'd20, "before reset");
    apply(ones(7), 5'd7, "before reset");
    @(posedge clk);
    #0.1;
    check("code 20 before mid-cycle reset", 5'd20);
    #0.7;
    rst_n = 1'b0;
    #0.1;
    count_unknowns("mid-cycle reset");
    check("mid-cycle reset", 5'd0);
    repeat (2) begin
      @(posedge clk);
      #0.1;
      count_unknowns("mid-cycle reset held");
      check("mid-cycle reset held", 5'd0);
    end
    @(negedge clk);
    therm = ones(12);
    rst_n = 1'b1;
    @(posedge clk);
    #0.1;
    check("first edge after second reset", 5'd0);
    @(posedge clk);
    #0.1;
    check("second edge after second reset", 5'd12);

    $display("checks = %0d", passed + failures);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("%0d passed, %0d failed", passed, failures);
    $finish;
  end

  initial begin
    #1ms;
    $display("FAIL bench timed out");
    $fatal(1);
  end

endmodule
