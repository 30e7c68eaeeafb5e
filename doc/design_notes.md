# Design notes

Each note is a design failure met while building the macro, with its cause and fix. Figures are from the schematic (ngspice on the blocks' SPICE netlists with estimated wire loads) unless a note says otherwise.

## Core

**Trim bank with no range.** The bank as first drawn switched each bit through two stacked nfet_g5v0d10v5, the upper gate at the supply. All eight codes moved the drain capacitance by only 1.1 fF. The upper device conducts until its plate passes about 1 V, and its channel then couples the plate to its gate, which is an AC ground, so an off bit loads the drain almost as an on bit does. Each bit now has one nfet_g5v0d10v5 gated by its trim input, 4 um for each 5 fF unit, with a res_high_po from the plate to ground. The range is 13 to 21 fF at tt. An off bit's plate swings to about 57 % of the drain peak, so its switch sees about 3 V across its oxide at the drain peak of ff_hot, within the 5.5 V rating. This departs from the two-device stack of the specification's circuit description.

**Shunt twice the plan.** The drain capacitance measured from 0 V to 3.56 times the supply, with mid starting at 0 V, is 225 to 258 fF for the 250 um cascode, against a 120 fF shunt. The cascode's own drain gives about 120 fF; the rest is the charge pulled into mid (the cascode's gate-source capacitance and the bottom switch's drain) while the drain is below about 1 V. The saturation current per femtofarad is set by the device (about 0.1 mA/fF at tt) and does not change with width, so the class-E limit of Eq. (1) of Popović and García, "Microwave Class-E Power Amplifiers", lies near 1.7 GHz at tt and the macro runs sub-optimal class E at every corner. The network was kept at 100 + j115 ohm at the drain, and the width was chosen from whole-circuit runs instead.

**Output power at ss_hot.** With the 250 um cascode the whole circuit gave 3.6 dBm and 24.5 % drain efficiency at ss_hot (saturation current 12.8 mA). Higher drain resistance, more or less series reactance and a shorter on-time were each tried with whole-circuit runs; none reached 5 dBm. Widening the cascode to 350 um and the bottom switch to 210 um, with the final inverter scaled by the same 1.4, gives 5.6 dBm and 30.6 % at ss_hot, and 8.8 dBm and 44.6 % at tt. The slow corners keep thin margins; they are the first place to work on.

**Worst saturation corner.** The plan expected the least saturation current at ss_cold. The block deck gives 14.9 mA at ss_cold and 12.8 mA at ss_hot for the 250 um cascode, so ss_hot is the corner that limits output power.

## Network

**Trap tuned to 2f0.** With the trap resonant exactly at 4.8 GHz, the MIM-high corners turn it capacitive at 2f0 and the drain impedance at 2f0 falls to 0.3 of the shunt's reactance. The trap is tuned near 5.25 GHz so that it stays inductive at 2f0 at every corner. The second harmonic at the load rests on the L-section's shunt arm, which is series resonant at 4.8 GHz.

**Fundamental off target.** The 2f0 retune and the estimated plate loads left 105 + j100 ohm at the drain. The series capacitor went to 0.42 pF (two 0.84 pF MIMs in series) and the L-section's series coil to 3.15 nH, which restores 100 + j115 ohm.

**Drain impedance figure.** The trim search first printed |Z_net(n f0)| n w0 C for the network alone (4 to 24). The drain sees the network in parallel with the shunt, as the review's finding 3 reads it, so the figure is now taken with the shunt included (0.9 to 1.2 at ss_cold).

## Bias

**Wake-up too slow.** A 2 kohm stability resistor with 3.8 pF, at resistor-high and cap-high and with the cascode's gate load, gave about 35 ns to 96 % of the supply at the slow corners. It is now 1.25 kohm (22 to 24 ns).

**Leakage of short pfets.** A pfet_01v8 at L 0.15 um leaks 30 to 50 nA/um at ff and 85 C. The bias block's switch drew 1.4 uA at L 0.15 um and 42 pA at L 0.25 um. Every pfet that is off while disabled should use L 0.25 um where speed allows.

**Pull-down position.** The plan puts the pull-down on vcas and also lets vcas fall through the stability resistor. The pull-down acts on the resistor's top, so vcas falls with the same time constant it rises with and no static path exists when disabled.

## Predriver and stress

**Drive stuck high, then resumed.** At ff_hot with en high, a drive that stops high lets the choke current ramp to the cascode's saturation current. When the drive falls again the switch cuts about 35 mA and the drain rings to 10.4 V (resumed drive) or 14.2 V (drive falls and stays low): the cascode's gate-drain voltage reaches 8.4 and 12.2 V against 5.5 V, and the series resonator's MIM 7.5 V against 5 V.

**Thin-device overshoot, first attempt.** The final inverter's gate-drain coupling lifts the bottom gate 73 mV above the supply at ff_hot (2.053 V against 1.98 V), and the predriver NOR's series pfet sees 2.16 V at the en edges. Every thin device at ff_hot sits at its rating at rest, so any overshoot is a violation.
