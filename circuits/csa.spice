* Charge-sensitive amplifier, folded cascode

.subckt csa in out vbp vcasp vcasn ibias vdd vss

* input pair side
* 6 uA, gm/ID 22, Cgs about 25 fF on the input
xmin fold in vdd vdd sg13_lv_pmos w=10u l=0.4u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u

* fold sink mirror
* 0.5 uA reference from bias
xmsd ibias ibias vss vss sg13_lv_nmos w=0.66u l=2u as=0.2244p ad=0.2244p ps=2u pd=2u
* 8 uA (16x), gm/ID 15 so its noise stays below the input device's; VDSsat 0.13 V
xmsk fold ibias vss vss sg13_lv_nmos w=10.6u l=2u ng=4 as=2.809p ad=2.014p ps=18.02u pd=12.12u

* cascode branch
* 2 uA, gm/ID 22, short for a high folding pole
xmcn out vcasn fold vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* 2 uA cascode, keeps 0.42 V with the load
xmcp out vcasp load vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* 2 uA from vbp (4x the iref diode density)
xmld load vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* feedback capacitor
* 5 fF, 1/Cf = 32 uV/e
xcf out in cap_cmim w=1.8u l=1.8u

.ends csa
