/* Test input written for tests/test_gates.py: an instance with a pin left out */
module tiny(a, y);
  input a;
  output y;
  sg13g2_nand2_1 _1_ (
    .A(a),
    .Y(y)
  );
endmodule
