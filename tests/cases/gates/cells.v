// Test input written for tests/test_gates.py: the kit's cell models cut down to their ports
module sg13g2_inv_1 (Y, A);
	output Y;
	input A;
endmodule
module sg13g2_nand2_1 (Y, A, B);
	output Y;
	input A, B;
endmodule
module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
endmodule
module sg13g2_slgcp_1 (GCLK, GATE, CLK, SCE);
	output GCLK;
	input GATE, CLK, SCE;
endmodule
