gamutpixel recovery: 10 ke hit 10 us after a full-scale pulse

.param vdd=1.2 ileak=0 range=0
.param cinj={cap_carea*3.6*3.6 + 40e-18*4*3.6}
.param step_full={(25000 + 75000*range)*1.602e-19/cinj}
.param step_small={10000*1.602e-19/cinj}
.param first=1 second=1 second_at=20u

.include $ROOT/circuits/channel.spice
.include $ROOT/benches/dut.spice
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
xdut vdd inj_source range_level trim0_level trim1_level trim2_level trim3_level hit_buffered dut

* full-scale step at 2 us, 10 ke step at second_at, 5 ns edges, mid code
vinj inj_source 0 dc 0 ac 1 pwl(0 0 2u 0 2.005u {first*step_full}
+ {second_at} {first*step_full} {second_at + 5n} {first*step_full + second*step_small})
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

* find the end of the full-scale pulse alone
alterparam second=0
alterparam second_at=30u
reset
save v(xdut.hit) v(vdd)
tran 2n 10u
let hit_level = v(xdut.hit)/v(vdd)
let full_end_s = 0
meas tran full_end_s when hit_level=0.5 fall=1
if full_end_s > 2.1u
  let start = full_end_s + 10u
  echo "full-scale pulse ends at $&full_end_s s, second hit at $&start s"
  echo "$&start" > second_at.txt
  let stop = start + 6u
  set start_text = "$&start"
  set stop_text = "$&stop"

  * full-scale hit, then 10 ke 10 us after its end
  alterparam second=1
  alterparam second_at=$start_text
  reset
  save v(xdut.hit) v(xdut.xchannel.sfo) v(xdut.inj) v(xdut.in)
  tran 2n $stop_text
  wrdata recovery_pair.txt v(xdut.hit) v(xdut.xchannel.sfo) v(xdut.inj) v(xdut.in)

  * lone 10 ke hit at the same time
  alterparam first=0
  reset
  tran 2n $stop_text
  wrdata recovery_lone.txt v(xdut.hit) v(xdut.xchannel.sfo) v(xdut.inj) v(xdut.in)
else
  echo "the full-scale pulse did not end within 8 us"
end
.endc
.end
