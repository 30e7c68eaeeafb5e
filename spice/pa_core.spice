.subckt pa_core drv drain vcas trim0 trim1 trim2 vdd vss
xdrvout drv gate vdd vss pa_drvout
xswitch drain gate vcas mid vss pa_switch
xtrim drain trim0 trim1 trim2 vdd vss pa_trim
.ends pa_core
