* Adaptive-gain feedback

.subckt agfb in out vknee vbp vdd vss

* follower current
* 4.5 uA from vbp at the iref diode density; the follower pole sets the margin with
* Cadd in. x sits at 0.71 to 0.97 V over the corners, so at ss_cold this source
* keeps only 0.17 V and works at the edge of saturation.
xmsrc x vbp vdd vdd sg13_lv_pmos w=10u l=4u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u

* min(out, vknee) followers, bodies on x
* gate on out; no body effect, gm/ID 17 at 4.5 uA, small so x stays light
xmout vss out x x sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* same size as the out device, so the knee sits at vknee
xmknee vss vknee x x sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* added feedback capacitor
* 56 fF, joins the feedback once out falls below vknee. Smaller than the 80 fF planned,
* so the crossover with Cadd in sits lower and the x pole higher: the margin at ss_cold
* rose from 58.5 to 64 deg with the loads on x and fold.
xcadd x in cap_cmim w=6.05u l=6.05u

.ends agfb
