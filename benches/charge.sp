gamutpixel charge transfer of the amplifier and the adaptive feedback

.param vdd=1.2 ileak=0
.param cinj={cap_carea*3.6*3.6 + 40e-18*4*3.6}
.param unit={1.602e-19/cinj}

.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* the channel's wiring with the Krummenacher switched off; a servo far below 1 Hz
* holds the baseline at vref instead, so nothing discharges the steps
* The pair's gates both sit on bl. With the tail off and sfo on one gate, the floating
* tail follows sfo down and recharges through the in side, which takes charge off the
* input within the settling time.
xbias iref vbp vcasp vcasn vref vknee ib_csa ib_fol ib_krum_unused ib_comp ib_tdac vdd 0 bias
xcsa in in out vbp vcasp vcasn ib_csa vdd 0 csa
xagfb in out vknee vbp vdd 0 agfb
xkrum in bl bl ib_krum range vdd 0 krum
xfollower out sfo ib_fol vdd 0 follower
xtdac vref bl thr ib_tdac range trim0 trim1 trim2 trim3 vdd 0 tdac
xcomp sfo thr hit ib_comp vdd 0 comp
xcinj inj in cap_cmim w=3.6u l=3.6u
cw_in in 0 10f
cw_out out 0 5f
cw_sfo sfo 0 5f
cw_bl bl 0 3f
cw_thr thr 0 3f
xload hit_b hit vdd 0 sg13g2_inv_1

* detector, references and digital levels
cdet in 0 150f
ileak 0 in {ileak}
iref iref 0 0.5u
rkrum ib_krum 0 1g
rdummy ib_krum_unused 0 1meg

* DC servo on the baseline
rservo out servo 1g
cservo servo 0 1
gservo 0 in servo vref 1u
vrange range 0 0
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0

* staircase to 0.5, 1, 2, 5, 10, 25, 50 and 100 ke, one step a microsecond
rinj inj_source inj 1k
vinj inj_source 0 dc 0 ac 1 pwl(0 0
+ 1u 0 1.005u {500*unit}
+ 2u {500*unit} 2.005u {1000*unit}
+ 3u {1000*unit} 3.005u {2000*unit}
+ 4u {2000*unit} 4.005u {5000*unit}
+ 5u {5000*unit} 5.005u {10000*unit}
+ 6u {10000*unit} 6.005u {25000*unit}
+ 7u {25000*unit} 7.005u {50000*unit}
+ 8u {50000*unit} 8.005u {100000*unit})

* starts near the operating point, so the bias and the amplifier do not settle on the rail
.nodeset v(in)=0.7 v(out)=0.7 v(bl)=0.4 v(sfo)=0.4
.nodeset v(thr)=0.38 v(vref)=0.7 v(vknee)=0.46
.nodeset v(iref)={vdd-0.62} v(vbp)={vdd-0.62} v(vcasp)={vdd-0.72}
.nodeset v(vcasn)=0.55 v(ib_csa)=0.45 v(ib_fol)=0.36
.nodeset v(ib_krum)=0.2 v(ib_comp)=0.38 v(ib_tdac)=0.19
.nodeset v(xcsa.sinkgate)=0.45 v(xcsa.fold)=0.2 v(xcsa.load)={vdd-0.22}
.nodeset v(xkrum.hold)={vdd-0.34} v(xkrum.tail)=0.22 v(xagfb.x)={vdd-0.19}
.nodeset v(hit)=0 v(xcomp.hitb)={vdd} v(xcomp.out)=0
.nodeset v(xbias.cnd1)=0.12 v(xbias.cnd2)=0.05 v(xbias.cpn1)=0.12 v(xbias.cpn2)=0.05
.nodeset v(xbias.refdio1)=0.17 v(xbias.refdio2)=0.08
.nodeset v(xcomp.left)=0.4 v(xcomp.right)={vdd-0.62} v(xcomp.tail)={vdd-0.41}
.nodeset v(xtdac.pg)={vdd-0.4} v(xtdac.pinj)={vdd-0.32} v(xtdac.ncas)=0.38
.nodeset v(xtdac.nbank)=0.14 v(xtdac.m2d)=0.16 v(xtdac.rs)=0.018
.nodeset v(xbias.ref1)=0.696 v(xbias.ref2)=0.696 v(xbias.ref3)=0.695 v(xbias.ref4)=0.695
.nodeset v(xbias.ref5)=0.695 v(xbias.ref6)=0.695 v(xbias.ref7)=0.694 v(xbias.refdiode)=0.696
.nodeset v(xbias.knee1)=0.41 v(xbias.knee2)=0.41 v(xbias.knee3)=0.41 v(xbias.knee4)=0.41
.nodeset v(xbias.knee5)=0.41 v(xbias.knee6)=0.41 v(xbias.knee7)=0.409 v(xbias.kneediode)=0.41
.nodeset v(xbias.vbp1)={vdd-0.543} v(xbias.vbp2)={vdd-0.543} v(xbias.vbp3)={vdd-0.542} v(xcsa.r1)=0.388
.nodeset v(xcsa.r2)=0.388 v(xcsa.r3)=0.388 v(xtdac.tap)=0.398 v(xtdac.ci0)=0.155
.nodeset v(xtdac.cb0)=0.149 v(xtdac.cb1)=0.149 v(xtdac.cb2)=0.153 v(xtdac.cb3)=0.155
.nodeset v(xtdac.inj)=0.0262 v(xcomp.pbias)={vdd-0.382} v(xcomp.mirror)=0.36

.control
set wr_singlescale
set wr_vecnames

* measure the injection capacitor at 1 MHz
ac lin 1 1meg 1meg
let cinj_measured = imag(-i(vinj)/(v(inj) - v(in)))/(2*pi*1e6)
echo "$&cinj_measured" > cinj.txt
setplot const

save v(out) v(inj) v(in)
tran 2n 8.3u
wrdata charge.txt v(out) v(inj) v(in)
.endc
.end
