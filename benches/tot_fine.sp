gamutpixel ToT transfer, fine range

.param vdd=1.2 ileak=0 charge=2000 range=0
.param cinj={cap_carea*3.6*3.6 + 40e-18*4*3.6}
.param step={charge*1.602e-19/cinj}

.include $ROOT/circuits/channel.spice
.include $ROOT/benches/dut.spice
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
xdut vdd inj_source range_level trim0_level trim1_level trim2_level trim3_level hit_buffered dut

* injection step with a 5 ns edge, mid code
vinj inj_source 0 dc 0 ac 1 pwl(0 0 1u 0 1.005u {step})
vrange range_level 0 {range*vdd}
vtrim0 trim0_level 0 {vdd}
vtrim1 trim1_level 0 {vdd}
vtrim2 trim2_level 0 {vdd}
vtrim3 trim3_level 0 0

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* measure the injection capacitor at 1 MHz
ac lin 1 1meg 1meg
let cinj_measured = imag(-i(vinj)/(v(xdut.inj) - v(xdut.in)))/(2*pi*1e6)
echo "$&cinj_measured" > cinj.txt
setplot const

* 16 charges evenly from 2 ke to full scale, and the knee near 6 ke
save v(xdut.hit) v(xdut.inj) v(xdut.in)
let index = 0
foreach q 2000 3533 5067 6000 6600 8133 9667 11200 12733 14267 15800 17333 18867 20400 21933 23467 25000
  alterparam charge=$q
  reset
  tran 2n 6u
  wrdata tot_{$&index}.txt v(xdut.hit) v(xdut.inj) v(xdut.in)
  let index = index + 1
end
.endc
.end
