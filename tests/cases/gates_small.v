// Two registered bits, a constant and an output joined to another by an assign.
module pair(clk, rstn, d, q, y, z);
  input clk;
  input rstn;
  input [1:0] d;
  output [1:0] q;
  output y;
  output z;
  wire [1:0] d;
  wire [1:0] q;
  wire _0_;
  wire \inner[0] ;
  (* src = "pair.sv:12" *)
  sg13g2_dfrbpq_1 \q[0]$_DFF_PN0_ (
    .CLK(clk),
    .D(d[0]),
    .Q(q[0]),
    .RESET_B(rstn)
  );
  sg13g2_dfrbpq_1 \q[1]$_DFF_PN0_ (.CLK(clk), .D(\inner[0] ), .Q(q[1]), .RESET_B(rstn));
  /* the inverter reads the second input */
  sg13g2_inv_1 _1_ (.A(d[1]), .Y(_0_));
  sg13g2_nand2_1 _2_ (.A(_0_), .B(1'b1), .Y(\inner[0] ));
  assign y = q[1];
  assign z = 1'h0;
endmodule
