gamutpixel start-up from a supply ramp with detector leakage

.param vdd=1.2 ileak=200p ramp=0

.include $ROOT/circuits/channel.spice
.include $ROOT/benches/dut.spice
.include sg13g2_stdcell.spice

* 10 us supply ramp, held flat for the operating point
vdd vdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
xdut vdd inj_source range_level trim0_level trim1_level trim2_level trim3_level hit_buffered dut

* idle inputs follow the supply, fine range, mid code
vinj inj_source 0 0
vrange range_level 0 0
etrim0 trim0_level 0 vdd 0 1
etrim1 trim1_level 0 vdd 0 1
etrim2 trim2_level 0 vdd 0 1
vtrim3 trim3_level 0 0

.control
set wr_singlescale
set wr_vecnames

* settled baseline from the operating point at full supply
op
let settled = v(xdut.xchannel.sfo)
echo "$&settled" > settled.txt

* power-up transient
alterparam ramp=1
reset
save v(xdut.xchannel.sfo) v(xdut.hit)
tran 100n 2m
wrdata startup.txt v(xdut.xchannel.sfo) v(xdut.hit)
.endc
.end
