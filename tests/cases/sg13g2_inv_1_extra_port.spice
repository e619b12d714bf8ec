* sg13g2_inv_1 with a port B that has no label in the layout
.subckt sg13g2_inv_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
.ends
.end
