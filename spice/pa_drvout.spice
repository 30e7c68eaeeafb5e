.subckt pa_drvout in out vdd vss

xpullup out in vdd vdd sky130_fd_pr__pfet_01v8 w=112.0 l=0.15 nf=22 ad=16.24 as=18.27 pd=118.5 ps=133.3 $ scaled with the bottom switch, about 50 ps rise
xpulldown out in vss vss sky130_fd_pr__nfet_01v8 w=49.0 l=0.15 nf=11 ad=7.10 as=8.88 pd=52.2 ps=65.3 $ about 35 ps fall

.ends pa_drvout
