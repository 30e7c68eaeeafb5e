.subckt pa_top rf_in en trim0 trim1 trim2 rf_out vdd_pa vdd vss
xcore drv drain vcas trim0 trim1 trim2 vdd vss pa_core
xnet rf_out drain vdd_pa vss pa_net
.ends pa_top
