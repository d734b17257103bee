* Source follower

.subckt follower out sfo ibias vdd vss

* 0.5 uA; the replica in tdac is the same device
xmsf vdd out sfo vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.125 uA reference
xmdi ibias ibias vss vss sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u
* 0.5 uA (4x), VDSsat 0.1 V
xmsk sfo ibias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends follower
