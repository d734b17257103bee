gamutpixel noise at sfo over the charge gain, fine range

.param vdd=1.2 ileak=0
.param cinj={cap_carea*3.6*3.6 + 40e-18*4*3.6}
.param step={1000*1.602e-19/cinj}

.include $ROOT/circuits/channel.spice
.include $ROOT/benches/dut.spice
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
xdut vdd inj_source range_level trim0_level trim1_level trim2_level trim3_level hit_buffered dut

* 1 ke step for the charge gain, fine range, mid code
vinj inj_source 0 dc 0 ac 1 pwl(0 0 1u 0 1.005u {step})
vrange range_level 0 0
vtrim0 trim0_level 0 {vdd}
vtrim1 trim1_level 0 {vdd}
vtrim2 trim2_level 0 {vdd}
vtrim3 trim3_level 0 0

.control
set wr_singlescale
set wr_vecnames

* measure the injection capacitor at 1 MHz
ac lin 1 1meg 1meg
let cinj_measured = imag(-i(vinj)/(v(xdut.inj) - v(xdut.in)))/(2*pi*1e6)
echo "$&cinj_measured" > cinj.txt
setplot const


* output noise at sfo, 1 kHz to 1 GHz, with each device's integrated part
noise v(xdut.xchannel.sfo) vinj dec 20 1k 1g
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
noise v(xdut.xchannel.sfo) vinj dec 20 1k 1g 1000
setplot noise4
set filetype=ascii
write noise_total.txt
setplot const

* measure the pulse height per electron at sfo
save v(xdut.xchannel.sfo) v(xdut.inj) v(xdut.in)
tran 1n 2u
wrdata noise_gain.txt v(xdut.xchannel.sfo) v(xdut.inj) v(xdut.in)

.endc
.end
