.subckt pa_net drain rf_out vdd_pa vss

* Values give the least coil loss at f0 for 110 + j120 ohm at the drain, with the harmonic
* constraints held at both mim corners (Design notes, Network).

* drain feed
xchoke vdd_pa drain coil_choke l=100n $ about ten times the fundamental load, rings near 410 mhz with the dc block
cdrain drain vss 5f $ wire-load estimate

* series resonator
* The capacitor is split in two because one plate pair would see vdd_pa plus the drain's whole
* swing. The bleed resistor gives the middle node its dc path and holds the full dc on xcap_b.
xseries drain series_a coil_rf l=9.43n $ the largest loss left, 7 percent of the drain's power
cseries_a series_a vss 5f $ wire-load estimate
xcap_a0 series_a series_mid sky130_fd_pr__cap_mim_m3_1 w=25.22 l=25.22 $ two 1.29 pf units a half, 1.29 pf in series
xcap_a1 series_a series_mid sky130_fd_pr__cap_mim_m3_1 w=25.22 l=25.22
xcap_b0 series_mid trap_top sky130_fd_pr__cap_mim_m3_1 w=25.22 l=25.22
xcap_b1 series_mid trap_top sky130_fd_pr__cap_mim_m3_1 w=25.22 l=25.22
xbleed series_a series_mid vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, about 1 uw of loss
cseries_mid series_mid vss 39f $ bottom-plate estimate, 1.5 percent of xcap_a
ctrap_top trap_top vss 44f $ bottom plate of xcap_b and wire, estimate

* second harmonic trap
* Resonant near 5.2 ghz, so it stays inductive at 2f0 with the mims high. A small coil against a
* large mim keeps its circulating loss at f0 low.
xtrap_l trap_top match coil_rf l=1.75n
xtrap_c trap_top match sky130_fd_pr__cap_mim_m3_1 w=16.17 l=16.17 $ 0.535 pf
cmatch match vss 13f $ bottom plate of xtrap_c and wire, estimate

* l-section to 50 ohm
xarm_l match arm coil_rf l=3.01n $ with xarm_c, series resonant near 4.7 ghz, shorts 2f0 at the load
xarm_c arm vss sky130_fd_pr__cap_mim_m3_1 w=13.70 l=13.70 $ 0.386 pf, bottom plate on vss
carm arm vss 5f $ wire-load estimate
xout match rf_out coil_rf l=3.73n $ sets re z at the drain to 110 ohm
crf_out rf_out vss 5f $ wire-load estimate

cextra match vss 10f
.ends pa_net
