* The kit's sg13g2_mux2_2 under the name of weft_ckmux2_2
.subckt weft_ckmux2_2 X A0 A1 S VDD VSS
Xkit X A0 A1 S VDD VSS sg13g2_mux2_2
.ends
