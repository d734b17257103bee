gamutpixel function with noise injected through inj

.param vdd=1.2 ileak=0
.param cinj={cap_carea*3.6*3.6 + 40e-18*4*3.6}
.param step_large={10000*1.602e-19/cinj}
* 270 e rms charge steps every 20 ns give about 3.8 mV rms at sfo, or 180 e at
* the 21 uV/e pulse height of 1 ke, which is the noise limit of the channel
.param noise_volts={270*1.602e-19/cinj}

.include $ROOT/circuits/channel.spice
.include $ROOT/benches/dut.spice
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
xdut vdd inj_source range_level trim0_level trim1_level trim2_level trim3_level hit_buffered dut

* eight 10 ke steps, one every 4 us from 4 us, on seeded Gaussian noise, fine range, mid code
vinj inj_step 0 dc 0 ac 1 pwl(0 0
+ 4u 0 4.005u {1*step_large} 8u {1*step_large} 8.005u {2*step_large}
+ 12u {2*step_large} 12.005u {3*step_large} 16u {3*step_large} 16.005u {4*step_large}
+ 20u {4*step_large} 20.005u {5*step_large} 24u {5*step_large} 24.005u {6*step_large}
+ 28u {6*step_large} 28.005u {7*step_large} 32u {7*step_large} 32.005u {8*step_large})
vnoise inj_source inj_step dc 0 trrandom(2 20n 0 {noise_volts} 0)
vrange range_level 0 0
vtrim0 trim0_level 0 {vdd}
vtrim1 trim1_level 0 {vdd}
vtrim2 trim2_level 0 {vdd}
vtrim3 trim3_level 0 0

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(xdut.hit) v(xdut.xchannel.sfo)
tran 2n 36u
wrdata function_noise.txt v(xdut.hit) v(xdut.xchannel.sfo)
.endc
.end
