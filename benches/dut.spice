* Channel test fixture

.subckt dut vdd inj_source range_level trim0_level trim1_level trim2_level trim3_level hit_buffered

* channel under test
xchannel vdd 0 in inj iref range trim0 trim1 trim2 trim3 hit channel

* detector
cdet in 0 150f
ileak 0 in {ileak}

* leakage shot noise
* An ideal current source is silent in .noise. The noise current of rshot, 4kT/R
* at its own 27 C, equals 2qI of the leakage; it circulates through vshot, which
* carries no DC, and fshot copies it into in.
rshot shot 0 {2*1.380649e-23*300.15/(1.602176634e-19*max(ileak, 1e-18))} temp=27
vshot shot 0 0
fshot 0 in vshot 1

* bias reference
iref iref 0 0.5u

* injection source impedance
rinj inj_source inj 1k

* digital inputs through kit inverters, so the levels are inverted twice
xrange_a range_b range_level vdd 0 sg13g2_inv_1
xrange_b range range_b vdd 0 sg13g2_inv_1
xtrim0_a trim0_b trim0_level vdd 0 sg13g2_inv_1
xtrim0_b trim0 trim0_b vdd 0 sg13g2_inv_1
xtrim1_a trim1_b trim1_level vdd 0 sg13g2_inv_1
xtrim1_b trim1 trim1_b vdd 0 sg13g2_inv_1
xtrim2_a trim2_b trim2_level vdd 0 sg13g2_inv_1
xtrim2_b trim2 trim2_b vdd 0 sg13g2_inv_1
xtrim3_a trim3_b trim3_level vdd 0 sg13g2_inv_1
xtrim3_b trim3 trim3_b vdd 0 sg13g2_inv_1

* hit load, one standard-cell input
xload hit_buffered hit vdd 0 sg13g2_inv_1

* operating-point start
* Start the search near the operating point, because from zero the first Newton step
* runs off at iref, gmin stepping can fail at ss_cold, and ngspice then carries on from
* a state with the input at vdd; the filtered levels and the hold node sit behind tens
* of MOhm and need a start too, and so do the inner nodes of the segmented bias diodes,
* whose own nodesets do not survive extraction. The values are those at tt, and levels
* that hang from vdd are given against it, because at 1.14 V their tt values failed.
.nodeset v(in)=0.7 v(xchannel.out)=0.7 v(xchannel.bl)=0.4 v(xchannel.sfo)=0.4
.nodeset v(xchannel.thr)=0.38 v(xchannel.vref)=0.7 v(xchannel.vknee)=0.46
.nodeset v(iref)={vdd-0.62} v(xchannel.vbp)={vdd-0.62} v(xchannel.vcasp)={vdd-0.72}
.nodeset v(xchannel.vcasn)=0.55 v(xchannel.ib_csa)=0.45 v(xchannel.ib_fol)=0.36
.nodeset v(xchannel.ib_krum)=0.2 v(xchannel.ib_comp)=0.38 v(xchannel.ib_tdac)=0.19
.nodeset v(xchannel.xcsa.sinkgate)=0.45 v(xchannel.xcsa.fold)=0.2 v(xchannel.xcsa.load)={vdd-0.22}
.nodeset v(xchannel.xkrum.hold)={vdd-0.34} v(xchannel.xkrum.tail)=0.22 v(xchannel.xagfb.x)={vdd-0.19}
.nodeset v(hit)=0 v(xchannel.xcomp.hitb)={vdd} v(xchannel.xcomp.out)=0
.nodeset v(xchannel.xbias.cnd1)=0.12 v(xchannel.xbias.cnd2)=0.05 v(xchannel.xbias.cpn1)=0.12 v(xchannel.xbias.cpn2)=0.05
.nodeset v(xchannel.xbias.refdio1)=0.17 v(xchannel.xbias.refdio2)=0.08
.nodeset v(xchannel.xcomp.left)=0.4 v(xchannel.xcomp.right)={vdd-0.62} v(xchannel.xcomp.tail)={vdd-0.41}
.nodeset v(xchannel.xtdac.pg)={vdd-0.4} v(xchannel.xtdac.pinj)={vdd-0.32} v(xchannel.xtdac.ncas)=0.38
.nodeset v(xchannel.xtdac.nbank)=0.14 v(xchannel.xtdac.m2d)=0.16 v(xchannel.xtdac.rs)=0.018
* the bias filter chains, the CSA sink filter, the DAC branches and the comparator bias
.nodeset v(xchannel.xbias.ref1)=0.696 v(xchannel.xbias.ref2)=0.696 v(xchannel.xbias.ref3)=0.695 v(xchannel.xbias.ref4)=0.695
.nodeset v(xchannel.xbias.ref5)=0.695 v(xchannel.xbias.ref6)=0.695 v(xchannel.xbias.ref7)=0.694 v(xchannel.xbias.refdiode)=0.696
.nodeset v(xchannel.xbias.knee1)=0.41 v(xchannel.xbias.knee2)=0.41 v(xchannel.xbias.knee3)=0.41 v(xchannel.xbias.knee4)=0.41
.nodeset v(xchannel.xbias.knee5)=0.41 v(xchannel.xbias.knee6)=0.41 v(xchannel.xbias.knee7)=0.409 v(xchannel.xbias.kneediode)=0.41
.nodeset v(xchannel.xbias.vbp1)={vdd-0.543} v(xchannel.xbias.vbp2)={vdd-0.543} v(xchannel.xbias.vbp3)={vdd-0.542} v(xchannel.xcsa.r1)=0.388
.nodeset v(xchannel.xcsa.r2)=0.388 v(xchannel.xcsa.r3)=0.388 v(xchannel.xtdac.tap)=0.398 v(xchannel.xtdac.ci0)=0.155
.nodeset v(xchannel.xtdac.cb0)=0.149 v(xchannel.xtdac.cb1)=0.149 v(xchannel.xtdac.cb2)=0.153 v(xchannel.xtdac.cb3)=0.155
.nodeset v(xchannel.xtdac.inj)=0.0262 v(xchannel.xcomp.pbias)={vdd-0.382} v(xchannel.xcomp.mirror)=0.36
.ends dut
