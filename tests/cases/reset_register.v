// A register with an asynchronous active-low reset and one without, for mapping onto elm-shield alone.
module reset_register (
  input clk,
  input rst_n,
  input [3:0] d,
  input [3:0] e,
  output reg [3:0] q,
  output reg [3:0] r
);

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      q <= 4'b0;
    else
      q <= d;

  always @(posedge clk)
    r <= e;

endmodule
