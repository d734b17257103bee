Comparator block bench

.param vdd=1.2
.param vthr=0.42

* Rest sfo 21.6 mV above thr, where the trimmed 900 e threshold sits, and
* drive it through 1/gm of the follower at 0.5 uA
.param vrest=0.0216
.param rsrc=80k

.include sg13g2_stdcell.spice
.include $ROOT/circuits/comp.spice

* Power the block and the load
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* Source ibias from a PMOS mirror
iref pdiode 0 100n
xpdiode pdiode pdiode vdig vdig sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpmirror ibiasout pdiode vdig vdig sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vibias ibiasout ibias 0

* Drive thr through Rth plus the replica output resistance
vthr thrsrc 0 {vthr}
rthr thrsrc thr 150k
cthr thr 0 100f

* Drive sfo from a base level plus a sequence
* The first transient ramps sfo at 1 mV/us from 30 mV above thr to 30 mV
* below and back, then holds a large hit at 0.05 V for 4 us that returns at
* 0.08 mV/ns. The second one puts the base on the measured trip point and
* steps 5, 20 and 200 mV beyond it in 10 ns.
vbase base 0 {vthr}
vsig sig base dc {vrest} ac 1 pwl(
+ 0       {vrest}
+ 2u      {vrest}
+ 2.01u   0.030     62u    -0.030    122u   0.030
+ 122.01u {vrest}
+ 124u    {vrest}   124.01u {0.05-vthr}   128u  {0.05-vthr}
+ {128u+(vthr+vrest-0.05)/0.08e6} {vrest} )
rsrc sig sfo {rsrc}

* Load hit with one standard-cell input
xcomp sfo thr hit ibias vdd 0 comp
xload hitload hit vdig 0 sg13g2_inv_1

.option method=gear reltol=1e-4
.save v(vdd) v(sfo) v(thr) v(thrsrc) v(sig) v(base) v(hit) i(vdd) i(vibias) i(vsig)

.control
let failed = 0

* Measure the sfo capacitance at rest
echo "comp_block: operating point and input capacitance"
op
ac lin 1 1meg 1meg
let cin = abs(imag(i(vsig))) / (2 * pi * 1e6) * 1e15
echo "cin_ff = $&cin"

* Run the ramp and the large hit
echo "comp_block: transient with the slow ramp and the large hit"
tran 0.5n 136u 0 10n
let vhalf = v(vdd)[0] / 2

* Measure idle current, reference included
let iddavg = -1e30
let ibavg = -1e30
meas tran iddavg avg i(vdd) from=1u to=2u
meas tran ibavg avg i(vibias) from=1u to=2u
if iddavg < -1e29 or ibavg < -1e29
  echo "idd_ua = failed"
  let failed = 1
else
  let idd = (-iddavg + ibavg) * 1e6
  echo "idd_ua = $&idd"
end

* Measure trip points on the slow ramp
let tfall = -1e30
let trise = -1e30
let sfofall = -1e30
let thrfall = -1e30
let sforise = -1e30
let thrrise = -1e30
meas tran tfall when v(hit)=$&vhalf rise=1 td=2.5u
if tfall > -1e29
  meas tran trise when v(hit)=$&vhalf fall=1 td=$&tfall
  meas tran sfofall find v(sfo) at=$&tfall
  meas tran thrfall find v(thr) at=$&tfall
end
if trise > -1e29
  meas tran sforise find v(sfo) at=$&trise
  meas tran thrrise find v(thr) at=$&trise
end
let tripfall = 0
if sfofall < -1e29 or thrfall < -1e29 or sforise < -1e29 or thrrise < -1e29
  echo "trip_fall_mv = failed"
  echo "trip_rise_mv = failed"
  echo "hysteresis_mv = failed"
  let failed = 1
else
  let tripfall = (sfofall - thrfall) * 1e3
  let triprise = (sforise - thrrise) * 1e3
  let hysteresis = triprise - tripfall
  echo "trip_fall_mv = $&tripfall"
  echo "trip_rise_mv = $&triprise"
  echo "hysteresis_mv = $&hysteresis"
end

* Count hit edges after the large hit
* A clean hit crosses vdd/2 twice after 123 us. Any other count means the
* comparator latched or split the hit, and the deck fails.
let high = v(hit) gt vhalf
let window = time gt 123u
let masked = high * window
let last = length(masked) - 1
let before = length(masked) - 2
let steps = masked[1,$&last] - masked[0,$&before]
* Round the count, because mean times length is not an exact integer
let edges = floor(mean(abs(steps)) * length(steps) + 0.5)
echo "recover_edges = $&edges"
if edges ne 2
  echo "comp_block: large hit gave $&edges edges"
  let failed = 1
end
let trelease = -1e30
let sforelease = -1e30
let thrrelease = -1e30
meas tran trelease when v(hit)=$&vhalf fall=1 td=125u
if trelease > -1e29
  meas tran sforelease find v(sfo) at=$&trelease
  meas tran thrrelease find v(thr) at=$&trelease
end
if sforelease < -1e29 or thrrelease < -1e29
  echo "recover_trip_mv = failed"
  let failed = 1
else
  let recovertrip = (sforelease - thrrelease) * 1e3
  echo "recover_trip_mv = $&recovertrip"
end

* Stop before the steps if a trip point is missing
if failed > 0
  echo "comp_block: failed"
  quit 1
end

* Step beyond the trip point
* Overdrive counts from the measured trip point, so a sample with offset
* gets the same 5 mV as the nominal circuit.
let rest = v(sig)[0] - v(base)[0]
let base = v(thrsrc)[0] + tripfall / 1000
alter vbase dc = $&base
set tripmv = "$&tripfall"
alter @vsig[pwl] = [ 0 $&rest 2u $&rest 2.01u -0.005 3u -0.005 3.01u $&rest 4u $&rest 4.01u -0.020 5u -0.020 5.01u $&rest 6u $&rest 6.01u -0.200 7u -0.200 7.01u $&rest ]
echo "comp_block: transient with three overdrive steps"
tran 0.5n 8u 0 10n

* Measure delays at three overdrives
let failed = 0
let vhalf = v(vdd)[0] / 2
let overdrive = (v(sfo) - v(thr)) * 1e3
let edge = vector(3)
let edge[0] = 2u
let edge[1] = 4u
let edge[2] = 6u
let index = 0
foreach name delay_5mv_ns delay_20mv_ns delay_200mv_ns
  let start = edge[index]
  let tcross = -1e30
  let thit = -1e30
  meas tran tcross when overdrive=$tripmv fall=1 td=$&start
  meas tran thit when v(hit)=$&vhalf rise=1 td=$&start
  if tcross < -1e29 or thit < -1e29
    echo "$name = failed"
    let failed = 1
  else
    let delay = (thit - tcross) * 1e9
    echo "$name = $&delay"
  end
  let index = index + 1
end

if failed > 0
  echo "comp_block: failed"
  quit 1
end
echo "comp_block: done"
quit 0
.endc

.end
