* sg13g2_inv_1 with an unknown direction letter on A
.subckt sg13g2_inv_1 Y A VDD VSS
*.PININFO A:X Y:O VDD:B VSS:B
.ends
.end
