`timescale 1ns / 1ps
module encoder_replay;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [30:0] therm;
  logic [4:0]  code;

  logic        reset_word;
  logic [30:0] therm_word;
  string       path;
  int          file;
  int          count;

  gruvane_encoder encoder (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

  initial begin
    if (!$value$plusargs("words=%s", path))
      $fatal(1, "no word file, expected +words=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "%s: cannot open", path);
    if ($fscanf(file, "%d\n", count) != 1 || count < 1)
      $fatal(1, "%s: no word count on the first line", path);

    // one clock per word, reset and therm set half a cycle ahead of the edge
    for (int n = 0; n < count; n++) begin
      if ($fscanf(file, "%b %b\n", reset_word, therm_word) != 2)
        $fatal(1, "%s: word %0d of %0d missing", path, n + 1, count);
      if ($isunknown({reset_word, therm_word}))
        $fatal(1, "%s: word %0d holds an unknown bit", path, n + 1);
      rst_n = reset_word;
      therm = therm_word;
      #2 clk = 1'b1;
      #1;
      if ($isunknown(code))
        $fatal(1, "code %b after word %0d", code, n + 1);
      $display("%b", code);
      #1 clk = 1'b0;
    end

    if ($fgetc(file) != -1)
      $fatal(1, "%s: more than %0d words", path, count);
    $fclose(file);
  end

endmodule
