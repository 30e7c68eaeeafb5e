.subckt pa_switch drain gate vcas mid vss

* cascode
xcascode drain vcas mid vss sky130_fd_pr__nfet_g5v0d10v5 w=350.0 l=0.5 nf=70 ad=105.00 as=109.20 pd=392.0 ps=407.7 $ 350 um: current-limited at the slow corners, so width buys output power there; drains shared inside

* bottom switch
xbottom mid gate vss vss sky130_fd_pr__nfet_01v8 w=210.0 l=0.15 nf=42 ad=30.45 as=32.48 pd=222.2 ps=237.0 $ about 3.5 ohm, mid near 0.1 v at the current peak

.ends pa_switch
