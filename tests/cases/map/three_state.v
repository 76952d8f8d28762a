// chtype retypes each $_TBUF_ by the bus it drives before this map runs
module \$__TBUF_EINVN_1 (input A, input E, output Y);
    wire data_n, enable_n;
    \$_NOT_ invert_data (.A(A), .Y(data_n));
    \$_NOT_ invert_enable (.A(E), .Y(enable_n));
    sky130_fd_sc_hd__einvn_1 _TECHMAP_REPLACE_ (.A(data_n), .TE_B(enable_n), .Z(Y));
endmodule

module \$__TBUF_EBUFN_8 (input A, input E, output Y);
    wire enable_n;
    \$_NOT_ invert_enable (.A(E), .Y(enable_n));
    sky130_fd_sc_hd__ebufn_8 _TECHMAP_REPLACE_ (.A(A), .TE_B(enable_n), .Z(Y));
endmodule

module \$__TBUF_EINVP_2 (input A, input E, output Y);
    wire data_n;
    \$_NOT_ invert_data (.A(A), .Y(data_n));
    sky130_fd_sc_hd__einvp_2 _TECHMAP_REPLACE_ (.A(data_n), .TE(E), .Z(Y));
endmodule

module \$__TBUF_EBUFN_1 (input A, input E, output Y);
    wire enable_n;
    \$_NOT_ invert_enable (.A(E), .Y(enable_n));
    sky130_fd_sc_hd__ebufn_1 _TECHMAP_REPLACE_ (.A(A), .TE_B(enable_n), .Z(Y));
endmodule
