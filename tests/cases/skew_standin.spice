* Stand-in for weft_ckmux2_2 with set rise and fall delays
* Each input reaches X through two ideal delay lines, one for each edge.
* Where rise is the slower edge the lower of the two copies is taken, and
* otherwise the higher, so every edge of X is the input ramp shifted by
* exactly its own delay. The delays are the parameters a0_rise, a0_fall,
* a1_rise and a1_fall, which the test defines.
.subckt weft_ckmux2_2 X A0 A1 S VDD VSS
E0 B0IN VSS A0 VSS 1
E1 B1IN VSS A1 VSS 1
T0r B0IN VSS D0R VSS Z0=50 TD={a0_rise}
R0r D0R VSS 50
T0f B0IN VSS D0F VSS Z0=50 TD={a0_fall}
R0f D0F VSS 50
T1r B1IN VSS D1R VSS Z0=50 TD={a1_rise}
R1r D1R VSS 50
T1f B1IN VSS D1F VSS Z0=50 TD={a1_fall}
R1f D1F VSS 50
B0 Y0 VSS V = {a0_rise > a0_fall} ? min(V(D0R,VSS), V(D0F,VSS)) : max(V(D0R,VSS), V(D0F,VSS))
B1 Y1 VSS V = {a1_rise > a1_fall} ? min(V(D1R,VSS), V(D1F,VSS)) : max(V(D1R,VSS), V(D1F,VSS))
Bx X VSS V = V(S,VSS) > V(VDD,VSS)/2 ? V(Y1,VSS) : V(Y0,VSS)
.ends
