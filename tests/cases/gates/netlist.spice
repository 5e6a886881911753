* Test input written for tests/test_gates.py by Yosys's write_spice from a small netlist
* in the form of the flow's synthesis output

.SUBCKT tiny clk rst_n en a.0 a.1 y q z
X0 state_0_ gated y rst_n sg13g2_dfrbpq_1
X1 gated en clk VSS sg13g2_slgcp_1
X2 y _000_ VDD sg13g2_nand2_1
X3 _000_ a.0 a.1 sg13g2_nand2_1
V0 state_0_ q DC 0
V1 VSS z DC 0
.ENDS tiny

************************
* end of SPICE netlist *
************************
