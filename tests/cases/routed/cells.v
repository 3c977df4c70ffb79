// Directions of the cells that small.v uses
module cell_nand2 (Y, A, B);
    output Y;
    input A, B;
endmodule

module cell_dff (Q, CLK, D);
    output Q;
    input CLK, D;
endmodule

module cell_buf (X, A);
    output X;
    input A;
endmodule
