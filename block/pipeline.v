// Shift-and-count block that places our pulsed flip-flops beside kit cells

// The value of an 8-bit counter is delayed by one stage and XORed with an
// 8-bit shift chain fed from serial_in. The result is registered and held in
// latches that are open while clk is low, and the latches drive mix. PULSED = 1
// builds the shift chain from cusp_rppff_1 and the delay stage from
// cusp_tgpff_1 (low half) and cusp_cgpff_1 (high half), and PULSED = 0 builds
// both from sg13g2_dfrbp_1 instead. The high count bits change rarely, which is
// where the clock-gated cell saves its pulse.
module shift_count #(
  parameter PULSED = 1
) (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       serial_in,
  output wire [7:0] mix,
  output wire       serial_out
);
  wire       clk_n = ~clk;
  wire [7:0] count;
  wire [7:0] chain;
  wire [7:0] delayed;
  wire [7:0] mixed;

  // The pulsed cells have no reset pin, so their stages clear through the D logic.
  wire [7:0] chain_next = rst_n ? {chain[6:0], serial_in} : 8'd0;
  wire [7:0] delayed_next = rst_n ? count : 8'd0;

  // counter
  dfrbp_reg #(.WIDTH(8)) counter (
    .clk(clk), .rst_n(rst_n), .d(count + 8'd1), .q(count)
  );

  // shift chain and delay stage
  generate
    if (PULSED) begin : pulsed
      pulsed_reg #(.WIDTH(8), .KIND(1)) shifter (.clk(clk), .d(chain_next), .q(chain));
      pulsed_reg #(.WIDTH(4), .KIND(0)) delay_low (.clk(clk), .d(delayed_next[3:0]), .q(delayed[3:0]));
      pulsed_reg #(.WIDTH(4), .KIND(2)) delay_high (.clk(clk), .d(delayed_next[7:4]), .q(delayed[7:4]));
    end else begin : reference
      dfrbp_reg #(.WIDTH(8)) shifter (.clk(clk), .rst_n(1'b1), .d(chain_next), .q(chain));
      dfrbp_reg #(.WIDTH(8)) delay (.clk(clk), .rst_n(1'b1), .d(delayed_next), .q(delayed));
    end
  endgenerate

  // mix stage
  dfrbp_reg #(.WIDTH(8)) mixer (
    .clk(clk), .rst_n(rst_n), .d(delayed ^ chain), .q(mixed)
  );

  // output latches
  dlhq_reg #(.WIDTH(8)) hold (.gate(clk_n), .d(mixed), .q(mix));

  assign serial_out = chain[7];
endmodule

module cusp_block (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       serial_in,
  output wire [7:0] mix,
  output wire       serial_out
);
  shift_count #(.PULSED(1)) core (
    .clk(clk), .rst_n(rst_n), .serial_in(serial_in), .mix(mix), .serial_out(serial_out)
  );
endmodule

module cusp_block_ref (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       serial_in,
  output wire [7:0] mix,
  output wire       serial_out
);
  shift_count #(.PULSED(0)) core (
    .clk(clk), .rst_n(rst_n), .serial_in(serial_in), .mix(mix), .serial_out(serial_out)
  );
endmodule

// register wrappers

// KIND 0 is cusp_tgpff_1, 1 cusp_rppff_1 and 2 cusp_cgpff_1
module pulsed_reg #(
  parameter WIDTH = 8,
  parameter KIND = 0
) (
  input  wire             clk,
  input  wire [WIDTH-1:0] d,
  output wire [WIDTH-1:0] q
);
  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : slice
      if (KIND == 2) begin : cell
        cusp_cgpff_1 flop (.CLK(clk), .D(d[i]), .Q(q[i]));
      end else if (KIND == 1) begin : cell
        cusp_rppff_1 flop (.CLK(clk), .D(d[i]), .Q(q[i]));
      end else begin : cell
        cusp_tgpff_1 flop (.CLK(clk), .D(d[i]), .Q(q[i]));
      end
    end
  endgenerate
endmodule

module dfrbp_reg #(
  parameter WIDTH = 8
) (
  input  wire             clk,
  input  wire             rst_n,
  input  wire [WIDTH-1:0] d,
  output wire [WIDTH-1:0] q
);
  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : slice
      sg13g2_dfrbp_1 flop (.CLK(clk), .RESET_B(rst_n), .D(d[i]), .Q(q[i]), .Q_N());
    end
  endgenerate
endmodule

module dlhq_reg #(
  parameter WIDTH = 8
) (
  input  wire             gate,
  input  wire [WIDTH-1:0] d,
  output wire [WIDTH-1:0] q
);
  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : slice
      sg13g2_dlhq_1 latch (.GATE(gate), .D(d[i]), .Q(q[i]));
    end
  endgenerate
endmodule
