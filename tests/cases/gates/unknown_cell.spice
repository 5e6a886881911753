* Test input written for tests/test_gates.py: a cell that the kit's netlists lack
.SUBCKT tiny a y
X0 y a sg13g2_inv_9
.ENDS tiny
