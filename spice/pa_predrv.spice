* pa_predrv: forms the switch's on-time from rf_in's rising edge and drives the final inverter.
* A short window, rf_in high while late_n (rf_in inverted three stages later) is still high, turns on
* one clear nfet that pulls the timer node t to vss. Once the window ends, t recharges through the
* poly resistor into its fixed capacitance and the units that the on-time code switches in, and the
* switch is on while t is below the detector's threshold. The window is formed by logic, away from t,
* so rf_in's falling edge and its state never touch the timer: the on-time is the same for a drive
* duty from 40 to 60%. The window closes before a 40% drive falls and late_n re-arms within a 60%
* drive's low time, at every corner. rf_in held high gives one pulse and then holds the switch off.
* en low holds stage1 high, which holds the bottom switch on (review item 5), and holds the window
* shut, so nothing switches with the drive while disabled.
.subckt pa_predrv rf_in en ton0 ton1 ton2 drv vdd vss

* enable inverter
xpen en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static path, minimum load on en
xnen en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static path

* window delay: nr = nor(rf_in, en_n), late_n = nr two stages later
xpr1 rm en_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ static, cut while disabled so rf_in switches nothing
xpr2 nr rf_in rm vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair wide for the re-arm edge, which must land within a 60% drive's 167 ps low time at ss_cold
xnr1 nr rf_in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starts the window's end; with the two stages after it sets the window
xnr2 nr en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds nr low while disabled
xpl0 x1 nr vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ window's end; a window long enough to clear t fully at ff_cold_split and over before a 40% drive falls at ss_cold
xnl0 x1 nr vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ re-arm edge
xpl1 late_n x1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ re-arm edge, into the nand's 8 um
xnl1 late_n x1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ window's end

* window: win = and(rf_in, late_n), a nand and an inverter into the clear nfet
xpw win_n rf_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rf_in's fall comes after the window has ended, no timing rides on it
xpw2 win_n late_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ends the window; sized so the end comes from late_n alone, whatever rf_in does after it
xnw win_n late_n wm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, about 2 um alone, into 8 um of inverter gate
xnw2 wm rf_in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rf_in next to vss opens the window
xpwd win win_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper 2 into the clear nfet
xnwd win win_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shuts the clear nfet quickly at the window's end

* timer: t is cleared during the window and recharges through the resistor
xrt vdd t vss sky130_fd_pr__res_high_po w=0.35 l=2.36 $ about 3 kohm with its head; poly, so the time to vdd/2 does not move with vdd, and its small positive tc shortens the cold corners
xnc t win vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the one device on t that the window drives; clears the longest code's 45 ff to near vss within the window
xmb vss t vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ gate capacitance, part of the fixed timing capacitance
xmfix vdd t vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fixed timing capacitance, inverted while t is below vdd minus vt; sets the shortest code near 31% at tt, clear of the chain's narrow-pulse loss at the cold corners
xs0 t ton0 u0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-time code bit 0 switches in one unit
xm0 vdd u0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ one unit, about 2.5% of the period at tt; gate oxide, thinner at the fast corners, where the resistor is low, so the step spreads less than with a mim unit
xs1 t ton1 u1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 1, the switch scaled with its load
xm1 vdd u1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two units
xs2 t ton2 u2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bit 2
xm2 vdd u2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ four units; code 7 stays at or below 60% of the period at ss_cold

* detector and pulse: det is low while t is below the threshold
xpt det_n t vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold near vdd/2 at tt
xnt det_n t vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd det det_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sharpens the slow ramp of t into an edge
xnd det det_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* tapered chain; its first stage is a nand with en, high while disabled
xp1 stage1 det vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ its rise starts the switch's pulse; at 2.2 um a pulse under about 35% lost up to 80 ps at the cold corners
xp1en stage1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static while enabled
xn1 stage1 det s1f vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xn1en s1f en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static while enabled, next to vss
xp2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ taper 2.5
xn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp3 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=4 ad=1.885 as=2.827 pd=14.16 ps=21.24 $ taper 2.4
xn3 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xp4 drv stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=0.15 nf=8 ad=4.495 as=5.619 pd=33.32 ps=41.65 $ taper 2.5 into the final stage, sets the edge there
xn4 drv stage3 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74

* wire-load estimates
cwnr nr vss 0.5f
cwlate late_n vss 1f
cwwin win vss 1f
cwt t vss 1f
cwdet det vss 1f
cwstage1 stage1 vss 1f
cwstage2 stage2 vss 2f
cwstage3 stage3 vss 3f
cwdrv drv vss 10f

.ends pa_predrv
