module bus_top (
    input  clk,
    input  valid,
    input  sel,
    input  [3:0] a,
    input  [3:0] b,
    output reg held,
    output bus_einvn_1
);
    wire grant_a = valid & ~sel;
    wire grant_b = valid & sel;

    // no flip-flop is written, so this stays a $_DFF_P_
    always @(posedge clk)
        held <= a[0] ^ b[0];

    assign bus_einvn_1 = grant_a ? ~a[0] : 1'bz;
    assign bus_einvn_1 = grant_b ? ~b[0] : 1'bz;
endmodule
