// Parity of eight bits, for a library that holds one two-input NAND: abc builds each XOR from NANDs.
module nand_parity (
    input  [7:0] a,
    output       parity
);
    assign parity = ^a;
endmodule
