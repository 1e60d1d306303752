// cusp_tgpff_1: TG pulsed latch, a positive-edge D flip-flop at its pins
`timescale 1ns/1ps

`ifndef YOSYS
`ifndef CUSP_PFF_STATE
`define CUSP_PFF_STATE
primitive cusp_pff_state (q, clk, d, notifier);

	output q;
	reg q;
	input clk, d, notifier;

	table
	//	clk	d	notifier	: q	: q+
		(01)	0	?		: ?	: 0;
		(01)	1	?		: ?	: 1;
		(0x)	0	?		: 0	: 0;
		(0x)	1	?		: 1	: 1;
		(x1)	0	?		: 0	: 0;
		(x1)	1	?		: 1	: 1;
		(?0)	?	?		: ?	: -;
		(1x)	?	?		: ?	: -;
		b	*	?		: ?	: -;
		?	?	*		: ?	: x;
	endtable

endprimitive
`endif
`endif

`celldefine
module cusp_tgpff_1 (CLK, D, Q);

	input CLK, D;
	output Q;
	reg notifier;
	wire delayed_CLK, delayed_D, state;

	// Yosys reads neither a UDP nor a notifier, so it gets a plain flip-flop and the CLK->Q path
`ifdef YOSYS
	reg plain_state;
	always @(posedge CLK)
		plain_state <= D;
	assign state = plain_state;
`else
	cusp_pff_state latch (state, delayed_CLK, delayed_D, notifier);
`endif
	buf (Q, state);

endmodule
`endcelldefine
