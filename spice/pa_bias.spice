.subckt pa_bias en vcas vdd vss

* enable buffer
xinv_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate pair
xinv_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ l=0.25 for low leakage

* switched resistor top
* The pull-down drives the resistor top, not vcas, so vcas falls through the stability resistor with
* the same time constant it rises with, and the cascode ramps the choke current down at disable.
xtop_p top en_n vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ 140 ohm at ss_cold, l=0.15 would leak about 40 na/um at ff_hot
xtop_n top en_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ small next to the resistor

* stability resistor and decoupling
xstab top vcas vss sky130_fd_pr__res_high_po w=2.85 l=9.7 $ 1.25 kohm, 96 percent of vdd in 24 ns at ss_hot
xdecap1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=21.6 l=21.6 $ four 0.95 pf units, 0.1 v ripple from the cascode gate-drain coupling
xdecap2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=21.6 l=21.6
xdecap3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=21.6 l=21.6
xdecap4 vcas vss sky130_fd_pr__cap_mim_m3_1 w=21.6 l=21.6

* wire-load estimates
cwen_n en_n vss 1f
cwtop top vss 3f
cwvcas vcas vss 5f

.ends pa_bias
