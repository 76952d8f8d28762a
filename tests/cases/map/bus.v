module bus_top (
    input        valid,
    input        sel,
    input  [3:0] a,
    input  [3:0] b,
    output       differ,
    output       pick,
    // an optional bus is compiled in when the library holds its cell
`ifdef HAS_EBUFN_8
    output       bus_ebufn_8,
`endif
`ifdef HAS_EINVP_2
    output       bus_einvp_2,
`endif
`ifdef HAS_EBUFN_1
    output       bus_ebufn_1,
`endif
    output       bus_einvn_1
);
    // grants
    wire grant_a = valid & ~sel;
    wire grant_b = valid & sel;

    // side logic
    assign differ = a[0] ^ b[0];
    assign pick = sel ? b[1] : a[1];

    // buses
    assign bus_einvn_1 = grant_a ? ~a[0] : 1'bz;
    assign bus_einvn_1 = grant_b ? ~b[0] : 1'bz;

`ifdef HAS_EBUFN_8
    assign bus_ebufn_8 = grant_a ? a[1] : 1'bz;
    assign bus_ebufn_8 = grant_b ? b[1] : 1'bz;
`endif

`ifdef HAS_EINVP_2
    assign bus_einvp_2 = grant_a ? ~a[2] : 1'bz;
    assign bus_einvp_2 = grant_b ? ~b[2] : 1'bz;
`endif

`ifdef HAS_EBUFN_1
    assign bus_ebufn_1 = grant_a ? a[3] : 1'bz;
    assign bus_ebufn_1 = grant_b ? b[3] : 1'bz;
`endif
endmodule
