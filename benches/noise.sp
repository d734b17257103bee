gamutpixel noise at the comparator input over the charge gain, fine range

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

* comparator copy held at its trip point, for its own input-referred noise; both
* inputs follow the replica baseline, the sfo side through the AC source
ecref_thr cref_thr 0 xdut.xchannel.bl 0 1
ecref_mid cref_mid 0 xdut.xchannel.bl 0 1
vcref cref_sfo cref_mid dc 0 ac 1
icref vdd cref_ib 100n
xcref cref_sfo cref_thr cref_hit cref_ib vdd 0 comp
xcref_load cref_load cref_hit vdd 0 sg13g2_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* measure the injection capacitor at 1 MHz
ac lin 1 1meg 1meg
let cinj_measured = imag(-i(vinj)/(v(xdut.inj) - v(xdut.in)))/(2*pi*1e6)
echo "$&cinj_measured" > cinj.txt

setplot const

* noise of sfo minus thr, 1 Hz to 1 GHz, with each device's density
noise v(xdut.xchannel.sfo, xdut.xchannel.thr) vinj dec 20 1 1g 1
setplot noise1
set filetype=ascii
write noise_channel.txt
setplot const

* comparator copy at its trip point, noise at its first stage output
noise v(xcref.left, xcref.right) vcref dec 20 1 1g 1
setplot noise3
write noise_comparator.txt
set filetype=binary
setplot const

* pulse height per electron at sfo
save v(xdut.xchannel.sfo) v(xdut.inj) v(xdut.in)
tran 1n 2u
wrdata noise_gain.txt v(xdut.xchannel.sfo) v(xdut.inj) v(xdut.in)

.endc
.end
