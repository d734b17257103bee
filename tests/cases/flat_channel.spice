* a flat extraction of a small channel, written for the noise grouping tests
* channel, extracted by Magic
.subckt channel vdd vss in out sfo thr bl iref
X0 xcsa_fold in vdd vdd sg13_lv_pmos w=2.5u l=0.4u
X1 ib_csa vss xcsa_r1 ib_csa sg13_lv_pmos w=0.15u l=2u
X2 ib_csa ib_csa vss vss sg13_lv_nmos w=0.37u l=4u
X3 in bl xkrum_tail vss sg13_lv_nmos w=2u l=8u
X4 net_1_2 ib_krum vss vss sg13_lv_nmos w=0.4u l=10u
X5 vdd vref bl vss sg13_lv_nmos w=2u l=1u
X6 net_3_4 thr vss rhigh l=3.78u w=0.5u b=0
X7 vss vcasn vss vss sg13_lv_nmos w=1.25u l=6u
X8 vdd out sfo vss sg13_lv_nmos w=2u l=1u
X9 xcomp_left sfo xcomp_tail vss sg13_lv_pmos w=2u l=1u
+ as=1p
Cw0 in out 1e-16
Rfloat0 net_5_6 0 1e15
.ends
