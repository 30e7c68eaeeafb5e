.subckt pa_trim drain trim0 trim1 trim2 vdd vss

* An off bit's plate sits at vdd through its resistor from the bit's complement and follows
* the drain through the series mims, so it never falls a threshold below vdd and the upper
* device, gate at vdd, stays off. A plate held at 0 v would let the upper channel couple it
* to the gate, which is an ac ground, and the bit would barely trim.

* bit 0, 1 unit
xtop0_0 drain series0_0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 ff, two in series share the drain's peak
xbottom0_0 series0_0 plate0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xbleed0_0 series0_0 plate0 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ about 50 kohm, short so its poly loads the off plate little
xupper0 plate0 vdd stack0 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ 4 um a unit, more would load the off plate with its drain junction
xlower0 stack0 trim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xrplate0 plate0 trim0_n vss sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kohm, far above the plate's reactance
xrstack0 stack0 trim0_n vss sky130_fd_pr__res_high_po w=0.35 l=100 $ to the complement, so neither state draws current
xinvp0 trim0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the plate's current at a drain ring, l=0.25 for leakage
xinvn0 trim0_n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecap0 trim0_n vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 $ 150 ff, holds the complement near vdd against the plate's swing through xrplate0

* bit 1, 2 units
xtop1_0 drain series1_0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xbottom1_0 series1_0 plate1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xbleed1_0 series1_0 plate1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xtop1_1 drain series1_1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xbottom1_1 series1_1 plate1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xbleed1_1 series1_1 plate1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xupper1 plate1 vdd stack1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.4 as=4.8 pd=9.2 ps=18.4
xlower1 stack1 trim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.4 as=4.8 pd=9.2 ps=18.4
xrplate1 plate1 trim1_n vss sky130_fd_pr__res_high_po w=0.35 l=100
xrstack1 stack1 trim1_n vss sky130_fd_pr__res_high_po w=0.35 l=100
xinvp1 trim1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn1 trim1_n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecap1 trim1_n vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7

* bit 2, 4 units
xtop2_0 drain series2_0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xbottom2_0 series2_0 plate2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xbleed2_0 series2_0 plate2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xtop2_1 drain series2_1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xbottom2_1 series2_1 plate2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xbleed2_1 series2_1 plate2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xtop2_2 drain series2_2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xbottom2_2 series2_2 plate2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xbleed2_2 series2_2 plate2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xtop2_3 drain series2_3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xbottom2_3 series2_3 plate2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xbleed2_3 series2_3 plate2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xupper2 plate2 vdd stack2 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=4 ad=4.8 as=7.2 pd=18.4 ps=27.6
xlower2 stack2 trim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=4 ad=4.8 as=7.2 pd=18.4 ps=27.6
xrplate2 plate2 trim2_n vss sky130_fd_pr__res_high_po w=0.35 l=100
xrstack2 stack2 trim2_n vss sky130_fd_pr__res_high_po w=0.35 l=100
xinvp2 trim2_n trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn2 trim2_n trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecap2 trim2_n vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7

.ends pa_trim
