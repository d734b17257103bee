* Adaptive-gain feedback

.subckt agfb in out vknee vbp vdd vss

* follower current
* 3 uA from vbp; 0.26 V headroom at 1.14 V with x at 0.88 V
xmsrc x vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u

* min(out, vknee) followers, bodies on x
* gate on out; no body effect, gm/ID 20 at 3 uA
xmout vss out x x sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* same size as the out device, so the knee sits at vknee
xmknee vss vknee x x sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* added feedback capacitor
* 80 fF, joins the feedback once out falls below vknee
xcadd x in cap_cmim w=7.25u l=7.25u

.ends agfb
