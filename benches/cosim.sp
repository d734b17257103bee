gamutpixel cosim: trim search through d_cosim inside a transient of the channel

.param vdd=1.2 ileak=0
.param cinj={cap_carea*3.6*3.6 + 40e-18*4*3.6}
.param step_search={(900 + 75/2)*1.602e-19/cinj}
.param step_large={1000*1.602e-19/cinj}
.param step_small={300*1.602e-19/cinj}

.include $ROOT/circuits/channel.spice
.include $ROOT/benches/dut.spice
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
xdut vdd inj_source range_level trim0_level trim1_level trim2_level trim3_level hit_buffered dut

* clock at 100 MHz, stopped from 30 to 229.5 us
* A digital oscillator drives the clock bridge, because a pulse source puts four
* breakpoints into every period and more than doubles the time points. The input
* bridge draws no current and the node has no capacitance, so the clock keeps the
* 1 ns edges of its bridge.
vcontrol control 0 0
aoscillator control clock_raw oscillator
.model oscillator d_osc(cntl_array=[-1 1] freq_array=[100meg 100meg] rise_delay=10p fall_delay=10p)
venable enable_source 0 pwl(0 {vdd} 30u {vdd} 30.001u 0 229.5u 0 229.501u {vdd})
agate [clock_raw enable_d] clock_gated gate
.model gate d_and(rise_delay=10p fall_delay=10p)
abridge_clock [clock_gated] [clock_source] clock_edges
.model clock_edges dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
rclock clock_source clock 1k

* reset until 0.2 us, coarse search from 0.5 us, fine search from 230 us
* The coarse search runs first from the operating point and the range changes
* once, at 30.5 us, because the baseline needs about 200 us to settle after a
* change of range. At 266 us the range returns to coarse to read the stored code.
vreset reset_source 0 pwl(0 0 0.2u 0 0.201u {vdd})
rreset reset_source reset_n 1k
vstart start_source 0 pwl(0 0 0.5u 0 0.501u {vdd} 0.7u {vdd} 0.701u 0
+ 230u 0 230.001u {vdd} 230.2u {vdd} 230.201u 0)
rstart start_source start 1k
vrange range_source 0 pwl(0 {vdd} 30.5u {vdd} 30.505u 0 266u 0 266.005u {vdd})
rrange range_source range_level 1k

* logic inputs
abridge_in [clock reset_n start range_level hit_buffered enable_source]
+ [clock_d reset_d start_d range_d hitn_d enable_d] to_logic
.model to_logic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)

* trim search and code store, built by make cosim
alogic [clock_d reset_d start_d range_d hitn_d] [done_d inj_d trim3_d trim2_d trim1_d trim0_d] null trim_logic
.model trim_logic d_cosim(simulation="$ROOT/build/cosim/trim_search_cosim.so" delay=10p)

* trim code and done to analog levels
abridge_out [done_d trim3_d trim2_d trim1_d trim0_d] [done trim3_level trim2_level trim1_level trim0_level] levels
.model levels dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* search injection with a 5 ns rise and a 0.5 us fall
* The falling edge injects the opposite charge. Ramped down slowly, it moves sfo
* less and lets it come back to rest before the next request.
abridge_inj [inj_d] [inj_search] injection
.model injection dac_bridge(out_low=0 out_high={step_search} t_rise=5n t_fall=0.5u)

* 1 ke at 260 us and 0.3 ke at 263 us on the fine code, in series with the search injection
vcheck inj_source inj_search dc 0 ac 1 pwl(0 0 260u 0 260.005u {step_large} 260.3u {step_large} 260.8u 0
+ 263u 0 263.005u {step_small} 263.3u {step_small} 263.8u 0)

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The logic library is not checked here: ngspice lowers the case of a path in a
* control line, so fopen misses it under a mixed-case folder. make cosim checks it,
* and without it the searches give no code and the post script counts errors.

* injection capacitor at 1 MHz
ac lin 1 1meg 1meg
let cinj_measured = imag(-i(vcheck)/(v(xdut.inj) - v(xdut.in)))/(2*pi*1e6)
echo "$&cinj_measured" > cinj.txt
setplot const

* both searches, the two checks and the stored coarse code in one transient
save v(xdut.hit) v(xdut.xchannel.sfo) v(xdut.xchannel.thr) v(xdut.inj) v(xdut.in) v(inj_search)
+ v(done) v(trim3_level) v(trim2_level) v(trim1_level) v(trim0_level) v(range_level)
tran 50n 267u
wrdata cosim.txt v(xdut.hit) v(xdut.xchannel.sfo) v(xdut.xchannel.thr) v(xdut.inj) v(xdut.in) v(inj_search)
+ v(done) v(trim3_level) v(trim2_level) v(trim1_level) v(trim0_level) v(range_level)
.endc
.end
