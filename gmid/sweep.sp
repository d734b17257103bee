gm/ID sweep of sg13_lv_nmos and sg13_lv_pmos, W = 1 um, |VDS| = 0.4 V

* load the corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27

.param width=1u gate_length=1

* place the devices
xn drain_n gate_n 0 0 sg13_lv_nmos w={width} l={gate_length*1u} ng=1
+ as={width*0.34u} ad={width*0.34u} ps={2*(width+0.34u)} pd={2*(width+0.34u)}
xp drain_p gate_p vdd vdd sg13_lv_pmos w={width} l={gate_length*1u} ng=1
+ as={width*0.34u} ad={width*0.34u} ps={2*(width+0.34u)} pd={2*(width+0.34u)}

* bias the devices
* Keep the rail at 1.2 V at every corner, because the PMOS sees only VSG and VSD.
vdd vdd 0 1.2
vgs gate_n 0 0
vds drain_n 0 0.4
vsg vdd gate_p 0
vsd vdd drain_p 0.4

* The operating-point vectors are the model's own. PSP reports cgg without
* overlap and fringe capacitance, and tables.py adds cgsol and cgdol to get
* the gate capacitance, as the model does for its fug.
.control
set wr_singlescale
set wr_vecnames
foreach l_um 0.13 0.3 0.5 1 2 5 10
  alterparam gate_length=$l_um
  reset

  * save the vectors after every reset, because reset drops the list and wrdata then
  * repeats the last point of the sweep
  save @n.xn.nsg13_lv_nmos[ids] @n.xn.nsg13_lv_nmos[gm] @n.xn.nsg13_lv_nmos[gds]
  save @n.xn.nsg13_lv_nmos[cgg] @n.xn.nsg13_lv_nmos[cgsol] @n.xn.nsg13_lv_nmos[cgdol]
  save @n.xp.nsg13_lv_pmos[ids] @n.xp.nsg13_lv_pmos[gm] @n.xp.nsg13_lv_pmos[gds]
  save @n.xp.nsg13_lv_pmos[cgg] @n.xp.nsg13_lv_pmos[cgsol] @n.xp.nsg13_lv_pmos[cgdol]

  dc vgs 0 1.2 0.01
  wrdata nmos_l{$l_um}.dat @n.xn.nsg13_lv_nmos[ids] @n.xn.nsg13_lv_nmos[gm] @n.xn.nsg13_lv_nmos[gds] @n.xn.nsg13_lv_nmos[cgg] @n.xn.nsg13_lv_nmos[cgsol] @n.xn.nsg13_lv_nmos[cgdol]

  dc vsg 0 1.2 0.01
  wrdata pmos_l{$l_um}.dat @n.xp.nsg13_lv_pmos[ids] @n.xp.nsg13_lv_pmos[gm] @n.xp.nsg13_lv_pmos[gds] @n.xp.nsg13_lv_pmos[cgg] @n.xp.nsg13_lv_pmos[cgsol] @n.xp.nsg13_lv_pmos[cgdol]
end
.endc

.end
