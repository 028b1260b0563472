`timescale 1ps / 1ps
module gruvane_encoder_cosim (
  input  logic [1:0]  control,
  input  logic [30:0] therm,
  output logic [4:0]  code
);

  // The Icarus shim of d_cosim holds a port in 32 bits, so a single 33-bit
  // input vector corrupts its top bit. clk and rst_n take a port of their own
  // ahead of therm, and d_cosim still sees the inputs in one list, most
  // significant bit of each port first: clk, rst_n, therm[30] .. therm[0].
  gruvane_encoder encoder (
    .clk   (control[1]),
    .rst_n (control[0]),
    .therm (therm),
    .code  (code)
  );

endmodule
