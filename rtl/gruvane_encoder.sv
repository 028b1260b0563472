`timescale 1ns / 1ps
module gruvane_encoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [30:0] therm,
  output logic [4:0]  code
);

  logic [30:0] therm_q;
  logic [32:0] padded;
  logic [30:0] hot;
  logic [4:0]  code_next;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      therm_q <= '0;
    else
      therm_q <= therm;

  // ones assumed below bit 0, a zero above bit 30
  assign padded = {1'b0, therm_q, 1'b1};

  // two ones followed by a zero
  assign hot = padded[30:0] & padded[31:1] & ~padded[32:2];

  // one-hot to binary rom
  always_comb begin
    code_next = '0;
    for (int i = 0; i < 31; i++)
      if (hot[i])
        code_next = code_next | 5'(i + 1);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      code <= '0;
    else
      code <= code_next;

endmodule
