* lumped coils, q = 15 at 2.4 ghz
* The PDK has no inductor, so these two forms and the plain L and R inside them are the only
* passives of the macro that are not PDK devices.

* rf path coil, carries no dc
.subckt coil_rf a b l=1n
l1 a x {l}
r1 x b {2*3.14159265*2.4e9*l/15}
.ends coil_rf

* choke, loss in parallel so the dc path has no resistance
.subckt coil_choke a b l=100n
l1 a b {l}
r1 a b {15*2*3.14159265*2.4e9*l}
.ends coil_choke
