// mix7: a small structural netlist for `nadro droop` (specification, section 7; issue 6, part 5).
// Each of the seven cells of cells.txt -- sky130_fd_sc_hd__ a21oi_2, mux2i_1, xor2_1, o22ai_1,
// nand3_4, buf_8, einvp_1 -- is used twice, in two chains:
//   chain a: i0 -> buf_8 -> xor2_1 -> mux2i_1 -> a21oi_2 -> o22ai_1 -> nand3_4 -> einvp_1 -> out0
//   chain b: i4 -> nand3_4 -> o22ai_1 -> a21oi_2 -> mux2i_1 -> xor2_1 -> buf_8 -> einvp_1 -> out1
// Every input pin is driven, by an input port or by a cell of the other chain (a_n1 drives
// ub_o22ai.B2, a_n3 drives ub_mux.S), so that every cell arc lies on a path from an input port
// to an output port: the non-unate arcs (xor2_1 A and B, mux2i_1 S) included.  The einvp_1
// enables TE come from the ports te0 and te1 (no case analysis: their enable and disable arcs
// stay timed) and the three-state outputs Z drive the output ports.
// Instance ua_<cell> is in chain a, ub_<cell> in chain b; net a_n<k> (b_n<k>) is the output of
// stage k of chain a (b).  drops.csv puts the instances on every supply step of tt_025C_1v80;
// drops_below.csv puts ub_einvp below the lowest step.  No layout: no SPEF.
// Plain structural gate netlist: the power pins VPWR/VGND/VPB/VNB are not connected here.

module mix7 (i0, i1, i2, i3, i4, i5, i6, i7, s0, te0, te1, out0, out1);
  input i0;
  input i1;
  input i2;
  input i3;
  input i4;
  input i5;
  input i6;
  input i7;
  input s0;
  input te0;
  input te1;
  output out0;
  output out1;

  // chain a: i0 -> out0
  wire a_n1;
  wire a_n2;
  wire a_n3;
  wire a_n4;
  wire a_n5;
  wire a_n6;
  sky130_fd_sc_hd__buf_8   ua_buf   (.A(i0), .X(a_n1));
  sky130_fd_sc_hd__xor2_1  ua_xor   (.A(a_n1), .B(i1), .X(a_n2));
  sky130_fd_sc_hd__mux2i_1 ua_mux   (.A0(a_n2), .A1(i2), .S(s0), .Y(a_n3));
  sky130_fd_sc_hd__a21oi_2 ua_a21oi (.A1(a_n3), .A2(i3), .B1(i4), .Y(a_n4));
  sky130_fd_sc_hd__o22ai_1 ua_o22ai (.A1(a_n4), .A2(i5), .B1(i6), .B2(i7), .Y(a_n5));
  sky130_fd_sc_hd__nand3_4 ua_nand  (.A(a_n5), .B(i1), .C(i2), .Y(a_n6));
  sky130_fd_sc_hd__einvp_1 ua_einvp (.A(a_n6), .TE(te0), .Z(out0));

  // chain b: i4 -> out1
  wire b_n1;
  wire b_n2;
  wire b_n3;
  wire b_n4;
  wire b_n5;
  wire b_n6;
  sky130_fd_sc_hd__nand3_4 ub_nand  (.A(i4), .B(i5), .C(i6), .Y(b_n1));
  sky130_fd_sc_hd__o22ai_1 ub_o22ai (.A1(b_n1), .A2(i7), .B1(i0), .B2(a_n1), .Y(b_n2));
  sky130_fd_sc_hd__a21oi_2 ub_a21oi (.A1(i2), .A2(i3), .B1(b_n2), .Y(b_n3));
  sky130_fd_sc_hd__mux2i_1 ub_mux   (.A0(i5), .A1(b_n3), .S(a_n3), .Y(b_n4));
  sky130_fd_sc_hd__xor2_1  ub_xor   (.A(i6), .B(b_n4), .X(b_n5));
  sky130_fd_sc_hd__buf_8   ub_buf   (.A(b_n5), .X(b_n6));
  sky130_fd_sc_hd__einvp_1 ub_einvp (.A(b_n6), .TE(te1), .Z(out1));

endmodule
