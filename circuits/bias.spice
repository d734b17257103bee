* Bias generator

.subckt bias iref vcasp vcasn vref vknee ib_csa ib_fol ib_krum ib_comp ib_tdac vdd vss

* reference diode
* the bench sinks 0.5 uA; W/L 2 at L 2u, 0.25 uA/sq
xmref iref iref vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* block references
* 0.5 uA to the amplifier's fold sink
xmcsa ib_csa iref vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 0.125 uA to the follower
xmfol ib_fol iref vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 75 nA to the Krummenacher
xmkrum ib_krum iref vdd vdd sg13_lv_pmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 0.1 uA to the comparator
xmcomp ib_comp iref vdd vdd sg13_lv_pmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* 0.1 uA to the threshold DAC
xmtdac ib_tdac iref vdd vdd sg13_lv_pmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* baseline and knee stack
* 0.1 uA
xmstack vref iref vdd vdd sg13_lv_pmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* vref - vknee = 0.24 V, more than 6 nUT at 70 C
xmupper vref vref vknee vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* vknee 0.48 V from two diodes, 0.5 uA/sq each
xmknee vknee vknee kneemid vss sg13_lv_nmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmlower kneemid kneemid vss vss sg13_lv_nmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* cascode levels
* 50 nA
xmcn vcasn iref vdd vdd sg13_lv_pmos w=0.4u l=2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* vcasn 0.48 V from two diodes, fold node near 0.2 V
xmcnd vcasn vcasn casnmid vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcnl casnmid casnmid vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 50 nA copy of the lower diode
xmcpn vcasp casnmid vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* vcasp about vdd - 0.6 V
xmcpd vcasp vcasp vdd vdd sg13_lv_pmos w=0.15u l=7.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends bias
