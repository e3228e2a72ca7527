// Ripple-carry map of additions onto ul12_muxfa_1

// Yosys's stock $alu rule builds a Brent-Kung carry tree and abc never picks a
// multi-output cell, so each $alu is rippled through one-bit $fa cells here, run
// as a techmap pass before the stock one. Bits whose two operand bits are both
// constant get no adder, so that {cout, sum} = a + b + cin takes 16 adders.

(* techmap_celltype = "$alu" *)
module _80_ul12_alu (A, B, CI, BI, X, Y, CO);
	parameter A_SIGNED = 0;
	parameter B_SIGNED = 0;
	parameter A_WIDTH = 1;
	parameter B_WIDTH = 1;
	parameter Y_WIDTH = 1;

	// Constant bits of the connections
	parameter _TECHMAP_CONSTMSK_A_ = 0;
	parameter _TECHMAP_CONSTVAL_A_ = 0;
	parameter _TECHMAP_CONSTMSK_B_ = 0;
	parameter _TECHMAP_CONSTVAL_B_ = 0;
	parameter _TECHMAP_CONSTMSK_CI_ = 0;
	parameter _TECHMAP_CONSTVAL_CI_ = 0;
	parameter _TECHMAP_CONSTMSK_BI_ = 0;
	parameter _TECHMAP_CONSTVAL_BI_ = 0;

	(* force_downto *)
	input [A_WIDTH-1:0] A;
	(* force_downto *)
	input [B_WIDTH-1:0] B;
	(* force_downto *)
	output [Y_WIDTH-1:0] X, Y;

	input CI, BI;
	(* force_downto *)
	output [Y_WIDTH-1:0] CO;

	(* force_downto *)
	wire [Y_WIDTH-1:0] A_buf, B_buf;
	\$pos #(.A_SIGNED(A_SIGNED), .A_WIDTH(A_WIDTH), .Y_WIDTH(Y_WIDTH)) A_conv (.A(A), .Y(A_buf));
	\$pos #(.A_SIGNED(B_SIGNED), .A_WIDTH(B_WIDTH), .Y_WIDTH(Y_WIDTH)) B_conv (.A(B), .Y(B_buf));

	(* force_downto *)
	wire [Y_WIDTH-1:0] AA = A_buf;
	(* force_downto *)
	wire [Y_WIDTH-1:0] BB = BI ? ~B_buf : B_buf;

	// Carry into each bit
	(* force_downto *)
	wire [Y_WIDTH:0] C = {CO, CI};

	localparam CI_KNOWN = _TECHMAP_CONSTMSK_CI_ == 1;
	localparam CI_LEVEL = _TECHMAP_CONSTVAL_CI_ === 1'b1;
	localparam BI_KNOWN = _TECHMAP_CONSTMSK_BI_ == 1;
	localparam BI_LEVEL = _TECHMAP_CONSTVAL_BI_ === 1'b1;

	genvar i;
	generate
		for (i = 0; i < Y_WIDTH; i = i + 1) begin : stage
			// Constant operand bits, extension bits included
			localparam integer AJ = i < A_WIDTH ? i : A_WIDTH - 1;
			localparam integer BJ = i < B_WIDTH ? i : B_WIDTH - 1;
			localparam A_ZERO = i >= A_WIDTH && !A_SIGNED;
			localparam B_ZERO = i >= B_WIDTH && !B_SIGNED;
			localparam A_KNOWN = A_ZERO || _TECHMAP_CONSTMSK_A_[AJ];
			localparam B_KNOWN = (B_ZERO || _TECHMAP_CONSTMSK_B_[BJ]) && BI_KNOWN;
			localparam A_LEVEL = !A_ZERO && _TECHMAP_CONSTVAL_A_[AJ] === 1'b1;
			localparam B_LEVEL = (!B_ZERO && _TECHMAP_CONSTVAL_B_[BJ] === 1'b1) ^ BI_LEVEL;

			if (A_KNOWN && B_KNOWN) begin : known
				assign X[i] = A_LEVEL ^ B_LEVEL;
				if (A_LEVEL != B_LEVEL) begin
					assign Y[i] = ~C[i];
					assign CO[i] = C[i];
				end else begin
					assign Y[i] = C[i];
					assign CO[i] = A_LEVEL;
				end
			end else if (i == 0 && CI_KNOWN && (A_KNOWN || B_KNOWN)) begin : half
				// Half adder against a constant bit
				localparam LEVEL = A_KNOWN ? A_LEVEL : B_LEVEL;
				wire V = A_KNOWN ? BB[0] : AA[0];
				assign X[0] = AA[0] ^ BB[0];
				if (LEVEL != CI_LEVEL) begin
					assign Y[0] = ~V;
					assign CO[0] = V;
				end else begin
					assign Y[0] = V;
					assign CO[0] = LEVEL;
				end
			end else begin : adder
				assign X[i] = AA[i] ^ BB[i];
				\$fa #(.WIDTH(1)) fa (.A(AA[i]), .B(BB[i]), .C(C[i]), .X(CO[i]), .Y(Y[i]));
			end
		end
	endgenerate
endmodule

// Each $fa bit as one ul12_muxfa_1, the carry on CIN because a carry on B is
// about ten times slower
(* techmap_celltype = "$fa" *)
module _80_ul12_fa (A, B, C, X, Y);
	parameter WIDTH = 1;

	(* force_downto *)
	input [WIDTH-1:0] A, B, C;
	(* force_downto *)
	output [WIDTH-1:0] X, Y;

	genvar i;
	generate
		for (i = 0; i < WIDTH; i = i + 1) begin : slice
			ul12_muxfa_1 adder (.A(A[i]), .B(B[i]), .CIN(C[i]), .COUT(X[i]), .SUM(Y[i]));
		end
	endgenerate
endmodule
