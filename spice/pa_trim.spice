.subckt pa_trim drain trim0 trim1 trim2 vdd vss

* vdd stays on the port list but no device uses it. A single switch a bit is used
* because an upper device held on at vdd loads the plate with its channel, which
* leaves almost no difference between an on and an off bit.

* bit 0
xtop0_0 drain series0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 ff, two in series carry the full drain swing
xbottom0_0 series0 plate0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xswitch0 plate0 trim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ 4 um a unit, off residual about half the unit
xrseries0 series0 plate0 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kohm dc path, far above the mim reactance
xrplate0 plate0 vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* bit 1
xtop1_0 drain series1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 ff, two in series carry the full drain swing
xbottom1_0 series1 plate1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xtop1_1 drain series1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xbottom1_1 series1 plate1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xswitch1 plate1 trim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.4 as=4.8 pd=9.2 ps=18.4
xrseries1 series1 plate1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrplate1 plate1 vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* bit 2
xtop2_0 drain series2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 ff, two in series carry the full drain swing
xbottom2_0 series2 plate2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xtop2_1 drain series2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xbottom2_1 series2 plate2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xtop2_2 drain series2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xbottom2_2 series2 plate2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xtop2_3 drain series2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xbottom2_3 series2 plate2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xswitch2 plate2 trim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=4 ad=4.8 as=7.2 pd=18.4 ps=27.6
xrseries2 series2 plate2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrplate2 plate2 vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* wire-load estimates, with the bottom plates of the drain-side mims on the series nodes
cwseries0 series0 vss 0.3f
cwseries1 series1 vss 0.6f
cwseries2 series2 vss 1.2f
cwplate0 plate0 vss 1f
cwplate1 plate1 vss 2f
cwplate2 plate2 vss 3f

.ends pa_trim
