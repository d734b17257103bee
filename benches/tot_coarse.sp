gamutpixel ToT transfer, coarse range

.param vdd=1.2 ileak=0 charge=2000 range=1 code=7 points=16 knee=1 search=0
.csparam points={points}
.csparam knee={knee}
.csparam search={search}
.csparam supply={vdd}
.param cinj={cap_carea*3.6*3.6 + 40e-18*4*3.6}
.param step={charge*1.602e-19/cinj}

.include $ROOT/circuits/channel.spice
.include $ROOT/benches/dut.spice
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
xdut vdd inj_source range_level trim0_level trim1_level trim2_level trim3_level hit_buffered dut

* injection step with a 5 ns edge, static code (7, mid code, unless searched)
vinj inj_source 0 dc 0 ac 1 pwl(0 0 1u 0 1.005u {step})
vrange range_level 0 {range*vdd}
vtrim0 trim0_level 0 {vdd*(code - 2*floor(code/2))}
vtrim1 trim1_level 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2 trim2_level 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim3 trim3_level 0 {vdd*floor(code/8)}

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* measure the injection capacitor at 1 MHz
ac lin 1 1meg 1meg
let cinj_measured = imag(-i(vinj)/(v(xdut.inj) - v(xdut.in)))/(2*pi*1e6)
echo "$&cinj_measured" > cinj.txt
setplot const

save v(xdut.hit) v(xdut.inj) v(xdut.in)

* find the largest code that fires on 900 e plus half an LSB in this range, as the
* trim search does
if search > 0
  let trial = 0
  let bit = 8
  while bit >= 1
    let trial = trial + bit
    alterparam code=$&trial
    alterparam charge=937.5
    reset
    tran 2n 4u
    meas tran hit_peak max v(xdut.hit) from=0.99u to=4u
    if hit_peak < supply/2
      let trial = trial - bit
    end
    let bit = bit/2
  end
  alterparam code=$&trial
  echo "search_code = $&trial"
  setplot const
end

* charges evenly from 2 ke to full scale, and with knee = 1 the knee near 6 ke
let index = 0
let even = 0
let bend = knee
while even < points
  let q = 2000 + even*98000/(points - 1)
  if bend > 0
    if q > 6000
      let q = 6000
      let bend = 0
      let even = even - 1
    end
  end
  alterparam charge=$&q
  reset
  tran 2n 6u
  wrdata tot_{$&index}.txt v(xdut.hit) v(xdut.inj) v(xdut.in)
  let index = index + 1
  let even = even + 1
end
.endc
.end
