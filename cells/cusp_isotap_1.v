// cusp_isotap_1: isolated p-well tap, no logic
`timescale 1ns/1ps

module cusp_isotap_1 (VBN);
	inout VBN;
endmodule
