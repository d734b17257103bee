* Threshold comparator

.subckt comp sfo thr hit ibias vdd vss

* Bias
* Every NMOS current here is a multiple of one 0.25u/16u unit, so the load
* sinks keep their share of the pair current at every corner.
* 100 nA reference, two units at gm/ID 12
xnref ibias ibias vss vss sg13_lv_nmos w=0.5u l=16u ng=2 as=0.17p ad=0.095p ps=2.36u pd=1.26u
* one unit, 50 nA into the PMOS reference
xnpb pbias ibias vss vss sg13_lv_nmos w=0.25u l=16u as=0.085p ad=0.085p ps=1.18u pd=1.18u
* PMOS unit, 50 nA at gm/ID 20
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 12 units, 0.65 uA for the pair
xptail tail pbias vdd vdd sg13_lv_pmos w=6u l=2u ng=12 as=1.29p ad=1.14p ps=12.16u pd=10.56u

* Input pair
* The pair sits in its own n-well tied to tail, which removes the body effect
* and keeps the tail device saturated at ss_cold.
* 12 um2, gm/ID 29 at 0.32 uA, 0.64 mV of offset (one sigma)
xpin left sfo tail tail sg13_lv_pmos w=12u l=1u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
* copy of xpin
xpref right thr tail tail sg13_lv_pmos w=12u l=1u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u

* First-stage loads
* Long sinks take 0.2 uA of the 0.32 uA on each side, so most of the matching
* area sits off left and right. Small PMOS diodes carry the rest, set the gain
* to about 6 and put only 14 fF of gate on each node. The stage has no positive
* feedback, so no mismatch can latch it.
* four units, 0.2 uA at gm/ID 12, 0.28 mV
xsinkl left ibias vss vss sg13_lv_nmos w=1u l=16u ng=4 as=0.265p ad=0.19p ps=3.62u pd=2.52u
* copy of xsinkl
xsinkr right ibias vss vss sg13_lv_nmos w=1u l=16u ng=4 as=0.265p ad=0.19p ps=3.62u pd=2.52u
* The diodes are PMOS because they match three times better per area than
* NMOS. Each has its own n-well on its node: a well on vdd would lift left
* and right by 0.1 V and leave the pair no headroom at ss_cold.
* 0.12 uA at gm/ID 12.5, 0.27 mV
xdl vss vss left left sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* copy of xdl
xdr vss vss right right sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Second stage
* five units, 0.27 uA
xptail2 tail2 pbias vdd vdd sg13_lv_pmos w=2.5u l=2u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u
* own n-well on tail2, gm/ID 24; 0.3 mV after the first-stage gain
xp2l mirror left tail2 tail2 sg13_lv_pmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* copy of xp2l
xp2r out right tail2 tail2 sg13_lv_pmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* mirror at gm/ID 15, 0.37 mV after the first-stage gain
xn2l mirror mirror vss vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* copy of xn2l
xn2r out mirror vss vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Hysteresis current
* While hit is high about 75 nA is added to the sfo side, so the release point
* sits 7.2 to 8.3 mV above the trip point over the corners. The shift is this
* current over the pair gm alone. Below 7 mV at ss_cold, noise of 180 e on
* the slow trailing edge split a hit.
* 1.4 PMOS units
xphyst hystsrc pbias vdd vdd sg13_lv_pmos w=0.7u l=2u as=0.238p ad=0.238p ps=2.08u pd=2.08u
* L=1u keeps its off current at ff_hot under 0.1 nA
xphsw left hitb hystsrc vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Output
* A PMOS unit loads the first inverter, so it switches where the NMOS carries
* 50 nA, about 0.26 V, just below the 0.30 V that out sits at on balance.
* The unit draws current only while hit is high.
* long L for a low threshold
xninv1 hitb out vss vss sg13_lv_nmos w=0.2u l=1u as=0.068p ad=0.068p ps=1.08u pd=1.08u
* PMOS unit, 50 nA pull-up
xpinv1 hitb pbias vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* drives one standard-cell input
xninv2 hit hitb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* drives one standard-cell input
xpinv2 hit hitb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comp
