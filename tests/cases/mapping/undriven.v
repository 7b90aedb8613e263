// Equality beside an undriven wire, for the warning case
module undriven (
    input  [1:0] a,
    input  [1:0] b,
    output       equal,
    output       spare
);
    wire floating;
    assign equal = a == b;
    assign spare = floating & a[0];
endmodule
