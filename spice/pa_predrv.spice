.subckt pa_predrv rf_in en drv vdd vss

* enable inverter
xpen en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static path, minimum load on en
xnen en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static path

* gating nor, rf_in on the output side of the stack
xpgen stack en_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ series pair, twice the single-stage width
xpgrf gated rf_in stack vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ keeps the rf_in load near 6 ff
xngrf gated rf_in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ small load on the 50 ohm source
xngen gated en_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ matches the rf_in device

* tapered chain
xp1 stage1 gated vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ taper about 2.5 from the nor
xn1 stage1 gated vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ taper 2.5
xn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp3 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=4 ad=1.885 as=2.827 pd=14.16 ps=21.24 $ taper 2.4
xn3 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xp4 drv stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=0.15 nf=8 ad=4.495 as=5.619 pd=33.32 ps=41.65 $ taper 2.5 into the final stage, sets the edge there
xn4 drv stage3 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74

* wire-load estimates
cwgated gated vss 1f
cwstage1 stage1 vss 1f
cwstage2 stage2 vss 2f
cwstage3 stage3 vss 3f
cwdrv drv vss 10f

.ends pa_predrv
