/* Test input written for tests/test_gates.py: an output port tied to a constant by an assign */
module tiny(a, y, z);
  input a;
  output y;
  output z;
  sg13g2_inv_1 _1_ (
    .A(a),
    .Y(y)
  );
  assign z = 1'h0;
endmodule
