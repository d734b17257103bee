* Krummenacher discharge with leakage compensation

.subckt krum in sfo bl ibias range vdd vss

* tail reference, range switch
* 90 nA from bias into four units in the fine range and one in the coarse range, so the
* tail follows at 1/10 of a unit: 2.5 nA fine, 10 nA coarse. Switching the reference side
* keeps off-state leakage to pA against 90 nA.
xmunit1 ibias ibias vss vss sg13_lv_nmos w=4u l=10u ng=10 as=0.88p ad=0.76p ps=9.2u pd=7.8u
xmunit2 drain2 ibias vss vss sg13_lv_nmos w=4u l=10u ng=10 as=0.88p ad=0.76p ps=9.2u pd=7.8u
xmunit3 drain3 ibias vss vss sg13_lv_nmos w=4u l=10u ng=10 as=0.88p ad=0.76p ps=9.2u pd=7.8u
xmunit4 drain4 ibias vss vss sg13_lv_nmos w=4u l=10u ng=10 as=0.88p ad=0.76p ps=9.2u pd=7.8u
* switches in the drains; the unit stays saturated, so the drop does not move the ratio
xmsw2 ibias rangeb drain2 vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmsw3 ibias rangeb drain3 vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmsw4 ibias rangeb drain4 vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xminvp rangeb range vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xminvn rangeb range vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* tail
* one 0.4 um finger of a unit
xmtail tail ibias vss vss sg13_lv_nmos w=0.4u l=10u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* steering pair
* 16 um2 each for matching; weak inversion at 1.25 to 5 nA
xma in bl tail vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb hold sfo tail vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* leakage compensation mirror
* W/L 0.1, VSG 0.27 V at 1.25 nA; long so the pair matches and leaks little
xmdiode hold hold vdd vdd sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcomp in hold vdd vdd sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold capacitor
* 2.5 pF of accumulation PMOS, gate on hold, well at vss. It keeps the compensation
* current within about 4 % over a 3 us pulse. An inversion or NMOS capacitor at 0.9 V
* would leak nA through the thin gate oxide, this one about 30 pA.
xmhold1 vss hold vss vss sg13_lv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmhold2 vss hold vss vss sg13_lv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmhold3 vss hold vss vss sg13_lv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmhold4 vss hold vss vss sg13_lv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmhold5 vss hold vss vss sg13_lv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmhold6 vss hold vss vss sg13_lv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u

.ends krum
