Threshold DAC block bench

.param vdd=1.2
.param vref=0.72
.param tstate=2u
.param ramp=0

.include sg13g2_stdcell.spice
.include $ROOT/circuits/tdac.spice

* Power the block and the drivers
* With ramp=1 every supply and vref rise from zero in 10 us, and the counter
* holds code 0 in the fine range.
vdd vdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
vdig vdig 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
vvref vref 0 pwl(0 {vref*(1-ramp)} 10u {vref})

* Source ibias from a PMOS mirror
iref pdiode 0 100n
xpdiode pdiode pdiode vdig vdig sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpmirror ibiasout pdiode vdig vdig sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vibias ibiasout ibias 0

* Count through the codes with kit inverters
* One state lasts tstate: codes 0 to 15 in the fine range, then again in the
* coarse range. Each source is the inverse of the pin it drives.
vcount0 count0 0 pulse({vdd} 0 {1*tstate+ramp} 1n 1n {1*tstate} {2*tstate})
vcount1 count1 0 pulse({vdd} 0 {2*tstate+ramp} 1n 1n {2*tstate} {4*tstate})
vcount2 count2 0 pulse({vdd} 0 {4*tstate+ramp} 1n 1n {4*tstate} {8*tstate})
vcount3 count3 0 pulse({vdd} 0 {8*tstate+ramp} 1n 1n {8*tstate} {16*tstate})
vcountr countr 0 pulse({vdd} 0 {16*tstate+ramp} 1n 1n {16*tstate} {32*tstate})
xdrive0 trim0 count0 vdig 0 sg13g2_inv_1
xdrive1 trim1 count1 vdig 0 sg13g2_inv_1
xdrive2 trim2 count2 vdig 0 sg13g2_inv_1
xdrive3 trim3 count3 vdig 0 sg13g2_inv_1
xdriver range countr vdig 0 sg13g2_inv_1

* Place the block
xtdac vref bl thr ibias range trim0 trim1 trim2 trim3 vdd 0 tdac

.option method=gear reltol=1e-4

.control
set num_threads=1
let failed = 0

* Keep period equal to tstate above
let period = 2u

* Take the code-0 level from the operating point
op
let threshold_op = (v(bl) - v(thr)) * 1e3
set opthreshold = "$&threshold_op"
if threshold_op < 1
  echo "tdac_block: code-0 threshold of $&threshold_op mV at the operating point"
  let failed = 1
end
save v(bl) v(thr) i(vdd) i(vibias)

echo "tdac_block: transient over 32 states"
tran 5n 64u 0 20n

* Sample every state near its end
let offset = vector(32) * 0
let baseline = vector(32) * 0
let supply = vector(32) * 0
let state = 0
while state < 32
  let tsample = (state + 0.95) * period
  let tstart = (state + 0.7) * period
  let thrvalue = -1e30
  let blvalue = -1e30
  let iddvalue = -1e30
  let ibvalue = -1e30
  meas tran thrvalue find v(thr) at=$&tsample
  meas tran blvalue find v(bl) at=$&tsample
  meas tran iddvalue avg i(vdd) from=$&tstart to=$&tsample
  meas tran ibvalue avg i(vibias) from=$&tstart to=$&tsample
  if thrvalue < -1e29 or blvalue < -1e29 or iddvalue < -1e29 or ibvalue < -1e29
    echo "tdac_block: state $&state not measured"
    let failed = 1
  end
  let offset[state] = (thrvalue - blvalue) * 1e3
  let baseline[state] = blvalue * 1e3
  let supply[state] = (-iddvalue + ibvalue) * 1e6
  let state = state + 1
end

if failed > 0
  echo "tdac_block: failed"
  quit 1
end

* Print the threshold for every code
let code = 0
while code < 16
  let fine = offset[code]
  let coarse = offset[code + 16]
  echo "tdac.fine_code{$&code}_mv = $&fine"
  echo "tdac.coarse_code{$&code}_mv = $&coarse"
  let code = code + 1
end

* Find steps, span and range ratio
let finesteps = offset[0,14] - offset[1,15]
let coarsesteps = offset[16,30] - offset[17,31]
let stepmin = vecmin(finesteps)
let stepmax = vecmax(finesteps)
if vecmin(coarsesteps) < stepmin
  let stepmin = vecmin(coarsesteps)
end
if vecmax(coarsesteps) > stepmax
  let stepmax = vecmax(coarsesteps)
end
let span = offset[0] - offset[15]
let threshold0 = -offset[0]
let threshold15 = -offset[15]
echo "threshold_code0_mv = $&threshold0"
echo "threshold_code15_mv = $&threshold15"
let coarsespan = offset[16] - offset[31]
let ratio = coarsespan / span
echo "step_min_mv = $&stepmin"
echo "step_max_mv = $&stepmax"
echo "span_mv = $&span"
echo "range_ratio = $&ratio"

* Report supply currents
let idd0 = supply[0]
let idd15 = supply[15]
let finesupply = supply[0,15]
let coarsesupply = supply[16,31]
let finechange = (vecmax(finesupply) - vecmin(finesupply)) / vecmin(finesupply) * 100
let coarsechange = (vecmax(coarsesupply) - vecmin(coarsesupply)) / vecmin(coarsesupply) * 100
let change = finechange
if coarsechange > change
  let change = coarsechange
end
echo "idd_ua = $&idd0"
echo "idd_code15_ua = $&idd15"
echo "idd_change_pct = $&change"

* Report baseline movement
let fineline = baseline[0,15]
let coarseline = baseline[16,31]
let blshift = vecmax(fineline) - vecmin(fineline)
if vecmax(coarseline) - vecmin(coarseline) > blshift
  let blshift = vecmax(coarseline) - vecmin(coarseline)
end
let blrange = baseline[16] - baseline[0]
let bl0 = baseline[0]
echo "bl_mv = $&bl0"
echo "bl_shift_mv = $&blshift"
echo "bl_range_shift_mv = $&blrange"

* Power up from a supply ramp
* The reference has no state at zero current, so code 0 must come back to
* the operating point once the supplies are up.
echo "tdac_block: 10 us supply ramp, code 0 held"
alterparam ramp=1
reset
save v(bl) v(thr)
tran 20n 100u
let threshold_op = $opthreshold
let threshold = (v(bl) - v(thr)) * 1e3
let deviation = abs(threshold / threshold_op - 1) * 100
let settled = -1
let final = -1e30
meas tran settled when deviation=1 fall=last
meas tran final find threshold at=100u
if settled < 0 or final < -1e29
  echo "tdac_block: power-up not measured"
  quit 1
end
let startup_error = abs(final / threshold_op - 1) * 100
let startup_us = settled * 1e6
echo "startup_error_pct = $&startup_error"
echo "startup_settle_us = $&startup_us"

echo "tdac_block: done"
quit 0
.endc

.end
