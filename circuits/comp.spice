* Threshold comparator

.subckt comp sfo thr hit ibias vdd vss

* Bias mirrors
* 100 nA reference, long L limits the DIBL of its copy
xnref ibias ibias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* copy, about 130 nA because its drain sits at 0.8 V
xnpb pbias ibias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* unit for the tail, VSG about 0.39 V
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 5 units, about 0.65 uA, sets gm and slew of the pair
xptail tail pbias vdd vdd sg13_lv_pmos w=5u l=2u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u

* Input pair
* The pair sits in its own n-well tied to tail, which removes the body effect
* and keeps the tail device saturated with 0.55 V inputs at ss_cold.
* 1 um2 gate keeps sfo loading near 7 fF, gm/ID about 26
xpin left sfo tail tail sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* copy of xpin
xpref right thr tail tail sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Diode loads with cross-coupled share
* diode, weak inversion at 0.2 uA
xdl left left vss vss sg13_lv_nmos w=0.8u l=0.5u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* copy of xdl
xdr right right vss vss sg13_lv_nmos w=0.8u l=0.5u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* half of xdl, doubles the differential gain and stays below latching
xxl left right vss vss sg13_lv_nmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* copy of xxl
xxr right left vss vss sg13_lv_nmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* Output mirrors
* 1.5 x xdl, current gain into out
xn3 pmir left vss vss sg13_lv_nmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* narrow, puts pmir near 0.6 V so xn3 and xn4 see similar drains
xp3 pmir pmir vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* copy of xp3
xp4 out pmir vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* copy of xn3
xn4 out right vss vss sg13_lv_nmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* Hysteresis current
* While hit is high about 75 nA is added to the sfo side, so the release
* point sits 7 to 10 mV above thr and the hit trip point stays at thr. Below
* 7 mV at ss_cold, noise of 180 e on the slow trailing edge split a hit.
* 0.5u/2u takes about 75 nA, half a unit
xphyst hystsrc pbias vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* L=1u keeps its off current at ff_hot under 0.1 nA
xphsw left hitb hystsrc vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Output inverters
* weak NMOS puts the threshold near pmir
xninv1 hitb out vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
* strong PMOS, same reason
xpinv1 hitb out vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* drives one standard-cell input
xninv2 hit hitb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* drives one standard-cell input
xpinv2 hit hitb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comp
