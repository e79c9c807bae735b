/* ys2spice test case in the form of Yosys write_verilog -noattr */

module small(CLK, RST_N, A, Q);
  input CLK;
  wire CLK;
  input RST_N;
  wire RST_N;
  input A;
  wire A;
  output Q;
  wire Q;
  wire [1:0] state;
  wire \gate.out ;
  sg13g2_dfrbpq_1 _2_ (
    .CLK(CLK),
    .D(\gate.out ),
    .Q(state[1]),
    .RESET_B(RST_N)
  );
  sg13g2_inv_1 \u_inv.x (
    .A(state[1]),
    .Y(\gate.out )
  );
  sg13g2_nor3_1 _3_ (
    .A(\gate.out ),
    .B(A),
    .C(1'h0),
    .Y(state[0])
  );
  assign Q = state[0];
endmodule
