gamutpixel operating levels, knee leakage and the leakage baseline shift

.param vdd=1.2 ileak=0

.include $ROOT/circuits/channel.spice
.include $ROOT/benches/dut.spice
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
xdut vdd inj_source range_level trim0_level trim1_level trim2_level trim3_level hit_buffered dut

* idle inputs, fine range, mid code
vinj inj_source 0 dc 0 ac 1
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
* the extracted channel is flat, so inner nets carry their block's name with an underscore
let fold_v = v(xdut.xchannel.xcsa_fold)
let x_v = v(xdut.xchannel.xagfb_x)
echo "out_v = $&out_v"
echo "knee_gap_v = $&knee_gap_v"
echo "headroom_v = $&headroom_v"
echo "sfo_v = $&sfo_v"
echo "fold_v = $&fold_v"
echo "x_v = $&x_v"

* share of the knee follower current in the out device
* Both followers are in weak inversion on one source, so x follows out by the out
* device's share of the current; the drawn block's devices have no schematic names,
* so the share is read from that ratio at 1 kHz.
ac lin 1 1k 1k
let knee_leak_pct = 100*mag(v(xdut.xchannel.xagfb_x)/v(xdut.xchannel.out))
echo "knee_leak_pct = $&knee_leak_pct"
setplot op1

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
