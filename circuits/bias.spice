* Bias generator

.subckt bias iref vbp vcasp vcasn vref vknee ib_csa ib_fol ib_krum ib_comp ib_tdac vdd vss

* reference diode
* the bench sinks 0.5 uA; 2 uA/sq at L 4u, gm/ID 9, so the mirrors add little noise
* and the PMOS current sources keep their noise low
xmref iref iref vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* current-source gate filter
* vbp feeds the amplifier load and the knee follower source, whose noise reaches the
* input; the capacitor is an accumulation PMOS with its well on vbp and its gate at vdd.
* The four resistors share one well on iref. No DC current flows along the chain, so
* every node sits at the iref level and each device keeps VSB = 0, as with a well on
* its own upper node. The well leakage then flows into the diode, not through the chain.
xmvbpr1 iref vss vbp1 iref sg13_lv_pmos w=0.15u l=20u as=0.102p ad=0.073p ps=1.36u pd=1.12u
xmvbpr2 vbp1 vss vbp2 iref sg13_lv_pmos w=0.15u l=20u as=0.073p ad=0.073p ps=1.12u pd=1.12u
xmvbpr3 vbp2 vss vbp3 iref sg13_lv_pmos w=0.15u l=20u as=0.073p ad=0.073p ps=1.12u pd=1.12u
xmvbpr4 vbp3 vss vbp iref sg13_lv_pmos w=0.15u l=20u as=0.073p ad=0.102p ps=1.12u pd=1.36u
xmvbpc1 vbp vdd vbp vbp sg13_lv_pmos w=5u l=6u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmvbpc2 vbp vdd vbp vbp sg13_lv_pmos w=5u l=6u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* block references
* 0.5 uA to the amplifier's fold sink
xmcsa ib_csa iref vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.125 uA to the follower
xmfol ib_fol iref vdd vdd sg13_lv_pmos w=0.25u l=4u as=0.085p ad=0.085p ps=1.18u pd=1.18u
* 90 nA to the Krummenacher; 0.4u wide and 10u long, because a 0.15u copy
* of the 1u diode moved by 20 % over the corners
xmkrum ib_krum iref vdd vdd sg13_lv_pmos w=0.4u l=10u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* 0.1 uA to the comparator
xmcomp ib_comp iref vdd vdd sg13_lv_pmos w=0.2u l=4u as=0.068p ad=0.068p ps=1.08u pd=1.08u
* 0.1 uA to the threshold DAC
xmtdac ib_tdac iref vdd vdd sg13_lv_pmos w=0.2u l=4u as=0.068p ad=0.068p ps=1.08u pd=1.08u

* baseline and knee levels
* Two diodes at 0.1 uA to vss, so VT drops out of the gap. vref - vknee is the difference
* of two overdrives, which grows with temperature like nUT: out sits 0.26 V above vknee at
* ss_cold, 0.28 V at tt and 0.31 V at ff_hot, against 6 nUT of 0.19 to 0.22 V.
* Each 60u diode, here and below, is three 20u segments in series with one gate, because
* a straight gate longer than 20 um does not fit the block. The model puts the segmented
* diode 6 to 19 mV above a single 60u device.
xmrefsrc refdiode iref vdd vdd sg13_lv_pmos w=0.2u l=4u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xmrefdio1 refdiode refdiode refdio1 vss sg13_lv_nmos w=0.15u l=20u as=0.102p ad=0.073p ps=1.36u pd=1.12u
xmrefdio2 refdio1 refdiode refdio2 vss sg13_lv_nmos w=0.15u l=20u as=0.073p ad=0.073p ps=1.12u pd=1.12u
xmrefdio3 refdio2 refdiode vss vss sg13_lv_nmos w=0.15u l=20u as=0.073p ad=0.102p ps=1.12u pd=1.36u
xmkneesrc kneediode iref vdd vdd sg13_lv_pmos w=0.2u l=4u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xmkneedio kneediode kneediode vss vss sg13_lv_nmos w=0.15u l=12u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* level filters
* Each diode's noise reaches the input through Cadd (vknee) or the replica (vref), so both
* are filtered below 10 kHz. The resistors are PMOS in triode with the gate at vss; an
* NMOS with its gate at vdd leaks nA through the thin oxide into the divider and moves
* the level by mV. Each chain sits in one well on its diode node, like the vbp filter.
* The capacitors are accumulation PMOS.
xmrefr1 refdiode vss ref1 refdiode sg13_lv_pmos w=0.15u l=20u as=0.102p ad=0.073p ps=1.36u pd=1.12u
xmrefr2 ref1 vss ref2 refdiode sg13_lv_pmos w=0.15u l=20u as=0.073p ad=0.073p ps=1.12u pd=1.12u
xmrefr3 ref2 vss ref3 refdiode sg13_lv_pmos w=0.15u l=20u as=0.073p ad=0.073p ps=1.12u pd=1.12u
xmrefr4 ref3 vss ref4 refdiode sg13_lv_pmos w=0.15u l=20u as=0.073p ad=0.073p ps=1.12u pd=1.12u
xmrefr5 ref4 vss ref5 refdiode sg13_lv_pmos w=0.15u l=20u as=0.073p ad=0.073p ps=1.12u pd=1.12u
xmrefr6 ref5 vss ref6 refdiode sg13_lv_pmos w=0.15u l=20u as=0.073p ad=0.073p ps=1.12u pd=1.12u
xmrefr7 ref6 vss ref7 refdiode sg13_lv_pmos w=0.15u l=20u as=0.073p ad=0.073p ps=1.12u pd=1.12u
xmrefr8 ref7 vss vref refdiode sg13_lv_pmos w=0.15u l=20u as=0.073p ad=0.102p ps=1.12u pd=1.36u
xmrefc1 vss vref vss vss sg13_lv_pmos w=5u l=6u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmrefc2 vss vref vss vss sg13_lv_pmos w=5u l=6u as=1.7p ad=1.7p ps=10.68u pd=10.68u

xmkneer1 kneediode vss knee1 kneediode sg13_lv_pmos w=0.15u l=20u as=0.102p ad=0.073p ps=1.36u pd=1.12u
xmkneer2 knee1 vss knee2 kneediode sg13_lv_pmos w=0.15u l=20u as=0.073p ad=0.073p ps=1.12u pd=1.12u
xmkneer3 knee2 vss knee3 kneediode sg13_lv_pmos w=0.15u l=20u as=0.073p ad=0.073p ps=1.12u pd=1.12u
xmkneer4 knee3 vss knee4 kneediode sg13_lv_pmos w=0.15u l=20u as=0.073p ad=0.073p ps=1.12u pd=1.12u
xmkneer5 knee4 vss knee5 kneediode sg13_lv_pmos w=0.15u l=20u as=0.073p ad=0.073p ps=1.12u pd=1.12u
xmkneer6 knee5 vss knee6 kneediode sg13_lv_pmos w=0.15u l=20u as=0.073p ad=0.073p ps=1.12u pd=1.12u
xmkneer7 knee6 vss knee7 kneediode sg13_lv_pmos w=0.15u l=20u as=0.073p ad=0.073p ps=1.12u pd=1.12u
xmkneer8 knee7 vss vknee kneediode sg13_lv_pmos w=0.15u l=20u as=0.073p ad=0.102p ps=1.12u pd=1.36u
xmkneec1 vss vknee vss vss sg13_lv_pmos w=5u l=6u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmkneec2 vss vknee vss vss sg13_lv_pmos w=5u l=6u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* cascode levels
* 50 nA
xmcn vcasn iref vdd vdd sg13_lv_pmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* vcasn 0.54 V from one diode in strong inversion, which moves only 0.51 to 0.58 V over
* the corners; the fold node stays at 0.21 to 0.29 V. A stack of two weak-inversion
* diodes fell to 0.35 V at ff_hot and pushed the fold sink into triode.
xmcnd1 vcasn vcasn cnd1 vss sg13_lv_nmos w=0.15u l=20u as=0.102p ad=0.073p ps=1.36u pd=1.12u
xmcnd2 cnd1 vcasn cnd2 vss sg13_lv_nmos w=0.15u l=20u as=0.073p ad=0.073p ps=1.12u pd=1.12u
xmcnd3 cnd2 vcasn vss vss sg13_lv_nmos w=0.15u l=20u as=0.073p ad=0.102p ps=1.12u pd=1.36u
* 50 nA copy
xmcpn1 vcasp vcasn cpn1 vss sg13_lv_nmos w=0.15u l=20u as=0.102p ad=0.073p ps=1.36u pd=1.12u
xmcpn2 cpn1 vcasn cpn2 vss sg13_lv_nmos w=0.15u l=20u as=0.073p ad=0.073p ps=1.12u pd=1.12u
xmcpn3 cpn2 vcasn vss vss sg13_lv_nmos w=0.15u l=20u as=0.073p ad=0.102p ps=1.12u pd=1.36u
* vcasp about vdd - 0.7 V, which leaves the amplifier load 0.25 V
xmcpd vcasp vcasp vdd vdd sg13_lv_pmos w=0.15u l=16u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* cascode gate capacitor
* holds vcasn against the fold node, which otherwise moves it through the cascode gate
xmcasnc vss vcasn vss vss sg13_lv_nmos w=5u l=6u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* operating-point start
* Start the inner nodes of the segmented diodes near their levels. Without this the
* channel operating point at ss_cold fell back on ngspice's transient op in several
* benches once the diodes were split.
.nodeset v(cnd1)=0.12 v(cnd2)=0.05 v(cpn1)=0.12 v(cpn2)=0.05 v(refdio1)=0.17 v(refdio2)=0.08

.ends bias
