* sg13g2_inv_1 without a PININFO line
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.end
