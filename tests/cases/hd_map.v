// Two-bit magnitude comparator of a and b.
module hd_map (
    input  [1:0] a,
    input  [1:0] b,
    output       greater,
    output       equal,
    output       less
);

    assign greater = a > b;
    assign equal   = a == b;
    assign less    = a < b;

endmodule
