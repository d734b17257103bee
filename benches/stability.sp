gamutpixel CSA loop gain by double injection at the input gate

.param vdd=1.2 ileak=0 range=0 below=0

.include sg13g2_stdcell.spice

.subckt loopcut vdd range_level vac=0 iac=0
* channel blocks, wired as in the channel but with the input gate split from the input node
xbias iref vbp vcasp vcasn vref vknee ib_csa ib_fol ib_krum ib_comp ib_tdac vdd 0 bias
xcsa gate in out vbp vcasp vcasn ib_csa vdd 0 csa
xagfb in out vknee vbp vdd 0 agfb
xkrum in sfo bl ib_krum range vdd 0 krum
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

* detector, reference and digital levels
cdet in 0 150f
ileak 0 in {ileak}
iref iref 0 0.5u
rinj inj 0 1k
xrange_a range_b range_level vdd 0 sg13g2_inv_1
xrange_b range range_b vdd 0 sg13g2_inv_1
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0

* DC servo that holds out at the baseline or 0.12 V below the knee; open above 1 mHz
btarget target 0 v = {below} > 0.5 ? v(vknee) - 0.12 : v(vref)
rservo out servo 1g
cservo servo 0 1
gservo 0 in servo target 1u

* injection at the gate: voltage in series, current into the gate node
vz gate in dc 0 ac {vac}
iz 0 gate dc 0 ac {iac}

* operating-point starts, those of the channel fixture; without them the op fails at
* ss_cold on the extracted DAC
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

.ends loopcut

vdd vdd 0 {vdd}
vrange range_level 0 {range*vdd}

* voltage injection in one copy, current injection in the other
xvoltage vdd range_level loopcut vac=1 iac=0
xcurrent vdd range_level loopcut vac=0 iac=1

.control
let margins = vector(4)
let crossovers = vector(4)
let case = 0
foreach r 0 1
  foreach b 0 1
    alterparam range=$r
    alterparam below=$b
    reset
    op
    let outdc = v(xvoltage.out)
    echo "range $r below_knee $b: out at $&outdc V"
    ac dec 40 1k 10g
    let tv = -v(xvoltage.in)/v(xvoltage.gate)
    let split = i(v.xcurrent.vz)
    let ti = split/(1 - split)
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let gain = mag(loop)
    let phase = 180/pi*cph(loop)
    meas ac crossover when gain=1 fall=last
    meas ac phase_at find phase at=crossover
    let margin = 180 + phase_at
    let margin = margin - 360*floor((margin + 180)/360)
    let margins[case] = margin
    let crossovers[case] = crossover
    echo "range $r below_knee $b: crossover $&crossover Hz, margin $&margin deg"
    let case = case + 1
  end
end
* hand the four cases to the post script, which picks the least margin
let m0 = margins[0]
let m1 = margins[1]
let m2 = margins[2]
let m3 = margins[3]
echo "fine_above $&m0" > margins.txt
echo "fine_below $&m1" >> margins.txt
echo "coarse_above $&m2" >> margins.txt
echo "coarse_below $&m3" >> margins.txt
let f0 = crossovers[0]/1e6
let f1 = crossovers[1]/1e6
echo "crossover_fine_above_mhz = $&f0"
echo "crossover_fine_below_mhz = $&f1"
.endc
.end
