// The paper's bench at gate level: kit buffers on CLK and D, one of each of our flip-flops
module paper_stream_top (clk, d, q_tg, q_rp);

	input clk, d;
	output q_tg, q_rp;
	wire clk_buffered, d_buffered;

	sg13g2_buf_1 clock_buffer (.A(clk), .X(clk_buffered));
	sg13g2_buf_1 data_buffer (.A(d), .X(d_buffered));
	cusp_tgpff_1 tg (.CLK(clk_buffered), .D(d_buffered), .Q(q_tg));
	cusp_rppff_1 rp (.CLK(clk_buffered), .D(d_buffered), .Q(q_rp));

endmodule
