* two-level test hierarchy
.subckt pa_top rf_in en rf_out vdd vss
xcore drv drain vdd vss pa_core
xdrv rf_in en drv vdd vss pa_drv
rwire drain rf_out 1 ; plain resistor, not rated
.ends pa_top

.subckt pa_core gate drain vdd vss
xbot mid gate vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30
+ ad=10 as=10 pd=60 ps=60
xcas drain vdd mid vss sky130_fd_pr__nfet_g5v0d10v5 w = 250 l = 0.5 nf=50 $ cascode
xcap0 drain cmid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcap1 cmid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xres cmid vss vss sky130_fd_pr__res_high_po w=0.35 l=20
cwire mid vss 1f
.ends pa_core

.SUBCKT PA_DRV in en out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w=35 l=0.15
.ENDS
