/* Test input written for tests/test_gates.py, in the form of the flow's synthesis output */
(* top = 1 *)
module tiny(clk, rst_n, a, y, q);
  input clk;
  wire clk;
  input rst_n;
  input [1:0] a;
  wire [1:0] a;
  output y;
  output q;
  wire _000_;
  wire \state$reg ;
  sg13g2_nand2_1 _1_ (
    .A(a[0]),
    .B(a[1]),
    .Y(_000_)
  );
  sg13g2_nand2_1 _2_ (
    .A(_000_),
    .B(1'h1),
    .Y(y)
  );
  sg13g2_dfrbpq_1 \state$_DFF_PN0_  (
    .CLK(clk),
    .D(y),
    .Q(\state$reg ),
    .RESET_B(rst_n)
  );
  assign q = \state$reg ;
endmodule
