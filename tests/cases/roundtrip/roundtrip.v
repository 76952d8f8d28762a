module roundtrip (a, b, c, d, sel, en, en_b, te_b, y);
  input a;
  input b;
  input c;
  input d;
  input sel;
  input en;
  input en_b;
  input te_b;
  output y;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  wire n5;

  sky130_fd_sc_hd__einvn_1 first (.A(a), .TE_B(te_b), .Z(n1));
  sky130_fd_sc_hd__einvp_2 second (.A(n1), .TE(en), .Z(n2));
  sky130_fd_sc_hd__ebufn_1 third (.A(n2), .TE_B(en_b), .Z(n3));
  sky130_fd_sc_hd__nor3_1 fourth (.A(n3), .B(b), .C(c), .Y(n4));
  sky130_fd_sc_hd__mux2i_1 fifth (.A0(n4), .A1(d), .S(sel), .Y(n5));
  sky130_fd_sc_hd__ebufn_8 last (.A(n5), .TE_B(te_b), .Z(y));
endmodule
