* Keeper of weft_pdice_lat_1 against its C-element

* Device sizes of the schematic; tests/test_keeper_fight.py compares them with it
.param wpe=1.2u wne=0.5u wpk=0.15u wnk=0.15u

Vvdd VDD 0 {vdd}
Vvss VSS 0 0

* Stacks of the C-element, every device on
.subckt pull_up x vdd vss
XP1 e1 vss vdd vdd sg13_lv_pmos w={wpe} l=0.13u ng=1 m=1
XP2 e2 vss e1 vdd sg13_lv_pmos w={wpe} l=0.13u ng=1 m=1
XP3 e3 vss e2 vdd sg13_lv_pmos w={wpe} l=0.13u ng=1 m=1
XP4 e4 vss e3 vdd sg13_lv_pmos w={wpe} l=0.13u ng=1 m=1
XP5 e5 vss e4 vdd sg13_lv_pmos w={wpe} l=0.13u ng=1 m=1
XP6 x vss e5 vdd sg13_lv_pmos w={wpe} l=0.13u ng=1 m=1
.ends
.subckt pull_down x vdd vss
XN1 e1 vdd vss vss sg13_lv_nmos w={wne} l=0.13u ng=1 m=1
XN2 e2 vdd e1 vss sg13_lv_nmos w={wne} l=0.13u ng=1 m=1
XN3 e3 vdd e2 vss sg13_lv_nmos w={wne} l=0.13u ng=1 m=1
XN4 e4 vdd e3 vss sg13_lv_nmos w={wne} l=0.13u ng=1 m=1
XN5 e5 vdd e4 vss sg13_lv_nmos w={wne} l=0.13u ng=1 m=1
XN6 x vdd e5 vss sg13_lv_nmos w={wne} l=0.13u ng=1 m=1
.ends

* Keepers of two, three and four devices, every device on
.subckt keep_low2 x vdd vss
XK1 k1 vdd vss vss sg13_lv_nmos w={wnk} l=0.13u ng=1 m=1
XK2 x vdd k1 vss sg13_lv_nmos w={wnk} l=0.13u ng=1 m=1
.ends
.subckt keep_low3 x vdd vss
XK1 k1 vdd vss vss sg13_lv_nmos w={wnk} l=0.13u ng=1 m=1
XK2 k2 vdd k1 vss sg13_lv_nmos w={wnk} l=0.13u ng=1 m=1
XK3 x vdd k2 vss sg13_lv_nmos w={wnk} l=0.13u ng=1 m=1
.ends
.subckt keep_low4 x vdd vss
XK1 k1 vdd vss vss sg13_lv_nmos w={wnk} l=0.13u ng=1 m=1
XK2 k2 vdd k1 vss sg13_lv_nmos w={wnk} l=0.13u ng=1 m=1
XK3 k3 vdd k2 vss sg13_lv_nmos w={wnk} l=0.13u ng=1 m=1
XK4 x vdd k3 vss sg13_lv_nmos w={wnk} l=0.13u ng=1 m=1
.ends
.subckt keep_high2 x vdd vss
XK1 k1 vss vdd vdd sg13_lv_pmos w={wpk} l=0.13u ng=1 m=1
XK2 x vss k1 vdd sg13_lv_pmos w={wpk} l=0.13u ng=1 m=1
.ends
.subckt keep_high3 x vdd vss
XK1 k1 vss vdd vdd sg13_lv_pmos w={wpk} l=0.13u ng=1 m=1
XK2 k2 vss k1 vdd sg13_lv_pmos w={wpk} l=0.13u ng=1 m=1
XK3 x vss k2 vdd sg13_lv_pmos w={wpk} l=0.13u ng=1 m=1
.ends
.subckt keep_high4 x vdd vss
XK1 k1 vss vdd vdd sg13_lv_pmos w={wpk} l=0.13u ng=1 m=1
XK2 k2 vss k1 vdd sg13_lv_pmos w={wpk} l=0.13u ng=1 m=1
XK3 k3 vss k2 vdd sg13_lv_pmos w={wpk} l=0.13u ng=1 m=1
XK4 x vss k3 vdd sg13_lv_pmos w={wpk} l=0.13u ng=1 m=1
.ends

* The C-element restores X to 1 against a keeper that holds the struck 0
Xup2 up2 VDD VSS pull_up
Xkl2 up2 VDD VSS keep_low2
Xup3 up3 VDD VSS pull_up
Xkl3 up3 VDD VSS keep_low3
Xup4 up4 VDD VSS pull_up
Xkl4 up4 VDD VSS keep_low4

* The C-element restores X to 0 against a keeper that holds the struck 1
Xdn2 dn2 VDD VSS pull_down
Xkh2 dn2 VDD VSS keep_high2
Xdn3 dn3 VDD VSS pull_down
Xkh3 dn3 VDD VSS keep_high3
Xdn4 dn4 VDD VSS pull_down
Xkh4 dn4 VDD VSS keep_high4

.tran 1p 2n 0 10p

* X after the fight, in volts
.meas tran x_up2 find v(up2) at=2n
.meas tran x_up3 find v(up3) at=2n
.meas tran x_up4 find v(up4) at=2n
.meas tran x_down2 find v(dn2) at=2n
.meas tran x_down3 find v(dn3) at=2n
.meas tran x_down4 find v(dn4) at=2n
.end
