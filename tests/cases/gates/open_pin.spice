* Test input written for tests/test_gates.py: a nand2 with pin B left out, as write_spice gives it
.SUBCKT tiny a y
X0 y a open_0 sg13g2_nand2_1
.ENDS tiny
