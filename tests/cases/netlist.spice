.subckt pa_dummy a b
r1 a b 1k
.ends pa_dummy
