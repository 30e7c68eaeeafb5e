* pa_core, in the form of Magic's flat extraction
.subckt pa_core drv drain vcas trim0 trim1 trim2 vdd vss
X0 vss gate mid vss sky130_fd_pr__nfet_01v8 ad=2 pd=5.8 as=0.725 ps=5.29 w=5 l=0.15
X1 drain vcas mid vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X2 xtrim_stack0 xtrim_trim0_n vss sky130_fd_pr__res_high_po_0p35 l=100
X3 drain net_14_08_19_86 sky130_fd_pr__cap_mim_m3_1 l=2.09 w=2.09
X4 gate drv vdd vdd sky130_fd_pr__pfet_01v8 ad=0.738 pd=5.38 as=2.036 ps=5.89 w=5.09 l=0.15
C0 drain mid 21.6f
C1 net_14_08_19_86 vss 0.8f
.ends pa_core
