// The 500 MHz stream of the clock-gated adaptive PTFF paper (section 4) through one flip-flop model
`timescale 1ns/1ps

module paper_stream;

	// 0% all zeros, 0% all ones, 12.5%, 25%, 50% and 100%, four cycles each and eight for 12.5%
	localparam CYCLES = 28;
	localparam [0:CYCLES - 1] STREAM = 28'b0000_1111_00000001_0001_0011_0101;

	reg CLK = 1'b0;
	reg D, captured;
	wire Q;
	integer cycle, sample = 0;

	`CELL dut (.CLK(CLK), .D(D), .Q(Q));

	// The paper does not place the D edge, so D changes on the falling edge, half a 2 ns period from each rising edge
	initial begin
		for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
			D = STREAM[cycle];
			#1 CLK = 1'b1;
			#1 CLK = 1'b0;
		end
		#1 $finish;
	end

	// Q is read just before the next rising edge
	always @(posedge CLK) begin
		captured = D;
		#1.9 $display("cycle %0d D %b Q %b", sample, captured, Q);
		sample = sample + 1;
	end

endmodule
