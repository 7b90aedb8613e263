// Equality, parity and majority vote for the mapping check
module compare_vote (
    input  [3:0] a,
    input  [3:0] b,
    input  [2:0] votes,
    output       equal,
    output       parity,
    output       majority
);
    assign equal = a == b;
    assign parity = ^a;
    assign majority = (votes[0] & votes[1]) | (votes[0] & votes[2]) | (votes[1] & votes[2]);
endmodule
