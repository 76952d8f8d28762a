// fresh and aged stages of the merged set of ss_100C_1v60: einvn_1 aged ten years under dc stress
// on both output edges of the path, nor3_1 and mux2i_1 aged ten years at signal probability 0.5,
// fresh einvn_1 and ebufn_8
module path (in, te_b, side, select, out);
  input in;
  input te_b;
  input side;
  input select;
  output out;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  wire n5;
  wire n6;
  wire n7;

  sky130_fd_sc_hd__einvn_1_nbti10y_dc first (.A(in), .TE_B(te_b), .Z(n1));
  sky130_fd_sc_hd__einvn_1_nbti10y_dc second (.A(n1), .TE_B(te_b), .Z(n2));
  sky130_fd_sc_hd__einvn_1 fresh (.A(n2), .TE_B(te_b), .Z(n3));
  sky130_fd_sc_hd__nor3_1_nbti10y_sp50 middle (.A(n3), .B(side), .C(side), .Y(n4));
  sky130_fd_sc_hd__einvn_1_nbti10y_dc third (.A(n4), .TE_B(te_b), .Z(n5));
  sky130_fd_sc_hd__einvn_1_nbti10y_dc fourth (.A(n5), .TE_B(te_b), .Z(n6));
  sky130_fd_sc_hd__mux2i_1_nbti10y_sp50 mux (.A0(side), .A1(n6), .S(select), .Y(n7));
  sky130_fd_sc_hd__ebufn_8 buffer (.A(n7), .TE_B(te_b), .Z(out));
endmodule
