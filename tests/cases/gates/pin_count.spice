* Test input written for tests/test_gates.py: a nand2 with one node short of its model's pins
.SUBCKT tiny a y
X0 y a sg13g2_nand2_1
.ENDS tiny
