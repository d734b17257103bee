gamutpixel function: 0.3 ke gives no hit, 10 ke gives one pulse

.param vdd=1.2 ileak=0
.param cinj={cap_carea*3.6*3.6 + 40e-18*4*3.6}
.param step_small={300*1.602e-19/cinj}
.param step_large={10000*1.602e-19/cinj}

.include $ROOT/circuits/channel.spice
.include $ROOT/benches/dut.spice
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
xdut vdd inj_source range_level trim0_level trim1_level trim2_level trim3_level hit_buffered dut

* injection steps with 5 ns edges, fine range, mid code
vinj inj_source 0 dc 0 ac 1 pwl(0 0 2u 0 2.005u {step_small} 6u {step_small} 6.005u {step_small+step_large})
vrange range_level 0 0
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

save v(xdut.hit) v(xdut.xchannel.sfo) v(xdut.xchannel.out) v(xdut.inj) v(xdut.in)
tran 2n 14u
wrdata function.txt v(xdut.hit) v(xdut.xchannel.sfo) v(xdut.xchannel.out) v(xdut.inj) v(xdut.in)
.endc
.end
