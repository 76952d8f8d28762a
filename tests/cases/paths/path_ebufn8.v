module path (in, te_b, side, out);
  input in;
  input te_b;
  input side;
  output out;
  wire n1;
  wire n2;
  wire n3;

  sky130_fd_sc_hd__einvn_1 first (.A(in), .TE_B(te_b), .Z(n1));
  sky130_fd_sc_hd__nor3_1 middle (.A(n1), .B(side), .C(side), .Y(n2));
  sky130_fd_sc_hd__einvn_1 last (.A(n2), .TE_B(te_b), .Z(n3));
  sky130_fd_sc_hd__ebufn_8 buffer (.A(n3), .TE_B(te_b), .Z(out));
endmodule
