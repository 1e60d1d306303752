// cusp_tgpff_1: TG pulsed latch, a positive-edge D flip-flop at its pins
`timescale 1ns/10ps
`celldefine

module cusp_tgpff_1 (CLK, D, Q);

	input CLK, D;
	output Q;
	reg Q;

	always @(posedge CLK)
		Q <= D;

endmodule
`endcelldefine
