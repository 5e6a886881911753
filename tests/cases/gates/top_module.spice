* Test input written for tests/test_gates.py: the module written by write_spice as the top one
X0 y a sg13g2_inv_1
