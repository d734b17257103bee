gamutpixel idle supply power

.param vdd=1.2 ileak=0

.include $ROOT/circuits/channel.spice
.include $ROOT/benches/dut.spice
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
xdut vdd inj_source range_level trim0_level trim1_level trim2_level trim3_level hit_buffered dut

* idle inputs, fine range, mid code
vinj inj_source 0 0
vrange range_level 0 0
vtrim0 trim0_level 0 {vdd}
vtrim1 trim1_level 0 {vdd}
vtrim2 trim2_level 0 {vdd}
vtrim3 trim3_level 0 0

.control
save i(vdd) v(vdd)
tran 10n 20u
let supply_w = -i(vdd)*v(vdd)
meas tran idle_w avg supply_w from=15u to=20u
let power = idle_w*1e6
echo "power_uw = $&power"
.endc
.end
