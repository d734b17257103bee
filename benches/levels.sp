gamutpixel operating levels, knee leakage and the load on out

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
op

* levels
let out_v = v(xdut.xchannel.out)
let knee_gap_v = v(xdut.xchannel.out) - v(xdut.xchannel.vknee)
let headroom_v = v(vdd) - v(xdut.xchannel.out)
let sfo_v = v(xdut.xchannel.sfo)
let fold_v = v(xdut.xchannel.xcsa.fold)
let x_v = v(xdut.xchannel.xagfb.x)
echo "out_v = $&out_v"
echo "knee_gap_v = $&knee_gap_v"
echo "headroom_v = $&headroom_v"
echo "sfo_v = $&sfo_v"
echo "fold_v = $&fold_v"
echo "x_v = $&x_v"

* share of the knee follower current in the out device
let out_device = @n.xdut.xchannel.xagfb.xmout.nsg13_lv_pmos[ids]
let source = @n.xdut.xchannel.xagfb.xmsrc.nsg13_lv_pmos[ids]
let knee_leak_pct = 100*abs(out_device/source)
echo "knee_leak_pct = $&knee_leak_pct"

* capacitance on out: gates of the follower and the out device, drains of the cascodes
let gates = @n.xdut.xchannel.xfollower.xmsf.nsg13_lv_nmos[cgg] + @n.xdut.xchannel.xfollower.xmsf.nsg13_lv_nmos[cgsol] + @n.xdut.xchannel.xfollower.xmsf.nsg13_lv_nmos[cgdol]
let gates = gates + @n.xdut.xchannel.xagfb.xmout.nsg13_lv_pmos[cgg] + @n.xdut.xchannel.xagfb.xmout.nsg13_lv_pmos[cgsol] + @n.xdut.xchannel.xagfb.xmout.nsg13_lv_pmos[cgdol]
let drains = @n.xdut.xchannel.xcsa.xmcn.nsg13_lv_nmos[cdd] + @n.xdut.xchannel.xcsa.xmcn.nsg13_lv_nmos[cgdol] + @n.xdut.xchannel.xcsa.xmcn.nsg13_lv_nmos[cjd]
let drains = drains + @n.xdut.xchannel.xcsa.xmcp.nsg13_lv_pmos[cdd] + @n.xdut.xchannel.xcsa.xmcp.nsg13_lv_pmos[cgdol] + @n.xdut.xchannel.xcsa.xmcp.nsg13_lv_pmos[cjd]
let out_devices_ff = 1e15*(gates + drains)
echo "out_devices_ff = $&out_devices_ff"

* baseline shift from 200 pA of detector leakage
let sfo_dark = v(xdut.xchannel.sfo)
set dark = "$&sfo_dark"
alterparam ileak=200p
reset
op
let leak_shift_mv = 1000*(v(xdut.xchannel.sfo) - $dark)
echo "leak_shift_mv = $&leak_shift_mv"
.endc
.end
