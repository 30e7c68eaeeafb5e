* indoorlinkpa macro
.subckt pa_top rf_in en trim0 trim1 trim2 ton0 ton1 ton2 rf_out vdd_pa vdd vss
* core first, so a block deck of pa_core alone draws the same mismatch sequence
xcore drv drain vcas trim0 trim1 trim2 vdd vss pa_core
xpredrv rf_in en ton0 ton1 ton2 drv vdd vss pa_predrv
xbias en vcas vdd vss pa_bias
xnet drain rf_out vdd_pa vss pa_net

* wire-load estimates: vcas and drv routes; the drain strap is in pa_net
cwvcas vcas vss 3f
cwdrv drv vss 2f
.ends pa_top
