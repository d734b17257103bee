* Bias generator

.subckt bias iref vbp vcasp vcasn vref vknee ib_csa ib_fol ib_krum ib_comp ib_tdac vdd vss

* reference diode
* the bench sinks 0.5 uA; 2 uA/sq at L 4u, gm/ID 9, so the mirrors add little noise
* and the PMOS current sources keep their noise low
xmref iref iref vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* current-source gate filter
* vbp feeds the amplifier load and the knee follower source, whose noise reaches the
* input; the capacitor is an accumulation PMOS with its well on vbp and its gate at vdd.
xmvbpr1 iref vss vbp1 iref sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmvbpr2 vbp1 vss vbp2 vbp1 sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmvbpr3 vbp2 vss vbp3 vbp2 sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmvbpr4 vbp3 vss vbp vbp3 sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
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
* of two overdrives, which grows with temperature like nUT: out sits 0.24 V above vknee at
* ss_cold, 0.27 V at tt and 0.30 V at ff_hot, against 6 nUT of 0.19 to 0.22 V.
xmrefsrc refdiode iref vdd vdd sg13_lv_pmos w=0.2u l=4u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xmrefdio refdiode refdiode vss vss sg13_lv_nmos w=0.15u l=60u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmkneesrc kneediode iref vdd vdd sg13_lv_pmos w=0.2u l=4u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xmkneedio kneediode kneediode vss vss sg13_lv_nmos w=0.15u l=12u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* level filters
* Each diode's noise reaches the input through Cadd (vknee) or the replica (vref), so both
* are filtered below 10 kHz. The resistors are PMOS in triode with the gate at vss and
* the well on the upper node; an NMOS with its gate at vdd leaks nA through the thin oxide
* into the divider and moves the level by mV. The capacitors are accumulation PMOS.
xmrefr1 refdiode vss ref1 refdiode sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrefr2 ref1 vss ref2 ref1 sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrefr3 ref2 vss ref3 ref2 sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrefr4 ref3 vss ref4 ref3 sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrefr5 ref4 vss ref5 ref4 sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrefr6 ref5 vss ref6 ref5 sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrefr7 ref6 vss ref7 ref6 sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrefr8 ref7 vss vref ref7 sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrefc1 vss vref vss vss sg13_lv_pmos w=5u l=6u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmrefc2 vss vref vss vss sg13_lv_pmos w=5u l=6u as=1.7p ad=1.7p ps=10.68u pd=10.68u

xmkneer1 kneediode vss knee1 kneediode sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmkneer2 knee1 vss knee2 knee1 sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmkneer3 knee2 vss knee3 knee2 sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmkneer4 knee3 vss knee4 knee3 sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmkneer5 knee4 vss knee5 knee4 sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmkneer6 knee5 vss knee6 knee5 sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmkneer7 knee6 vss knee7 knee6 sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmkneer8 knee7 vss vknee knee7 sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmkneec1 vss vknee vss vss sg13_lv_pmos w=5u l=6u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmkneec2 vss vknee vss vss sg13_lv_pmos w=5u l=6u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* cascode levels
* 50 nA
xmcn vcasn iref vdd vdd sg13_lv_pmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* vcasn 0.52 V from one diode in strong inversion, which moves only 0.50 to 0.56 V over
* the corners; the fold node stays at 0.20 to 0.28 V. A stack of two weak-inversion
* diodes fell to 0.35 V at ff_hot and pushed the fold sink into triode.
xmcnd vcasn vcasn vss vss sg13_lv_nmos w=0.15u l=60u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 50 nA copy
xmcpn vcasp vcasn vss vss sg13_lv_nmos w=0.15u l=60u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* vcasp about vdd - 0.7 V, which leaves the amplifier load 0.25 V
xmcpd vcasp vcasp vdd vdd sg13_lv_pmos w=0.15u l=16u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* cascode gate capacitor
* holds vcasn against the fold node, which otherwise moves it through the cascode gate
xmcasnc vss vcasn vss vss sg13_lv_nmos w=5u l=6u as=1.7p ad=1.7p ps=10.68u pd=10.68u

.ends bias
