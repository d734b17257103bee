* gamutpixel channel

.subckt channel vdd vss in inj iref range trim0 trim1 trim2 trim3 hit

* The stability and charge benches repeat this wiring with the loop or the
* Krummenacher opened, so change them with it.

xbias iref vbp vcasp vcasn vref vknee ib_csa ib_fol ib_krum ib_comp ib_tdac vdd vss bias
xcsa in in out vbp vcasp vcasn ib_csa vdd vss csa
xagfb in out vknee vbp vdd vss agfb
xkrum in sfo bl ib_krum range vdd vss krum
xfollower out sfo ib_fol vdd vss follower
xtdac vref bl thr ib_tdac range trim0 trim1 trim2 trim3 vdd vss tdac
xcomp sfo thr hit ib_comp vdd vss comp

* injection capacitor
* 20 fF, 1 ke per 8 mV of step on inj
xcinj inj in cap_cmim w=3.6u l=3.6u


.ends channel
