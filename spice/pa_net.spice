.subckt pa_net drain rf_out vdd_pa vss

* drain feed
xchoke vdd_pa drain coil_choke l=100n $ about ten times the fundamental load, rings near 640 mhz with the dc block
cdrain drain vss 5f $ wire-load estimate

* series resonator
* The capacitor is split in two because one plate pair would see vdd plus about 3.9 V of swing at
* ff_hot. The bleed resistor gives the middle node its dc path and holds the full dc on xcap_b.
xseries drain series_a coil_rf l=14n $ keeps the branch inductive above 3f0
cseries_a series_a vss 5f $ wire-load estimate
xcap_a series_a series_mid sky130_fd_pr__cap_mim_m3_1 w=20.32 l=20.32 $ 0.84 pf, two in series give 0.42 pf
xcap_b series_mid trap_top sky130_fd_pr__cap_mim_m3_1 w=20.32 l=20.32
xbleed series_a series_mid vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, about 20 uw of loss
cseries_mid series_mid vss 13f $ bottom-plate estimate, 1.5 percent of xcap_a
ctrap_top trap_top vss 18f $ bottom plate of xcap_b and wire, estimate

* second harmonic trap
* The trap resonates near 5.25 GHz, not at 2f0, so it stays inductive at 2f0 at the cap-high
* corner. Tuned to 2f0 it turns capacitive there and pulls |z(2f0)| to 0.3 of the shunt reactance.
xtrap_l trap_top match coil_rf l=4n
xtrap_c trap_top match sky130_fd_pr__cap_mim_m3_1 w=10.57 l=10.57 $ 0.23 pf
cmatch match vss 9f $ bottom plate of xtrap_c and wire, estimate

* l-section to 50 ohm
xarm_l match arm coil_rf l=2.2n $ with xarm_c, series resonant at 2f0 and -100 ohm at f0
xarm_c arm vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.50 pf, bottom plate on vss
carm arm vss 5f $ wire-load estimate
xout match rf_out coil_rf l=3.15n $ sets re z at the drain to 100 ohm
crf_out rf_out vss 5f $ wire-load estimate

.ends pa_net
