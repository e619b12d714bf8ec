* P-DICE wiring case, capacitors written by hand for tests/test_wiring.py
* The first subcircuit only shares the name's start with the cell and is not counted.
.subckt weft_pdice_lat_1_wide n1 x VSS
Cp0 n1 VSS 5f
Cp1 x VSS 5f
.ends weft_pdice_lat_1_wide

.subckt weft_pdice_lat_1 Q D CK VDD VSS
X0 dn nck n1 VDD sg13_lv_pmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
X1 n3 cki dn VSS sg13_lv_nmos ad=85.5f pd=0.83u as=85.5f ps=0.83u
+ w=0.45u l=0.13u pre_layout=0
X2 VSS n14 n9 VSS sg13_lv_nmos ad=0.17775p pd=1.24u as=0.1665p ps=1.64u w=0.45u l=0.2u pre_layout=0
X3 x nck dn VDD sg13_lv_pmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
Cw0 n1 VSS 4.0f
Cw1 N1 VDD 3.5fF
Cw2 n1 n3 2.5e-15
Cw3 n3 VSS 0.0041p
Cw4 n5 VSS 5.25f
Cw5 n5 n6 1.5f
Cw6 n7 VDD 9f
Cw7 n7 Q 0.75f
Cw8 n9 VSS 7.2f
Cw9 n9 x 0.8f
Cw10 n2 VSS 1.25f
Cw11 nck n2 0.6f
Cw12 n4 VSS 2.0f
Cw13 n6 VDD 1e-6n
Cw14 n8 VSS 1.75e-9u
Cw15 n10 VDD 2.25f
Cw16 n11 n12 0.5f
Cw17 n11 VSS 1.5e-3p
Cw18 n12 VSS 1.2f
Cw19 n13 VSS 1.3f
Cw20 n14 VSS 1.4e-12m
Cw21 n15 VDD 1.6f
Cw22 x VSS 1.1f
Cw23 CK VSS 3f
Cw24 cki nck 0.9f
.ends weft_pdice_lat_1
