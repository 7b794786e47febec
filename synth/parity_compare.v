// Parity and compare block: the parity of two 16-bit words and their equality.
// Rich in XOR; mapped by synth/map.tcl onto a library that holds the paper's cells.
module parity_compare (
    input  [15:0] a,
    input  [15:0] b,
    output        parity,
    output        equal
);
    assign parity = ^(a ^ b);
    assign equal = a == b;
endmodule
