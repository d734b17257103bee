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
