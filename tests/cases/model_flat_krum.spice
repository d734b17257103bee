* Krummenacher devices of a flat channel extraction, written for the charge run tests
.subckt channel vdd vss in inj iref range trim0 trim1 trim2 trim3 hit
X0 xkrum_tail sfo xkrum_hold vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=8u
X1 in bl xkrum_tail vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=8u
X2 xkrum_tail ib_krum vss vss sg13_lv_nmos ad=0.136p pd=1.48u
+ as=0.136p ps=1.48u w=0.4u l=10u
X3 ib_krum ib_krum vss vss sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=10u
X4 xcomp_left sfo xcomp_tail vdd sg13_lv_pmos w=2u l=1u
Cw0 in sfo 4e-16
.ends channel
