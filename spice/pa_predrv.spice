.subckt pa_predrv rf_in en drv vdd vss

* enable inverter
xpen en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static path, minimum load on en
xnen en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static path

* on-time limiter
* A drive stuck high must not hold the bottom switch on, because the choke current would climb
* to the cascode's saturation current and ring the drain past its ratings when the switch opens.
* fresh falls once rf_in has been high for about 280 ps (ff_hot) to 490 ps (ss_cold), and ramp
* is cleared as soon as rf_in falls. rf_n is a nand of rf_in and en, so while disabled ramp is held
* cleared, the charge pfet is off and nothing in the macro switches with the drive.
xpin rf_n rf_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ its rising edge clears ramp
xpinen rf_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds rf_n high while disabled
xnin rf_n rf_in rf_foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with its series pair, starts ramp as the plain inverter did, the nand adds about 2.5 ff to rf_in
xninen rf_foot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static while enabled, next to vss so rf_foot rests at ground
xpcharge charge rf_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on-resistance a tenth of the resistor, l=0.18 for leakage
xrramp charge ramp vss sky130_fd_pr__res_high_po w=0.35 l=11 $ about 12 kohm, with the mim and the detector gates sets the limit
xccharge charge vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 ff, keeps the switch's turn-on kick off charge within 25 mv of vss
xcramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ about 14 ff, linear where a gate capacitance is not
xnclear ramp rf_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears ramp within the low half-period
xpfresh fresh ramp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ pfet-heavy, the high threshold narrows the limit's spread over the corners
xnfresh fresh ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall once ramp crosses

* gating complex gate, gated = en and not (rf_in and fresh)
xpgen stack en_n vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ series pair, wide so the fall of rf_in reaches the gate as fast as its rise at ss_cold
xpgrf gated rf_in stack vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ sets the switch's on-time near half a period at every corner
xpgfresh gated fresh stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ raises gated at the limit within about 60 ps at ff_hot
xnhold stack en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps stack from floating above vdd at the fall of en
xngrf gated rf_in foot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced against the pull-up pair, rf_in sees about 15 ff
xngfresh foot fresh vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static during an edge, sized as a small series resistance
xngen gated en_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ static path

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
cwrfn rf_n vss 0.5f
cwramp ramp vss 1f
cwfresh fresh vss 1f
cwgated gated vss 1f
cwstage1 stage1 vss 1f
cwstage2 stage2 vss 2f
cwstage3 stage3 vss 3f
cwdrv drv vss 10f

.ends pa_predrv
