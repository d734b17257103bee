* Threshold DAC and baseline replica

.subckt tdac vref bl thr ibias range trim0 trim1 trim2 trim3 vdd vss

* Baseline replica
* same device as the follower
xreplica vdd vref bl vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ibias sink
* The 0.1 uA from the bias block tops up the replica current and feeds the
* start-up taps. Every DAC unit draws from bl in every state, through thr or
* straight, so the replica carries the DAC total plus this sink at every code.
* diode, 0.1 uA at 50 nA/sq, low enough for the 0.15u taps below
xibias ibias ibias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* about 0.15 uA, so the replica carries about 0.46 uA at tt with five units of I0
xfixed bl ibias vss vss sg13_lv_nmos w=2.2u l=1u as=0.748p ad=0.748p ps=5.08u pd=5.08u

* Reference current
* Two NMOS at a density ratio of 2, the wide one on Rref, under a PMOS mirror.
* The loop settles near Iref x Rref = UT ln 2 (20 mV and 93 nA at tt), and
* every DAC unit is a copy of one unit of xm1. Rth and Rref are strips of the same
* rhigh segment, so the threshold voltage is UT ln 2 times a ratio of segment
* counts and does not carry the resistor spread.
* mirror, two 0.3u/3u units each, gm/ID about 16 at 93 nA
xp2 pg pg vdd vdd sg13_lv_pmos w=0.6u l=3u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
xp1 ncas pg vdd vdd sg13_lv_pmos w=0.6u l=3u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
* six DAC units, 16 nA/um, gm/ID 30, deep in weak inversion at every corner
xm1 nbank nbank vss vss sg13_lv_nmos w=6u l=2u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u
* twelve units, density ratio 2
xm2 m2d nbank rs vss sg13_lv_nmos w=12u l=2u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u
* Cascodes hold both at the same drain voltage. At gm/gds near 40 for 2u,
* the 0.5 V between the bare drains would move Iref by tens of percent.
xm1cas ncas ncas nbank vss sg13_lv_nmos w=3u l=0.5u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xm2cas pg ncas m2d vss sg13_lv_nmos w=3u l=0.5u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* Rref, 17 segments
* 0.5u/3.78u rhigh, 12.6 kOhm each, 214 kOhm at tt. Seventeen rather than eighteen
* scale every DAC current by 18/17, so the span in electrons stays where it was
* before Cf went from 4 to 3.6 fF and raised the gain.
xrref1 rs ref1 vss rhigh w=0.5u l=3.78u
xrref2 ref1 ref2 vss rhigh w=0.5u l=3.78u
xrref3 ref2 ref3 vss rhigh w=0.5u l=3.78u
xrref4 ref3 ref4 vss rhigh w=0.5u l=3.78u
xrref5 ref4 ref5 vss rhigh w=0.5u l=3.78u
xrref6 ref5 ref6 vss rhigh w=0.5u l=3.78u
xrref7 ref6 ref7 vss rhigh w=0.5u l=3.78u
xrref8 ref7 ref8 vss rhigh w=0.5u l=3.78u
xrref9 ref8 ref9 vss rhigh w=0.5u l=3.78u
xrref10 ref9 ref10 vss rhigh w=0.5u l=3.78u
xrref11 ref10 ref11 vss rhigh w=0.5u l=3.78u
xrref12 ref11 ref12 vss rhigh w=0.5u l=3.78u
xrref13 ref12 ref13 vss rhigh w=0.5u l=3.78u
xrref14 ref13 ref14 vss rhigh w=0.5u l=3.78u
xrref15 ref14 ref15 vss rhigh w=0.5u l=3.78u
xrref16 ref15 ref16 vss rhigh w=0.5u l=3.78u
xrref17 ref16 vss vss rhigh w=0.5u l=3.78u

* Start-up
* About 5 nA from ibias go into each NMOS leg. With no current in the mirror they
* turn xm2 on, so the loop has no state at zero current. Running, both legs
* carry Iref plus the same extra current, which drops out of Iref x Rref; only
* the mismatch between the two taps remains. A switched start-up with a
* detector stalled the operating point of the channel at some corners.
* about 5 nA at tt, two 5u lengths in series
xinj1 pinj ibias inj vss sg13_lv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinj2 inj ibias vss vss sg13_lv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* one mirror unit, diode
xpinj pinj pinj vdd vdd sg13_lv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* one unit into each leg
xe1 nbank pinj vdd vdd sg13_lv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xe2 m2d pinj vdd vdd sg13_lv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* DAC units
* One instance a bit, each unit a 1u/2u finger with 0.5u/0.5u of cascode, so
* every bit draws its own mismatch (8.5 % a unit). The units run at the
* density of xm1, which keeps nbank at 86 mV or more at ff_hot.
* I0, five units into thr, 8.8 mV across Rth at tt. Nine units put the mid code near
* 1.3 ke for a real pulse on the extracted channel; three left the rest level inside
* the comparator's hysteresis at 200 pA, ss_cold and ff_hot.
xi0 ci0 nbank vss vss sg13_lv_nmos w=5u l=2u ng=5 as=0.87p ad=0.87p ps=5.34u pd=5.34u
xi0cas thr ncas ci0 vss sg13_lv_nmos w=2.5u l=0.5u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
* LSB, one unit, 1.77 mV across Rth at tt
xb0 cb0 nbank vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb0cas bit0 ncas cb0 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bits 1 to 3, two, four and eight units
xb1 cb1 nbank vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xb1cas bit1 ncas cb1 vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2 cb2 nbank vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xb2cas bit2 ncas cb2 vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb3 cb3 nbank vss vss sg13_lv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xb3cas bit3 ncas cb3 vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* steering switches, full gate drive; the off side sits at negative VGS
xon0 thr trim0p bit0 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff0 bl trim0n bit0 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon1 thr trim1p bit1 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff1 bl trim1n bit1 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon2 thr trim2p bit2 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff2 bl trim2n bit2 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon3 thr trim3p bit3 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff3 bl trim3n bit3 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Threshold resistor
* Rth is nine segments, seven from bl to the tap and two on to thr. The
* coarse range shorts the two, which scales thr - bl by 7/9 and leaves every
* current unchanged.
xrth1 bl th1 vss rhigh w=0.5u l=3.78u
xrth2 th1 th2 vss rhigh w=0.5u l=3.78u
xrth3 th2 th3 vss rhigh w=0.5u l=3.78u
xrth4 th3 th4 vss rhigh w=0.5u l=3.78u
xrth5 th4 th5 vss rhigh w=0.5u l=3.78u
xrth6 th5 th6 vss rhigh w=0.5u l=3.78u
xrth7 th6 tap vss rhigh w=0.5u l=3.78u
xrth8 tap th8 vss rhigh w=0.5u l=3.78u
xrth9 th8 thr vss rhigh w=0.5u l=3.78u
* about 1 kOhm on, against 25 kOhm
xrthsw tap range thr vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* about 100 fF, holds thr against kickback from the comparator input
xcthr thr vss cap_cmim w=8.2u l=8.2u

* Trim bit buffers
* Each bit passes two inverters, so in either state exactly one NMOS holds
* off a high output. Its off current (about 3.5 nA at ff_hot) then does not
* change with the code.
* 0.15u wide and 0.8u long, which fits four slices over the bit cascodes;
* static load only
xinvn0 trim0n trim0 vss vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvp0 trim0n trim0 vdd vdd sg13_lv_pmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbufn0 trim0p trim0n vss vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbufp0 trim0p trim0n vdd vdd sg13_lv_pmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvn1 trim1n trim1 vss vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvp1 trim1n trim1 vdd vdd sg13_lv_pmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbufn1 trim1p trim1n vss vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbufp1 trim1p trim1n vdd vdd sg13_lv_pmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvn2 trim2n trim2 vss vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvp2 trim2n trim2 vdd vdd sg13_lv_pmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbufn2 trim2p trim2n vss vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbufp2 trim2p trim2n vdd vdd sg13_lv_pmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvn3 trim3n trim3 vss vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvp3 trim3n trim3 vdd vdd sg13_lv_pmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbufn3 trim3p trim3n vss vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbufp3 trim3p trim3n vdd vdd sg13_lv_pmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends tdac
