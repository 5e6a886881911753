* Test input written for tests/test_gates.py: two nets that differ only in case
.SUBCKT tiny a y
X0 Net1 a sg13g2_inv_1
X1 y net1 sg13g2_inv_1
.ENDS tiny
