// the written libraries hold no inverter, so a nor3_1 with its inputs tied stands in
module \$_NOT_ (input A, output Y);
    sky130_fd_sc_hd__nor3_1 _TECHMAP_REPLACE_ (.A(A), .B(A), .C(A), .Y(Y));
endmodule

module \$_NOR_ (input A, input B, output Y);
    sky130_fd_sc_hd__nor3_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(B), .Y(Y));
endmodule

// composite gates, mapped again through $_NOT_ and $_NOR_
module \$_OR_ (input A, input B, output Y);
    wire either_n;
    \$_NOR_ nor_ab (.A(A), .B(B), .Y(either_n));
    \$_NOT_ invert (.A(either_n), .Y(Y));
endmodule

module \$_AND_ (input A, input B, output Y);
    wire a_n, b_n;
    \$_NOT_ invert_a (.A(A), .Y(a_n));
    \$_NOT_ invert_b (.A(B), .Y(b_n));
    \$_NOR_ nor_ab (.A(a_n), .B(b_n), .Y(Y));
endmodule

module \$_NAND_ (input A, input B, output Y);
    wire both;
    \$_AND_ and_ab (.A(A), .B(B), .Y(both));
    \$_NOT_ invert (.A(both), .Y(Y));
endmodule

// A & ~B
module \$_ANDNOT_ (input A, input B, output Y);
    wire a_n;
    \$_NOT_ invert_a (.A(A), .Y(a_n));
    \$_NOR_ nor_ab (.A(a_n), .B(B), .Y(Y));
endmodule

// A | ~B
module \$_ORNOT_ (input A, input B, output Y);
    wire b_n, either_n;
    \$_NOT_ invert_b (.A(B), .Y(b_n));
    \$_NOR_ nor_ab (.A(A), .B(b_n), .Y(either_n));
    \$_NOT_ invert (.A(either_n), .Y(Y));
endmodule

module \$_XOR_ (input A, input B, output Y);
    wire either_n, both;
    \$_NOR_ nor_ab (.A(A), .B(B), .Y(either_n));
    \$_AND_ and_ab (.A(A), .B(B), .Y(both));
    \$_NOR_ nor_out (.A(either_n), .B(both), .Y(Y));
endmodule

module \$_XNOR_ (input A, input B, output Y);
    wire a_only, b_only;
    \$_ANDNOT_ a_not_b (.A(A), .B(B), .Y(a_only));
    \$_ANDNOT_ b_not_a (.A(B), .B(A), .Y(b_only));
    \$_NOR_ nor_out (.A(a_only), .B(b_only), .Y(Y));
endmodule

// S ? B : A
module \$_MUX_ (input A, input B, input S, output Y);
`ifdef HAS_MUX2I_1
    wire picked_n;
    sky130_fd_sc_hd__mux2i_1 mux (.A0(A), .A1(B), .S(S), .Y(picked_n));
    \$_NOT_ invert (.A(picked_n), .Y(Y));
`else
    wire a_side, b_side, picked_n;
    \$_ANDNOT_ take_a (.A(A), .B(S), .Y(a_side));
    \$_AND_ take_b (.A(B), .B(S), .Y(b_side));
    \$_NOR_ nor_sides (.A(a_side), .B(b_side), .Y(picked_n));
    \$_NOT_ invert (.A(picked_n), .Y(Y));
`endif
endmodule
