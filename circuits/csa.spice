* Charge-sensitive amplifier, folded cascode

.subckt csa in fb out vbp vcasp vcasn ibias vdd vss

* input device
* 6 uA, gm/ID 22, Cgs about 25 fF on the input
xmin fold in vdd vdd sg13_lv_pmos w=10u l=0.4u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u

* fold sink mirror
* 0.5 uA reference from bias; same density as the sink, at L 4u for the 1:20 ratio
xmsd ibias ibias vss vss sg13_lv_nmos w=0.37u l=4u as=0.1258p ad=0.1258p ps=1.42u pd=1.42u
* 10 uA, gm/ID 10 so its noise stays below the input device's; VDSsat 0.2 V
xmsk fold sinkgate vss vss sg13_lv_nmos w=4.8u l=2u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u

* sink gate filter
* The mirror ratio of 20 multiplies the reference noise, so the gate is filtered at
* tens of kHz: four PMOS in weak inversion with their wells on the upper node
* (about 25 MOhm) and 1 pF of NMOS gate at 0.3 V, where the oxide leaks pA.
xmr1 ibias vss r1 ibias sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmr2 r1 vss r2 r1 sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmr3 r2 vss r3 r2 sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmr4 r3 vss sinkgate r3 sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmcap1 vss sinkgate vss vss sg13_lv_nmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmcap2 vss sinkgate vss vss sg13_lv_nmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* cascode branch
* 4 uA, gm/ID 22, short for a high folding pole
xmcn out vcasn fold vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* 4 uA cascode, leaves the load 0.25 V
xmcp out vcasp load vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* 4 uA from vbp at the iref diode density, gm/ID 10 for low noise
xmld load vbp vdd vdd sg13_lv_pmos w=10u l=4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* feedback capacitor
* 3.6 fF, 1/Cf = 44 uV/e; fb is tied to in in the channel and split only to open the loop.
* A small Cf lifts the 2 ke pulse clear of the tanh region of the Krummenacher pair,
* which keeps the fine range linear at 70 C, where the region is widest; 4 fF gave
* 2.25 % at ss, 70 C, 1.14 V. A small Cf also shortens the small coarse pulses, whose
* decay time is Cf over the pair's transconductance: 3.43 fF gave 2.06 % coarse INL at
* ss_cold. At 3.3 fF the Krummenacher zero of the coarse range comes too close to the
* crossover at ff_hot.
xcf out fb cap_cmim w=1.5u l=1.5u

* output compensation
* 22 fF balances the margin with Cadd in at ss_cold against the Krummenacher zero of
* the coarse range at ff_hot (its transconductance over Cf, 2.5 MHz, just below the
* crossover with out above the knee, which more Cc would lower); both sit near 65 deg
* with the loads on x and fold
xcc out vss cap_cmim w=3.8u l=3.8u

.ends csa
