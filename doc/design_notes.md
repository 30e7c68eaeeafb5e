# Design notes

Each note is a design failure met while building the macro, with its cause and fix. Figures are from the schematic (ngspice on the blocks' SPICE netlists with estimated wire loads) unless a note says otherwise.

## Core

**Stacked bank with its plates at 0 V.** The bank as first drawn switched each bit through two stacked nfet_g5v0d10v5, the upper gate at the supply, with each off plate pulled to ground through a resistor. All eight codes moved the drain capacitance by only 1.1 fF. An upper device whose plate sits below its gate by more than a threshold conducts, and its channel then couples the plate to the gate, which is an AC ground, so an off bit loads the drain almost as an on bit does.

**Single-switch bank.** The first fix dropped the upper device and switched each bit through one nfet_g5v0d10v5 gated by its trim input. It trimmed (21.9 to 37.7 fF for the bank alone at tt, `make trim-unit` on that bank), but it is not the circuit that the specification draws, and its off plates were held at 0 V by their resistors. The bank is now the stacked one again. Each off plate is biased at the supply through 100 kohm from its bit's complement and follows the drain through the series MIMs, so it never falls a threshold below the supply and the upper device stays off. The stack node's DC path also goes to the complement, so neither state of a bit draws current.

**Resistor poly on the off plate.** The first stacked draft used 100 kohm bleed resistors across the bottom MIMs and tied the stack resistor to the plate. Its bank alone gave 27.4 fF at code 0 and 39.8 fF at code 7 at tt (`make trim-unit` on that draft), against 21.9 fF at code 0 for the single-switch bank. A res_high_po carries 0.106 fF/um² of poly capacitance to the substrate, half at each end, so three resistor ends on each plate held it to a third of the drain's swing. The bleed is now 50 um long and the stack resistor returns to the complement. A unit is then 3.3 fF off and 5.9 fF on, the bank alone spans 22.9 to 41.0 fF, and the switch supplies 92.7 % of the drain capacitance at code 0 and 87.7 % at code 7 (`make trim-unit`, tt). In the core block deck the drain capacitance runs from 314.0 to 332.1 fF at tt, a range of 18.1 fF.

**Complement lifted by the plate.** In `core_stress` at ff_hot (code 0, the drive held high) an off bit's plate swung far enough to push current through its 100 kohm resistor into the complement, which a minimum pfet held only weakly: trim2_n reached 2.13 V against the thin devices' 1.98 V. Each complement now has 150 fF of MIM to ground and a 2 um pfet, which hold it to 2.006 V in the same event. The core's worst thin-device node is then the bottom switch's gate at 2.045 V, at every code.

**Mid's charge without a device probe.** The core block deck took mid's charge from the cascode's drain current, which an extracted core does not name, and ngspice then read it as 0 without an error. It now takes the drain's charge over the switch-off edge less that of the same edge with the cascode's gate at 0 V. At tt this gives 913 fC against 685 fC from the device current, because it also counts the channel charge that the biased cascode couples to its gate, and the search's estimated drain efficiency falls from 43.1 to 41.6 %. The code chosen does not change.

**Shunt twice the plan.** The drain capacitance measured from 0 V to 3.56 times the supply, with mid starting at 0 V, is 314 fF at code 0 at tt (core block deck, as amp prints it in cdrain_code0_ff), against a 120 fF shunt. The cascode's own drain gives about half; the rest is the charge pulled into mid (the cascode's gate-source capacitance and the bottom switch's drain) while the drain is below about 1 V. The saturation current per femtofarad is set by the device and does not change with width. With the block run's own figures, Eq. (1) of Popović and García, "Microwave Class-E Power Amplifiers", f_max = I_max/(56.5 C V_DD), gives 29.7 mA/(56.5 × 314 fF × 1.8 V) = 0.93 GHz at tt and 18.0 mA/(56.5 × 323 fF × 1.62 V) = 0.61 GHz at ss_hot, so the macro runs beyond its class-E limit at every corner. The network was kept at 100 + j115 ohm at the drain, and the width was chosen from whole-circuit runs instead.

**Output power at ss_hot.** With the 250 um cascode the whole circuit gave 3.6 dBm and 24.5 % drain efficiency at ss_hot (saturation current 12.8 mA). Higher drain resistance, more or less series reactance and a shorter on-time were each tried with whole-circuit runs; none reached 5 dBm. Widening the cascode to 350 um and the bottom switch to 210 um, with the final inverter scaled by the same 1.4, gives 5.6 dBm and 30.6 % at ss_hot, and 8.8 dBm and 44.6 % at tt. The slow corners keep thin margins; they are the first place to work on.

**Worst saturation corner.** The plan expected the least saturation current at ss_cold. The block deck gives 14.9 mA at ss_cold and 12.8 mA at ss_hot for the 250 um cascode, so ss_hot is the corner that limits output power.

## Network

**Trap tuned to 2f0.** With the trap resonant exactly at 4.8 GHz, the MIM-high corners turn it capacitive at 2f0 and the drain impedance at 2f0 falls to 0.3 of the shunt's reactance. The trap is tuned near 5.25 GHz so that it stays inductive at 2f0 at every corner. The second harmonic at the load rests on the L-section's shunt arm, which is series resonant at 4.8 GHz.

**Fundamental off target.** The 2f0 retune and the estimated plate loads left 105 + j100 ohm at the drain. The series capacitor went to 0.42 pF (two 0.84 pF MIMs in series) and the L-section's series coil to 3.15 nH, which restores 100 + j115 ohm.

**Drain impedance figure.** The trim search first printed |Z_net(n f0)| n w0 C for the network alone (4 to 24). The drain sees the network in parallel with the shunt, as the review's finding 3 reads it, so the figure is now taken with the shunt included (0.9 to 1.2 at ss_cold).

**A quarter of the drain's power in the coils.** The first network put 100 + j115 ohm at the drain with a 14 nH series coil against 0.42 pF, and passed only 74.7 % of the drain's power to the load at tt. Its loss, as shares of the power into the network, was 12.2 % in the series coil, 5.6 % in the trap's coil, 4.7 % in the output coil, 1.7 % in the arm's coil and 1.0 % in the choke. The series coil's 211 ohm was mostly cancelled by the capacitor, and at Q = 15 every ohm of coil reactance adds a fifteenth of an ohm of loss. The network was redesigned within the same topology for the least coil loss at f0, with the harmonic constraints held at the MIMs' corners (13 % low and 14 % high, bottom-plate estimates included). The series coil is now 9.43 nH against 1.29 pF, the trap 1.75 nH against 0.535 pF, the arm 3.01 nH against 0.386 pF and the output coil 3.73 nH. The net bench gives 81.3 % at tt, 81.7 % with the MIMs low (ff_hot) and 80.3 % with them high (ss_hot), and the drain sees 111 + j119 ohm at tt (`signoff sim signoff/indoorlinkpa.toml net`, schematic). The series MIM is split into two halves of two units each, and its largest voltage falls from 3.38 V to 2.83 V of its 5 V rating at ff_cold_split (stress, extracted core).

**Re-centred too far.** The model's drain-side optimum lies near j140 ohm at tt and j170 ohm at ss_hot. A network centred at 120 + j140 ohm gave 50.3 % and 8.35 dBm at tt (amp, extracted core), below the 52 % goal, because the larger reactance lowers the drain's power at tt and the longer series coil loses more. Centres at 120 + j130 and 110 + j130 ohm reached 51.1 and 51.7 % at tt. The design point is 110 + j120 ohm, which gives 52.1 % at tt and 40.1 % at ss_hot.

**Margins that cost the slow corner.** A first network at 110 + j120 ohm held 1 dB more than the constraints (2f0 rejection at least 33.5 dB, 3f0 at least 21.5 dB at both MIM corners) and gave 51.7 % at tt but 39.6 % at ss_hot (amp, extracted core). Its larger trap and series coil lost the difference. The margins were cut to 0.5 dB (32.5 and 20.5 dB), which gives 52.1 % at tt and 40.1 % at ss_hot.

**The network's reactance falls with the MIMs high.** With the MIMs 14 % high the drain's reactance falls by about 10 ohm (108.8 + j108.9 ohm at ss_hot), away from the slow corner's optimum, which wants more. A network whose reactance rose with its MIMs cost 1.3 to 4 % of network efficiency in the design calculation, more than the slow corner gains, so the sensitivity stays as it is.

**A larger choke.** A 200 nH choke lowered the choke's loss by about half a percent of the drain's power, but the choke and the series capacitor ring near 410 MHz at enable, and the larger coil doubled the ring's 4 ns decay against the wake-up row's 50 ns. The choke stays at 100 nH.

**2f0 rejection with the MIMs high.** The calculation that chose pa_net's values took the MIMs as 13 % low and 14 % high with a perimeter term, and held 32.5 dB of 2f0 rejection at both corners. The signoff decks load the kit's continuous models, where cap_mim_m3_1 is ca (w + dw)(l + dw) with no perimeter term, so the network's MIMs are 0.878 to 0.883 of nominal when low and 1.123 to 1.130 when high. With those factors and the bleed resistor's 1.9 fF at each end, model/netdesign.py agrees with the net bench within 0.02 dB and 0.05 ohm, and both give 32.9 dB with the MIMs low and 31.6 dB with them high (ss_hot). The specification's constraint is 32 dB with the MIMs low, which holds. With the MIMs high the shunt arm shorts 2f0 at the load, and amp's second harmonic is -52.2 dBc at ss_hot. The least-loss values that hold 32.5 dB at both corners give 81.21 % at tt against pa_net's 81.29 % (`make network-design`, model), and pa_net keeps its values because the goal of 52 % at tt has less margin than that.

**Joint optimum.** The best network efficiency at each drain impedance times the model's drain efficiency there peaks at 100 + j120 ohm at tt (52.77 % against 52.58 % at the design point) and at 120 + j140 ohm at ss_hot with the MIMs high (43.53 % against 42.69 %) (`make joint-map`, the mended model on the extracted core's block decks with model/netdesign.py). The design point at 110 + j120 ohm lies within 0.2 points of the tt optimum and 0.9 points of the ss_hot one. The first map, from the model before its node charges were mended, put the tt optimum at 110 + j110 ohm.

## Supplies

**A drain supply tied to vdd.** Every corner set one supply, so no run saw vdd_pa at 1.98 V with vdd at 1.62 V, where the drain swings highest against the cascode's gate, which is held at vdd. The corners now carry vdd_pa as a parameter where it differs (ff_cold_split), and every bench reads it from there and from vdd where there is none. The plain decks default it with `.param vdd_pa={vdd}`, which the corner's own line, placed after the deck's body, overrides. The command benches build their decks from the header and write the supply's `.param` line from the corner's value, because a default in the body would override the header's. At ff_cold_split the 5 V devices keep 1.80 V of headroom (stress, extracted core), the least being the cascode's gate to drain.

## Bias

**Wake-up too slow.** A 2 kohm stability resistor with 3.8 pF, at resistor-high and cap-high and with the cascode's gate load, gave about 35 ns to 96 % of the supply at the slow corners. It is now 1.25 kohm (22 to 24 ns).

**Leakage of short pfets.** A pfet_01v8 at L 0.15 um leaks 30 to 50 nA/um at ff and 85 C. The bias block's switch drew 1.4 uA at L 0.15 um and 42 pA at L 0.25 um. Every pfet that is off while disabled should use L 0.25 um where speed allows.

**Pull-down position.** The plan puts the pull-down on vcas and also lets vcas fall through the stability resistor. The pull-down acts on the resistor's top, so vcas falls with the same time constant it rises with and no static path exists when disabled.

## Predriver and stress

**Drive stuck high, then resumed.** At ff_hot with en high, a drive that stops high lets the choke current ramp to the cascode's saturation current. When the drive falls again the switch cuts about 35 mA and the drain rings to 10.4 V (resumed drive) or 14.2 V (drive falls and stays low): the cascode's gate-drain voltage reaches 8.4 and 12.2 V against 5.5 V, and the series resonator's MIM 7.5 V against 5 V. The predriver now limits the switch's on-time. An RC ramp (res_high_po and MIM) starts when rf_in rises and is cleared at once when it falls, and it ends the gate pulse after 280 ps (ff_hot) to 490 ps (ss_cold) of high drive. A drive stuck high then looks to the switch like a drive stopped low. The least headroom of the 5 V devices in these sequences is now 1.24 V at ff_hot. The end of the first stuck pulse itself rings the drain a little more than a normal disable (the held sequence went from 1.71 to 1.24 V), which cannot be avoided while the limit keeps its margin over a normal pulse.

**Limiter delay line.** A plain delay longer than the 208 ps high time carried each pulse into the next cycle and clipped the next pulse's start, so the ramp is set slowly and cleared at once. A long-channel pfet used as the delay coupled rf_in's edge into the ramp by 0.3 to 0.5 V and spread the delay 2.3 times over the corners, so the delay is a short pfet switch, a res_high_po and a MIM. The switch's turn-on kicked its high-impedance source node to -0.25 V, which a 20 fF MIM on that node holds to -22 mV.

**On-time far from half a period.** The switch's gate was high for 54 % of the period at tt, 56 % at ss_hot and 64 % at ss_cold. The gating stage's series pfets were slow to raise its output, which delays the gate's fall, most of all at ss_cold. Widening the series pfets to 7 um and the rf_in nfet to 2 um brings the duty to 51 %, 51 %, 55 % and 49 % at tt, ss_hot, ss_cold and ff_hot, and raises the drain efficiency at ss_cold from 31.6 to 39.6 %. Runs with rf_in's own duty at 44 % showed that a shorter on-time gains more efficiency again at about 0.1 dB of output power.

**Stack node at disable.** The gating stage's series node floated to 2.17 V when en fell with rf_in high. A minimum nfet holds it at ground while disabled.

**Limiter running while disabled.** The limiter's input inverter and ramp sat ahead of the enable gating, so with en low and the drive running they switched every cycle and drew 157.7 uA at ff_hot, against 1.64 uA with the drive static (off bench, both drive states). rf_n is now a NAND of rf_in and en, and the running case reads 1.64 uA.

**NAND sizing and the limit.** With 1.3 um series nfets in the NAND the limit at ss_cold fell from 525 to 508 ps (rf_in rising to fresh falling, stress sequence held). 1 um nfets restore it to within 3 ps at ss_cold and ff_hot. At 1 um the gated node overshoots to 1.99 V at ss_cold in the resumed sequence, where the thin devices' margin went from +0.028 to -0.011 V; ss_cold is not a corner of the voltage rows.

**Disabled current with a running drive.** rf_in's edges push 0.2 to 0.3 mA peaks through the supplies, and at a 5 ps step their average read 21 nA low at ff_hot and negative at ss_hot. The off bench holds the step to 2 ps with the drive running, which agrees with a 1 ps step within about 2.5 nA.

**Last turn-on past the record.** At tt the last turn-on of amp's record fell at 14.96 ns, so its falling edge lay beyond the 15 ns record and the on-time could not be read. The record now runs one period longer, and the measured window still ends at 15 ns.

**Trim bank nearly idle.** The search picks code 0 at every corner. Less drain capacitance is better at every corner, because the switch alone gives more shunt than the class-E design point wants, and code 7 costs about 1.9 points of the search's estimated drain efficiency at tt against code 0. The bank moves the drain capacitance by only 6 % of its total, so it cannot track the switch's own spread over the corners.

## Formed on-time

The predriver now forms the switch's on-time from rf_in's rising edge (the limiter above is gone with it). The figures below come from the ontime block deck (bench/ontime_block.sp) on the extracted core, the candidates run as scratch copies of the deck that signoff wrote at each corner, and the final netlist through `signoff sim signoff/indoorlinkpa.toml ontime --corner C` at all six corners. Percentages are of the 2.4 GHz period.

**A clear stack with rf_in in it.** The first formers cleared the timer node t through two series nfets, one gated by rf_in and one by a delayed rf_in. At ss_cold the 4 um pair against the 5 kohm resistor left t at 0.2 to 0.4 V, so the steps were compressed, and codes 6 and 7 never recharged t past the threshold before the next clear: the switch stayed on (tt 37.6 to 64.0 %, ss_cold failed at codes 6 and 7). Stronger pairs cleared t, but the on-time still moved by 3.2 points at tt between drive duties of 40 and 60 %: the rf_in nfet joined and left its middle node's junction capacitance to t as rf_in changed during the ramp. The clear is now one nfet whose gate the window logic drives, and rf_in touches nothing on t.

**A window cut short by a 40 % drive.** With the window's delay built from 1 um and 1.5 um stages into 10 um of NAND gates, late_n fell 167 ps after rf_in rose at ss_cold, after a 40 % drive had already fallen, and the window ended with rf_in: the on-time at 40 % was 5.5 points shorter than at 50 %. The NAND's output also rose faster once rf_in was low, so its end moved with rf_in's fall at 60 %. The delay's window-end edges are now 2 to 4 um and the NAND's late_n pfet 4 um, and the spread is at most 0.79 points (ss_hot).

**A slow re-arm.** With 2 um series pfets in the NOR, late_n rose 195 ps after rf_in fell at ss_cold, past a 60 % drive's 167 ps low time, so no window opened and the next pulse was lost. The NOR's pfets are 6 um.

**Narrow pulses lost in the chain.** With stage1's pfet at 2.2 um, a 160 ps low pulse at the detector left the chain as 44 ps at the switch's gate at ss_cold, and ss_cold and ff_cold_split jumped 20 points between codes 0 and 1. stage1's pfet is 3.5 um, and every code gives a clean pulse at every corner.

**The width element's spread.** A res_high_po with MIM units spread the code step 1.7 to 2 times from ff_hot to ss_cold, because the resistor and the MIMs are both high at the slow corners' passives. Units of pfet gate oxide, which is thicker at those corners, take the MIMs' share out, and the recharge itself then spreads about 6 % from ff_hot to ss_cold at code 7 (121 and 128 ps). A pfet current source in place of the resistor made the time to vdd/2 follow vdd (61 to 81 % at ff_cold_split at 1.62 V against 41 to 77 % at ff_hot at 1.98 V), nfet gate capacitance on t spread the longest code more (65.1 % at ss_cold against 42.7 % at ff_hot), and a detector skewed toward its pfet added delay at the slow corners (67.8 against 46.6 %). None was kept.

**The code range.** What remains of the spread is in the window and the chain: from t's fall to the window's end takes 84 ps at ss_cold and 48 ps at ff_hot, and the chain adds 16 ps to the pulse at ss_cold and none at ff_hot. The longest code therefore spans 59.0 % at ss_cold and 42.1 to 42.5 % at ff_hot and ff_cold_split, and the code range cannot both hold 60 % at ss_cold and reach past the best on-time at ff_cold_split, where drain efficiency still rises at 42 %. The range is set for ss_cold's bound; ontime_code_interior stands in signoff/pending with its records (doc/attempts/ontime_code_interior_1.md to _3.md).

## Layout

Figures in this section come from `signoff extract signoff/pa_core.toml pa_core` (Magic, capacitance only) and `signoff run signoff/pa_core.toml --only drc,lvs,pex` on the drawing named.

**No cascode extracted.** The first extraction found the drain and mid shorted to the substrate. The guard ring's p+ implant had been drawn as one filled box over the whole thick-oxide area, which turned the cascode's n+ diffusion into p+. The implant is now drawn per side of the ring.

**Contact spacing in Magic.** Magic's full rules gave 168 licon.11 marks from 0.27 um end strips and 322 licon.9 and psdm.5a marks from bar contacts 0.23 um from the ring, none of which the KLayout deck flagged. The end strips are now 0.29 um and the ring sits 0.3 um beyond the bar contacts.

**Wiring on the drain and mid.** The first drawing put 82.6 fF of wiring on the drain and 102.5 fF on mid, against 10 to 30 fF planned. The vcas pads and bus crossed the drain fingers (11.5 fF), the drain and mid fingers overlapped over their full length (32 fF), the mid strap ran over the ring's li1, and the vss fingers lay 0.18 um from the mid fingers. The vcas pads now sit on every other strip with a thinner bus, the ring's top and bottom sides are bare, the vss strips are 0.8 um apart from mid, and met1 stops 1.5 um (cascode) and 1 um (thin rows) short of each finger's far end, which adds under 0.3 ohm. That gave 57.6 fF on the drain and 70.2 fF on mid before the bank was drawn.

**Latch-up spacing.** The final inverter's pfet left p-diffusion more than 15 um from its n-tap (LU.3). It now has n-taps at both ends.

**Drain via current.** One via1 per drain finger carried 0.29 mA against about 0.43 mA of average finger current. There are now two.

**Bench time on the extracted core.** Magic extracts every finger as its own device, so the core has about 150 MOSFETs where the schematic had four, and each transient of the whole macro took about four times as long (16.5 against 4.2 s for amp's transient at tt). The stress bench then ran past its 3-minute limit at ff_hot. Running its sequences four at a time did not help in CI, where the sign-off tool already runs eleven stress runs side by side: the 44 ngspice processes on 8 cores pushed two of them past a 7-minute limit. stress now runs its sequences in turn (4.6 min alone at ff_cold) under a 20-minute limit, and only core_stress, which runs alone, shares its 32 runs among four processes. Every bench's minutes were set again from runs on the extracted core. Merging the parallel fingers in a scratch copy gave the same speed as the schematic and figures within 0.02 dB, but the benches keep the netlist as extracted.

## Thin-device headroom

The thin devices are rated at the specification's supply maximum of 1.98 V, so at ff_hot they have no headroom at rest, and every node that switches overshoots the rail through the gate-drain capacitance of the devices that drive it. Three attempts are recorded in doc/attempts (device_voltage_1.md to _3.md), each re-run from its own commit with `signoff sim signoff/indoorlinkpa.toml stress` at ff_hot and ff_cold.

1. First cut. The gating stage's series pfet saw 2.17 V at the enable's falling edge. Least headroom -0.193 V at ff_hot.
2. The stack node was held at ground while disabled and the limiter added. The worst was then the gating stage's output, kicked by rf_in's 40 ps edge; least headroom -0.159 V at ff_hot. A slower edge into the final inverter moved the bottom gate only from 2.044 to 2.027 V and cost 2.5 points of drain efficiency at tt, so it was not kept.
3. The gating stage was widened for the on-time. Its output now reaches 2.19 V (least headroom -0.208 V); 5 fF more on that node brought it to 2.16 V only, so it was not kept. The wider stage was kept because it gains 3 to 8 points of drain efficiency at the slow corners.

The row stays unmet with these figures. The crossing of the typical process at 1.98 V and -20 C gives -0.234 V for the same cause (doc/crossings.md). The 5 V transistors, MIMs and resistors are held apart by the project's own rows and keep at least 0.99 V of headroom.

The drawn core's own row (core_device_voltage) misses for the same cause at the bottom switch's gate, which the final inverter's gate-drain coupling lifts to 2.045 V when drv rises (core_stress at ff_hot, extracted core). Three attempts are recorded in doc/attempts (core_device_voltage_1.md to _3.md). Slowing both devices of the predriver's last stage to 0.6 times gave -0.051 V for 2.5 points of drain efficiency at tt, and slowing its pull-up alone to 0.4 times gave -0.047 V but stretched the on-time to 77 % and dropped PAE at tt to 14.5 %. Neither was kept.

## Model

**Mid's charge counted twice.** The first estimate charged mid's loss as q_mid v_mid f0 on top of a shunt whose measured charge already held mid's share. At tt it added 2.4 mW and read 41.6 % against 48.4 % on the transistors. The drain's charge on a ramp from 0 V with mid starting at 0 V is the one curve that the drain sees, so the loss of mid's charge is part of what the switch dumps at turn-on and is no extra supply power.

**A linear shunt.** With the drain's charge as one capacitance (cdrain, charge to the class-E peak over the peak) the estimate matched the transistors at tt (48.5 %), but the waveform did not: the drain peaked at 4.04 V against 4.37 V. The drain holds 1227 fC at 2.5 V, not the 814 fC that 325.6 fF gives, because mid's 700 fC arrive below 1.5 V. The block deck now prints the charge at 32 points of the ramp for each code, and the model uses the curve.

**A drive from an ideal source.** The block deck drove drv from 50 ohm with 40 ps edges, which gave an on-time of 50.0 % against 51.1 % through the predriver. The deck now drives rf_in through the predriver and takes vcas from the bias block, so the model's gate waveform and vcas ripple are the macro's.

**One switch node at the slow corner.** With the whole core as one measured switch at the drain (current against gate, drain and vcas) the model read 51.2 % at tt against 48.4 % and 45.8 % at ss_hot against 37.3 %. The current at the drain, rebuilt from the transistor waveform, was delayed by about 20 ps at turn-on and then rose above the DC table's saturation, because mid discharges through the bottom switch before the cascode can pull the drain down. The model now solves mid as a node of its own, with the cascode's and the bottom switch's tables measured each alone and mid's charge taken from the drain's ramp against mid's voltage. It reads 45.2 % at tt and 35.1 % at ss_hot, and its waveforms follow the transistors' at both (`signoff sim signoff/indoorlinkpa.toml model --corner tt`, extracted core).

**Newton from rest.** The two-node solution stalled from a zero start on a test case whose mid went past its measured charge curve. It now starts from the drain's solution with mid settled at every instant, and each trim code starts from the code before, so the eight codes take 3.7 s at tt.

**A Newton iterate outside the tables.** A clean-clone CI run of commit dd98408 failed at ff_hot with -20 C: numpy raised "Singular matrix" in the model, because an iterate had taken the drain and mid past both switch tables' grids, where the clipped splines had no slope. The tables now continue linearly with their edge slopes, and a singular step falls back to least squares. The model then converged on all 36 searches' block logs of that run.

**BLAS threads in every bench.** bench/model_records.py imported numpy before the model package set one BLAS thread, and each small matrix solve then spun threads on every core. The bench package now loads the model package first.

**A note inside a figure line.** An ngspice note on stderr, "dc value used for op", was written into the middle of an echoed core_iv line and the parser refused the log. The source's DC value now equals its PWL's first value wherever an analysis starts.

**A planted trim fault that LVS caught.** The trim unit's MIMs first drawn at 2.96 um instead of 2.09 um overlapped the unit's metal3 strap, and LVS failed (13 MIMs against 17), so the slip never reached the circuit. The planted fault draws them at 1.48 um, which fits the unit's wiring, passes LVS and leaves the step at 1.09 fF for trim_step to catch.

**Drain-to-mid charge counted as the drain's.** The model read 2.2 to 3.6 points of drain efficiency below the transistors at every corner and every load-pull check, never above, and 3.4 points at tt on the lower-loss network (48.67 % against 52.07 %). The model bench now measures the same loss terms in the transient, with a sense source between the core's drain and the network in its own copy of pa_top. The network's loss (1.81 mW in the model, 1.88 mW in the transient at tt) and the DC power (14.92 and 14.76 mW) agree, but the model's switch lost 5.98 mW against the transient's 5.19 mW. The core block deck measured the drain's own charge with the cascode off and mid floating, so the charge that the 21.6 fF between drain and mid passes to mid (almost all of it wiring of the drawn core) was counted as the drain's charge to ground, and mid's charge curve was flattened above its clamp. The deck now holds mid at 0 V on that ramp and prints the charge that mid takes (core_qdm). The model takes it out of the drain's charge, adds it to mid's and carries C_dm d(vd - vm)/dt at both nodes. The error falls to 2.28 points at tt and 1.83 at ss_hot, and the trim code is unchanged (`signoff sim signoff/indoorlinkpa.toml model`, extracted core). Feeding the transient's own waveforms through the tables shows that the core carries 2 to 3 mA more than its quasi-static tables at turn-off and 3 to 4.6 mA less at turn-on. Gate-to-mid coupling of 30 to 90 fF lowers the model by a further 0.3 to 0.9 points and is not the cause.

**Mid's charge against mid's voltage alone.** The rest of the error came from mid's charge, a table of mid's voltage taken on a slow ramp on which mid follows the drain. The cascode's channel holds about 0.5 pC in its linear region, and that charge depends on both the drain's and mid's voltages. At turn-off the drain runs ahead of mid and the cascode saturates, so part of the channel charge leaves through the drain at once, while the table held it at mid until mid rose, and at turn-on the reverse. The core block deck now runs a small-signal analysis at 2.4 GHz over a grid of drain voltage (0 to the class-E peak, 33 steps) and mid voltage (0 to vdd, 13 steps) with the bottom switch off and vcas at vdd, and prints each node's capacitance slopes (core_cd, core_cm). The model integrates them into drain and mid charges over both voltages, which also hold the drain-to-mid capacitance, and counts mean(v dq/dt) in the switch's loss. At tt the model now reads 52.52 % against 52.07 % (0.44 points), and its budget follows the transient's: switch 4.99 against 5.19 mW, DC 14.54 against 14.76 mW, network 1.87 against 1.88 mW. At the other corners it reads 0.4 to 1.8 points above the transistors, the most at ff_cold_split, and the trim code stays 0 everywhere (`signoff sim signoff/indoorlinkpa.toml model` at every corner, extracted core). A first version took the bank's series resistance on the codes' difference alone, which left no trim loss at code 0 and chose code 2 at ss_hot. It is taken on the whole drain charge again.

**The independent check read the load's harmonics as output.** The time-domain integration that stands beside the harmonic balance in the solver's tests first read 69.22 % of drain efficiency against the model's 68.83 %, because it took the load's whole power, harmonics included, where the model gives the fundamental alone; the Q 5 series branch of that test passes 0.6 % of its power at the harmonics. Taking the load current's fundamental, the two agree within 0.004 points and 15 ppm of power (tests/test_classe.py).

**BLAS threads in the tests.** The tests imported numpy before the model package set one BLAS thread, so the solver's small matrix solves spun a thread on every core: 41 s of CPU for 8 s of wall time in tests/test_classe.py. tests/conftest.py now loads the model package first, as the bench package already did.

## Control logic

**Icarus 12.** The testbench used return inside a task and fork with join_none in an automatic task. Icarus 13 ran it; Icarus 12, which CI installs from the distribution, refused the first and aborted in vvp on the second. The check is an if block, and the stimulus loop asserts and releases rst_n itself between clock edges.

**Cold is slower at 1.60 V.** The slow Liberty views give a worst setup slack of 18.19 ns hot and 17.95 ns cold, and the fast views a hold slack of 0.111 ns hot and 0.0986 ns cold. The flow therefore repairs and times at all four views, not at slow hot and fast cold alone.

**Stale flow results.** ORFS rebuilds by file date, so results from an earlier configuration were kept. flow/run.py empties its work folder before every run.

**Hold at the inputs.** The 0.5 ns minimum input delay is about the clock tree's latency, and removal is tight on the synchronised reset's fanout. The flow inserts 13 delay cells during clock tree synthesis, after which no hold check fails.

## Wake-up through pa_ctrl

**A flip-flop stops ngspice at a clock edge.** One sky130_fd_sc_hd__dfrtp_1 at tt with a 32 MHz clock and a 2 ps step ceiling stopped with "Timestep too small" at the first falling clock edge, and the 29 cells together at 50.7 ns. No solver option helped (gear, maxord, itl4, gmin, rshunt, cshunt, KLU, trtol, chgtol). A source with a breakpoint every half period of the drive lets it run, so the drive runs from the start with en low, and the predriver holds it off the switch while the macro is disabled.

**The cells cost more than the macro.** The 29 cells alone took 15 min over 195 ns at a 2 ps ceiling, about 5 ms a Newton iteration on 2,500 equations. The run is split 6 ns before the enabling edge: the first part, with the macro disabled, runs at a 20 ps ceiling, and the second starts from .nodeset lines of the first part's last node voltages. It stops 45 ns after the enabling edge, and ready is timed by the ctrl bench instead. The output still creeps up with vcas there, so the record's length moves the wake-up time: at ss_hot 20.4 ns with 35 ns, 20.8 ns with 40 to 50 ns and 21.25 ns with 64 ns (the same run read at each length). With pa_ctrl at 40 cells that bench still took 430 to 650 CPU-seconds in its two ngspice runs at tt. The wake bench now runs the synthesised gate netlist in Icarus through ngspice's d_cosim and the whole record in one run at a 2 ps ceiling, about 135 s at tt and 150 s at ss_hot, and gives the same t_wake_ns and t_txen_ns as the cells at tt (12.917 and 36.667 ns) and ss_hot (20.833 and 44.583 ns). The bridges take their edges from an 8 ns run at the corner in which a dfrtp_1 for each output drives its macro pin and the netlist's own loads on it (about 9 s of those). d_cosim holds one delay, matched to en's rise, so the trim outputs' rises come up to 0.2 ns late, a clock before en rises. The split run on the cells stays as `make wake-cells`, outside CI.

**.ic across the split.** The first split run clamped both ends of each coil with .ic to values a rounding apart, and the operating point drove amperes through them (rf_out at 232 V within 117 ps). .nodeset only guides the operating point, and the bench checks that every saved node stays within 10 mV across the hand-over.
