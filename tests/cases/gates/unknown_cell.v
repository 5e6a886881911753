/* Test input written for tests/test_gates.py: a cell that the kit's netlists lack */
module tiny(a, y);
  input a;
  output y;
  sg13g2_inv_9 _1_ (
    .A(a),
    .Y(y)
  );
endmodule
