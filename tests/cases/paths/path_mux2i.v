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

  sky130_fd_sc_hd__einvn_1 first (.A(in), .TE_B(te_b), .Z(n1));
  sky130_fd_sc_hd__nor3_1 middle (.A(n1), .B(side), .C(side), .Y(n2));
  sky130_fd_sc_hd__einvn_1 last (.A(n2), .TE_B(te_b), .Z(n3));
  sky130_fd_sc_hd__mux2i_1 mux (.A0(side), .A1(n3), .S(select), .Y(n4));
  sky130_fd_sc_hd__ebufn_8 buffer (.A(n4), .TE_B(te_b), .Z(out));
endmodule
