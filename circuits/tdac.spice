.subckt tdac vref bl thr ibias range trim0 trim1 trim2 trim3 vdd vss
xmr vdd vref bl vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd ibias ibias vss vss sg13_lv_nmos w=0.25u l=2u
xms bl ibias vss vss sg13_lv_nmos w=1.25u l=2u
vthr bl thr 0.0216
.ends
