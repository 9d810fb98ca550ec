// chain5: the spine design of the nadro specification, section 11.
// Five chains of sky130_fd_sc_hd__nand3_4 of 3, 4, 5, 6 and 7 stages.  Chain i runs from
// input port in<i> to output port out<i>; stage k drives pin A of stage k+1; every B and C
// pin is tied to the input port en.  Instance c<i>_s<k> is stage k of chain i (k from 1);
// net c<i>_n<k> is the output of stage k (the last stage drives out<i>).
// Plain structural gate netlist: the OpenROAD flow connects VPWR/VGND/VPB/VNB itself.

module chain5 (en, in0, in1, in2, in3, in4, out0, out1, out2, out3, out4);
  input en;
  input in0;
  input in1;
  input in2;
  input in3;
  input in4;
  output out0;
  output out1;
  output out2;
  output out3;
  output out4;

  // chain 0: 3 stages, in0 -> out0
  wire c0_n1;
  wire c0_n2;
  sky130_fd_sc_hd__nand3_4 c0_s1 (.A(in0), .B(en), .C(en), .Y(c0_n1));
  sky130_fd_sc_hd__nand3_4 c0_s2 (.A(c0_n1), .B(en), .C(en), .Y(c0_n2));
  sky130_fd_sc_hd__nand3_4 c0_s3 (.A(c0_n2), .B(en), .C(en), .Y(out0));

  // chain 1: 4 stages, in1 -> out1
  wire c1_n1;
  wire c1_n2;
  wire c1_n3;
  sky130_fd_sc_hd__nand3_4 c1_s1 (.A(in1), .B(en), .C(en), .Y(c1_n1));
  sky130_fd_sc_hd__nand3_4 c1_s2 (.A(c1_n1), .B(en), .C(en), .Y(c1_n2));
  sky130_fd_sc_hd__nand3_4 c1_s3 (.A(c1_n2), .B(en), .C(en), .Y(c1_n3));
  sky130_fd_sc_hd__nand3_4 c1_s4 (.A(c1_n3), .B(en), .C(en), .Y(out1));

  // chain 2: 5 stages, in2 -> out2
  wire c2_n1;
  wire c2_n2;
  wire c2_n3;
  wire c2_n4;
  sky130_fd_sc_hd__nand3_4 c2_s1 (.A(in2), .B(en), .C(en), .Y(c2_n1));
  sky130_fd_sc_hd__nand3_4 c2_s2 (.A(c2_n1), .B(en), .C(en), .Y(c2_n2));
  sky130_fd_sc_hd__nand3_4 c2_s3 (.A(c2_n2), .B(en), .C(en), .Y(c2_n3));
  sky130_fd_sc_hd__nand3_4 c2_s4 (.A(c2_n3), .B(en), .C(en), .Y(c2_n4));
  sky130_fd_sc_hd__nand3_4 c2_s5 (.A(c2_n4), .B(en), .C(en), .Y(out2));

  // chain 3: 6 stages, in3 -> out3
  wire c3_n1;
  wire c3_n2;
  wire c3_n3;
  wire c3_n4;
  wire c3_n5;
  sky130_fd_sc_hd__nand3_4 c3_s1 (.A(in3), .B(en), .C(en), .Y(c3_n1));
  sky130_fd_sc_hd__nand3_4 c3_s2 (.A(c3_n1), .B(en), .C(en), .Y(c3_n2));
  sky130_fd_sc_hd__nand3_4 c3_s3 (.A(c3_n2), .B(en), .C(en), .Y(c3_n3));
  sky130_fd_sc_hd__nand3_4 c3_s4 (.A(c3_n3), .B(en), .C(en), .Y(c3_n4));
  sky130_fd_sc_hd__nand3_4 c3_s5 (.A(c3_n4), .B(en), .C(en), .Y(c3_n5));
  sky130_fd_sc_hd__nand3_4 c3_s6 (.A(c3_n5), .B(en), .C(en), .Y(out3));

  // chain 4: 7 stages, in4 -> out4
  wire c4_n1;
  wire c4_n2;
  wire c4_n3;
  wire c4_n4;
  wire c4_n5;
  wire c4_n6;
  sky130_fd_sc_hd__nand3_4 c4_s1 (.A(in4), .B(en), .C(en), .Y(c4_n1));
  sky130_fd_sc_hd__nand3_4 c4_s2 (.A(c4_n1), .B(en), .C(en), .Y(c4_n2));
  sky130_fd_sc_hd__nand3_4 c4_s3 (.A(c4_n2), .B(en), .C(en), .Y(c4_n3));
  sky130_fd_sc_hd__nand3_4 c4_s4 (.A(c4_n3), .B(en), .C(en), .Y(c4_n4));
  sky130_fd_sc_hd__nand3_4 c4_s5 (.A(c4_n4), .B(en), .C(en), .Y(c4_n5));
  sky130_fd_sc_hd__nand3_4 c4_s6 (.A(c4_n5), .B(en), .C(en), .Y(c4_n6));
  sky130_fd_sc_hd__nand3_4 c4_s7 (.A(c4_n6), .B(en), .C(en), .Y(out4));

endmodule
