`timescale 1ns/10ps

module lef_case (A, Y, VBN);
	input A;
	output Y;
	inout VBN;

	assign Y = ~A;
endmodule
