* Port orders of the cells that small.v uses
.subckt cell_nand2 Y A B VDD VSS
.ends cell_nand2
.subckt cell_dff Q CLK D VDD VSS
.ends cell_dff
.subckt cell_buf X A VDD VSS
.ends cell_buf
