* Threshold DAC and baseline replica

.subckt tdac vref bl thr ibias range trim0 trim1 trim2 trim3 vdd vss

* Baseline replica
* Every DAC unit draws from bl in every state, through thr or straight, so
* the replica carries 65 units = 5 x ibias at every code and in both ranges.
* same device as the follower
xreplica vdd vref bl vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Reference bank
* ibias flows through a diode-connected cascode into 13 unit diodes. Every
* unit is 0.5u/2u with a 0.5u/2u cascode finger, and all cascodes share the
* ibias node, so output units sit at the drain voltage of the bank.
* one finger per unit, long L limits DIBL between cascodes
xbankcas ibias ibias bank vss sg13_lv_nmos w=6.5u l=2u ng=13 as=1.31p ad=1.31p ps=12.24u pd=12.24u
* 13 units, ibias/13 = 7.7 nA each
xbank bank bank vss vss sg13_lv_nmos w=6.5u l=2u ng=13 as=1.31p ad=1.31p ps=12.24u pd=12.24u

* Offset current I0
* 20 units, 10.8 mV (500 e) across Rth in the fine range
xoffset offsetu bank vss vss sg13_lv_nmos w=10u l=2u ng=20 as=2.05p ad=1.9p ps=19.2u pd=17.6u
* cascode, one finger per unit
xoffcas thr ibias offsetu vss sg13_lv_nmos w=10u l=2u ng=20 as=2.05p ad=1.9p ps=19.2u pd=17.6u

* Code bits
* One LSB cell is 3 units in its own instance, so the bits draw independent
* mismatch. Each bit has a cascode and a pair of switches that steer its
* current into thr or straight into bl.
* LSB cell, 3 units, 1.6 mV (75 e) across Rth
xlsb0a bit0u bank vss vss sg13_lv_nmos w=1.5u l=2u ng=3 as=0.36p ad=0.36p ps=3.44u pd=3.44u

xlsb1a bit1u bank vss vss sg13_lv_nmos w=1.5u l=2u ng=3 as=0.36p ad=0.36p ps=3.44u pd=3.44u
xlsb1b bit1u bank vss vss sg13_lv_nmos w=1.5u l=2u ng=3 as=0.36p ad=0.36p ps=3.44u pd=3.44u

xlsb2a bit2u bank vss vss sg13_lv_nmos w=1.5u l=2u ng=3 as=0.36p ad=0.36p ps=3.44u pd=3.44u
xlsb2b bit2u bank vss vss sg13_lv_nmos w=1.5u l=2u ng=3 as=0.36p ad=0.36p ps=3.44u pd=3.44u
xlsb2c bit2u bank vss vss sg13_lv_nmos w=1.5u l=2u ng=3 as=0.36p ad=0.36p ps=3.44u pd=3.44u
xlsb2d bit2u bank vss vss sg13_lv_nmos w=1.5u l=2u ng=3 as=0.36p ad=0.36p ps=3.44u pd=3.44u

xlsb3a bit3u bank vss vss sg13_lv_nmos w=1.5u l=2u ng=3 as=0.36p ad=0.36p ps=3.44u pd=3.44u
xlsb3b bit3u bank vss vss sg13_lv_nmos w=1.5u l=2u ng=3 as=0.36p ad=0.36p ps=3.44u pd=3.44u
xlsb3c bit3u bank vss vss sg13_lv_nmos w=1.5u l=2u ng=3 as=0.36p ad=0.36p ps=3.44u pd=3.44u
xlsb3d bit3u bank vss vss sg13_lv_nmos w=1.5u l=2u ng=3 as=0.36p ad=0.36p ps=3.44u pd=3.44u
xlsb3e bit3u bank vss vss sg13_lv_nmos w=1.5u l=2u ng=3 as=0.36p ad=0.36p ps=3.44u pd=3.44u
xlsb3f bit3u bank vss vss sg13_lv_nmos w=1.5u l=2u ng=3 as=0.36p ad=0.36p ps=3.44u pd=3.44u
xlsb3g bit3u bank vss vss sg13_lv_nmos w=1.5u l=2u ng=3 as=0.36p ad=0.36p ps=3.44u pd=3.44u
xlsb3h bit3u bank vss vss sg13_lv_nmos w=1.5u l=2u ng=3 as=0.36p ad=0.36p ps=3.44u pd=3.44u

* cascodes, one finger per unit
xcas0 bit0c ibias bit0u vss sg13_lv_nmos w=1.5u l=2u ng=3 as=0.36p ad=0.36p ps=3.44u pd=3.44u
xcas1 bit1c ibias bit1u vss sg13_lv_nmos w=3u l=2u ng=6 as=0.72p ad=0.57p ps=6.88u pd=5.28u
xcas2 bit2c ibias bit2u vss sg13_lv_nmos w=6u l=2u ng=12 as=1.29p ad=1.14p ps=12.16u pd=10.56u
xcas3 bit3c ibias bit3u vss sg13_lv_nmos w=12u l=2u ng=24 as=2.43p ad=2.28p ps=22.72u pd=21.12u

* steering switches, full gate drive; the off side sits at negative VGS
xon0 thr trim0p bit0c vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff0 bl trim0n bit0c vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon1 thr trim1p bit1c vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff1 bl trim1n bit1c vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon2 thr trim2p bit2c vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff2 bl trim2n bit2c vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon3 thr trim3p bit3c vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff3 bl trim3n bit3c vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Threshold resistor
* Rth is 25 equal lengths of rppd, 19 from bl and 6 towards thr. The coarse
* range shorts the 6, which scales thr - bl by 19/25 = 0.76 and leaves every
* current unchanged. Retune the ratio by moving length between the two parts.
* 19 lengths of 5.44u, 52.7 kOhm
xrthfix bl rthmid vss rppd w=0.5u l=103.4u
* 6 lengths of 5.44u, 16.6 kOhm
xrthcut rthmid thr vss rppd w=0.5u l=32.7u
* about 0.9 kOhm on, which lifts the coarse ratio to 0.77
xrthsw rthmid range thr vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* about 100 fF, holds thr against kickback from the comparator input
xcthr thr vss cap_cmim w=8.2u l=8.2u

* Trim bit buffers
* Each bit passes two inverters, so in either state exactly one NMOS holds
* off a high output. Its off current (about 3.5 nA at ff_hot) then does not
* change with the code.
* minimum size, static load only
xinvn0 trim0n trim0 vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvp0 trim0n trim0 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbufn0 trim0p trim0n vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbufp0 trim0p trim0n vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvn1 trim1n trim1 vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvp1 trim1n trim1 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbufn1 trim1p trim1n vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbufp1 trim1p trim1n vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvn2 trim2n trim2 vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvp2 trim2n trim2 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbufn2 trim2p trim2n vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbufp2 trim2p trim2n vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvn3 trim3n trim3 vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvp3 trim3n trim3 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbufn3 trim3p trim3n vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbufp3 trim3p trim3n vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends tdac
