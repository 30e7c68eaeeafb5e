Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand. Findings 1 to 12 come from that review, 13 to 15 from a second reading of the plan, 16 to 22 from the review of the first whole circuit on transistors, 23 to 28 from the review of the model and the control logic, 29 to 39 from the review of the whole specification built, before the lower-loss network, 40 to 49 from the review of the lower-loss network, 50 to 56 from the review of the plan for the switch's on-time, and 57 from a reading of the README and the datasheet after it. Findings 41, 42, 45 to 49 and 56 belong to the channels, the power levels and the detuned antenna, and are listed with them. Each row gives the failing case, its severity, the fix or the reason for none, and the run or test that covers it. Runs named ``amp``, ``off``, ``wake``, ``osc`` and ``stress`` are benches of signoff/indoorlinkpa.toml, run by ``make test`` at every corner of that configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ss_cold, 1.62 V, -20 C: the cascode, gate at the supply, saturates below the class-E current peak, so output power, drain efficiency and PAE fall below their limits.
     - blocking
     - The cascode is sized for saturation current (350 um, L 0.5 um) and the bottom switch widened to 210 um. The core block deck measures the switch's current-voltage curve and the trim search scores codes with it. The worst saturation current is at ss_hot, not ss_cold.
     - ``amp`` prints the search's ``isat_ma`` at every corner, ss_cold included; ``amp`` rows at ss_cold and ss_hot.
   * - 2
     - ss corners (MIMs high) and ff_hot (MIMs low): the trap detunes and the second harmonic reaches -27 to -30 dBc.
     - blocking
     - The L-section's shunt arm is a series LC resonant at 4.8 GHz, which shorts the second harmonic at the load whatever the trap's tuning. The trap itself is tuned near 5.25 GHz so that the drain stays inductive at 2f0 at the MIM-high corners.
     - ``amp`` ``h2_dbc`` at ss_cold, ss_hot and ff_hot.
   * - 3
     - tt, mid code: the first network's series branch resonates with the shunt near 3f0, ten times the shunt's reactance.
     - serious
     - Series resonator, trap and shunt arm re-chosen; the drain impedance stays near the shunt's own reactance for n = 2 to 5.
     - ``amp`` prints ``zdrain_norm_h2`` to ``zdrain_norm_h5`` (\|Z_drain(n f0)\| n w0 C, network in parallel with the shunt) at every corner.
   * - 4
     - Codes 0 and 7 at any corner: an off trim unit keeps about half its capacitance, and a small lowest code at ff_hot raises the drain peak toward the cascode's gate-drain rating.
     - serious
     - The bank is budgeted with its off residual, and the capacitance run starts with mid at 0 V so mid's charge counts. The measured shunt is about 300 fF at code 0, far above the plan's 112 fF floor, and the drain peak at ff_hot is near 5 V.
     - ``amp`` prints ``cdrain_code0_ff`` and ``cdrain_code7_ff`` at every corner; ``stress`` at ff_hot; ``core_stress`` of signoff/pa_core.toml, every code at ff_hot.
   * - 5
     - ff_hot with rf_in held high and en high: cutting the bottom switch at disable rings the choke's current into the drain at about 10 V.
     - blocking
     - With en low the bottom switch is held on (gate = rf_in OR NOT en through every inverting stage), so the stack turns off through vcas's RC and the cascode ramps the choke current down.
     - ``stress`` sequence ``held`` (rf_in high 20 ns, then en falls) at ff_hot and ff_cold; ``osc`` at ff_hot.
   * - 6
     - ff_hot, steady drive: the final inverter's gate-drain coupling lifts the bottom gate past the 1.98 V rating of the thin devices every cycle.
     - blocking
     - The rating's source is stated and the measurement takes the peak instantaneous terminal voltage, never filtered. The overshoot is reduced but not removed; the row is listed as unmet with its figure.
     - ``stress`` at ff_hot, printing the worst device, node pair and time.
   * - 7
     - ss_hot, 1.62 V: the output power budget left out the fall in DC current with switch efficiency.
     - serious
     - Budget on the switch efficiency squared and the current limit; the switch was widened after whole-circuit runs at the slow corners.
     - ``amp`` ``pout_dbm`` at ss_cold and ss_hot.
   * - 8
     - tt: the model left out mid's charging loss and the trim bank's series resistance.
     - serious
     - The core block deck measures the charge into mid on a switch-off edge and each code's series resistance, and the class-E estimate adds both losses.
     - The model bench and its agreement row come with the model (pending).
   * - 9
     - Every corner: the choke's slow resonance with the DC block (about 640 MHz, 4 ns decay) reads as ringing in a short window, and a node between two series MIMs has no DC path.
     - serious
     - ``osc`` runs each static drive state alone with every step in the first 10 ns and a 20 ns window from 50 ns; every MIM-to-MIM node and every switch plate has a res_high_po DC path; the ``off`` deck reads a vector of its ``op`` before each transient and destroys the plots between cases, so a failed operating point leaves nothing to read and the run is voided. That path was provoked once, with a voltage-source loop in a scratch copy of the deck, and the sign-off tool voided the run.
     - ``osc`` at every corner, both states; ``off`` at every corner.
   * - 10
     - en low: a stability resistor whose top stays at the supply, with a pull-down on vcas, draws about 1.2 mA.
     - serious
     - A pfet switches the resistor's top and the pull-down acts on the resistor's top, so vcas falls through the same resistor it rises through and no static path exists.
     - ``off`` at every corner at 85 C.
   * - 11
     - Two cores: about 40 transients and 30 searches exceed the 30-minute aim.
     - serious
     - ``amp`` runs 15 ns from the operating point with the switch off, ``osc`` takes 10 ps steps, the search runs its eight codes in one ngspice run. The whole CI run on the schematic took 41 s of wall time on 8 cores. With the extracted core each transient takes about four times as long. ``core_stress``, which runs alone, shares its 32 runs among four ngspice processes, and every bench's minutes come from a run on the extracted core. On 8 cores the models configuration took 11 min 32 s and the core's configuration 6 min 29 s, each measured while other simulations shared the machine.
     - The CI run's time; a run on 2 cores is still to be recorded.
   * - 12
     - A stable ``ring_mv`` or a small ``idd_ua`` lies where the sign-off tool suspects a missing unit prefix.
     - minor
     - ``osc`` lists ``ring_mv`` and ``off`` lists ``idd_ua`` in ``as_printed``.
     - ``osc`` and ``off`` at tt.
   * - 13
     - ff_hot, en high: the drive stops high, the choke current rises to the cascode's saturation current, and the drive then resumes or falls. The switch cuts that current and the drain rings to 10 to 14 V, past the cascode's 5.5 V gate-drain rating and the MIMs' 5 V.
     - blocking
     - The predriver limits the switch's on-time, so a drive stuck high turns the switch off after about one normal on-time and the later fall cuts no current. The on-time former of row 50 keeps this: a held rf_in gives one formed pulse and then holds the switch off.
     - ``stress`` sequences ``resumed`` and ``released`` at ff_hot and ff_cold, in ``margin_v`` and ``margin_hv_v``.
   * - 14
     - ff_hot: the thin devices' overshoot sets the printed headroom, so a 5 V transistor, MIM or resistor past its rating would not change the figure.
     - serious
     - ``stress`` also prints the least headroom of the 5 V transistors, MIMs and resistors alone, held by a binding row of the project (``device_voltage_hv``).
     - ``stress`` ``margin_hv_v`` at ff_hot, ff_cold and ff_hot at -20 C.
   * - 15
     - ff, 1.98 V, -20 C: the drain peaks higher cold than hot, but the voltage rows ran only at 85 C.
     - serious
     - The configuration adds the corner ff_cold (MIMs high) and rows at ff_hot with -20 C (MIMs low) for both headroom figures.
     - ``stress`` rows ``device_voltage_cold``, ``device_voltage_cold_mim_low``, ``device_voltage_hv`` and ``device_voltage_hv_cold_mim_low``.
   * - 16
     - tt, code 0: the block run gives a saturation current of 29.7 mA and a drain capacitance of 314 fF, so Eq. (1) of the review paper puts the class-E limit at 0.93 GHz (0.61 GHz at ss_hot). The switch closes on about 2.3 V with the drain peaking at 4.45 V, so part of the loss is the shunt's discharge.
     - serious
     - None within the specification's design point, and every row is met. ``amp`` prints the drain voltage at the switch's turn-on and its on-time, and the design notes give the corrected class-E limit. A shorter on-time and a finite feed inductance are the way to more efficiency.
     - ``amp`` ``vdrain_on_v``, ``on_time_pct``, ``isat_ma`` and ``cdrain_code0_ff`` at every corner; the measurements' tests in tests/test_measure.py. The model's check against the turn-on voltage comes with the model (pending).
   * - 17
     - Every corner: the bank built had one switch a bit, because the stack first built, with its off plates at 0 V, barely trimmed (1.1 fF over eight codes).
     - serious
     - Each bit is two stacked nfet_g5v0d10v5, the upper gate at the supply. An off plate is biased at the supply from its bit's complement and follows the drain through two series MIMs, so it stays within a threshold of the supply and the upper device stays off. A unit is 3.3 fF off and 5.9 fF on, and the bank spans 18.1 fF at tt.
     - The core block deck prints each code's capacitance at every corner (the trim search's table in every ``amp`` log); ``make trim-unit``; ``stress`` at ff_hot; ``core_stress`` every code at ff_hot; ``off`` at codes 0 and 7.
   * - 18
     - ff, 1.98 V, 85 C, en low: a plate pulled up from the complement and a stack node with its DC path to ground put an upper device on between them, about 9 uA a bit against the 5 uA limit.
     - serious
     - The stack node's DC path returns to the bit's complement, as the plate's does, so no bit draws current in either state.
     - ``off`` at every corner at 85 C, codes 0 and 7, drive static and running.
   * - 19
     - ff_hot, en low, drive running: the limiter's input inverter and ramp switched every cycle, 157.7 uA against 1.64 uA with the drive static.
     - serious
     - The limiter's input is a NAND of rf_in and en, so while disabled the ramp is held cleared and nothing in the macro switches with the drive. The running case now reads 1.64 uA at ff_hot. The on-time former of row 50 replaced the limiter; its window's delay starts at a NOR of rf_in and en's complement, so the window stays shut while disabled, and the running case reads 1.88 uA at ff_hot (``off`` at ff_hot on the former's netlist).
     - ``off`` at every corner, both drive states, worst printed as ``idd_ua``; the planted fault ``former_enable_to_vdd``.
   * - 20
     - ff_hot: the core's locked voltage row holds the final inverter and the bottom nfet_01v8, which pass 1.98 V for the cause of finding 21, so it fails on every run.
     - serious
     - ``core_stress`` also prints ``margin_hv_v``, held by a binding row of signoff/pa_core.toml (1.147 V on the extracted core). The locked core row has its own three recorded attempts on the drawn core (best -0.047 V, at a PAE below its limit) and stays pending.
     - ``core_stress`` at ff_hot, every code.
   * - 21
     - ff_hot: the 1.8 V devices are rated at the 1.98 V supply itself, so every node that switches passes the rating through its drivers' gate-drain coupling.
     - recorded
     - Three attempts are recorded in doc/attempts (best -0.159 V at ff_hot). The row is out of reach and stays printed and pending. The 5 V transistors, MIMs and resistors are held by the configuration's own rows.
     - ``stress`` at ff_hot and ff_cold; the crossing at tt, 1.98 V and -20 C (-0.234 V) in doc/crossings.md.
   * - 22
     - A wake bench driven by pa_ctrl that drives only clk and tx_en leaves rst_n and the trim write undriven, so en can sit at mid-rail and the trim keeps its reset code.
     - minor
     - The wake bench synthesises pa_ctrl to sky130_fd_sc_hd and drives en and trim0 to trim2 from its cells. The bench resets it, writes the searched code with the complement on the bus outside the write, and raises tx_en, with clk from 50 ohm and 300 ps edges and the other inputs through 1 kohm. It fails the run if the trim outputs differ from the searched code or en is not at a logic level. Since the searched code is 0, the reset code, a write that never happens is not seen; a write taken at the wrong edge is.
     - ``wake`` at every corner (t_wake_ns from en, t_txen_ns from tx_en).
   * - 23
     - ss_hot: a model of one switch node, with the core's current against gate, drain and vcas, reads 45.8 % drain efficiency against 37.3 % on the transistors, because mid discharges through the bottom switch before the drain falls.
     - serious
     - The model solves the drain and mid together, with the cascode's and the bottom switch's tables measured each alone and mid's charge against its own voltage. It reads 35.1 % at ss_hot and 45.2 % at tt (48.4 % on the transistors).
     - ``model`` at tt (row model_agreement); ``make model-records`` compares the model with full transients at three loads at tt and ss_hot (doc/model_records.md).
   * - 24
     - tt: the block deck drove the core from an ideal 50 ohm source, which gave the model a 1.1 % shorter on-time and a flat vcas.
     - minor
     - The core block deck drives rf_in through pa_predrv and takes vcas from pa_bias.
     - ``model`` at tt.
   * - 25
     - A trim write in the clock in which tx_en rises would change the shunt at the edge that enables the amplifier.
     - serious
     - A write goes to a pending register, which reaches trim only on an edge where pa_en and tx_en are both low.
     - ``ctrl`` directed cases (a write in the clock in which tx_en rises or falls) and its random sequences; the planted fault ``trim_follows_writes``.
   * - 26
     - rst_n released from a power-on reset near a clock edge: some flops leave reset a clock after others, so pa_en could rise while trim still holds its reset code.
     - serious
     - rst_n is asserted at once and released through a two-flop synchroniser; the outputs respond from the third clock edge after release.
     - ``ctrl`` reset test and its resets in the middle of a packet; ``flow`` times recovery and removal at the slow and fast views.
   * - 27
     - Hold at the fast corner judged hot only: at 1.95 V the cold view is faster (0.0986 against 0.111 ns of slack).
     - minor
     - The flow repairs and times at the slow and fast views, hot and cold.
     - ``flow`` (rows logic_slack_slow and logic_slack_fast).
   * - 28
     - Every corner: a trim unit drawn at the wrong size in the schematic and the layout alike passes LVS and moves the shunt, and no row held the bank's step.
     - minor
     - The project row trim_step holds the step from code 0 to code 7 between 2.0 and 3.4 fF at tt (2.58 fF as drawn).
     - ``amp`` at tt; the planted fault ``trim_unit_undersized``.
   * - 29
     - tt: the output network passed 74.7 % of the drain's power to the load. The series coil (14 nH against 0.42 pF) lost 12.2 % of it, the trap's coil 5.6 %, the output coil 4.7 %, the arm's coil 1.7 % and the choke 1.0 %.
     - serious
     - The element values were chosen again within the same topology for the least coil loss at f0, with every harmonic constraint held at the MIMs low, nominal and high. The series coil is 9.43 nH against 1.29 pF. The network passes 81.3 % at tt, 80.3 % with the MIMs high and 81.7 % with them low. Drain efficiency at tt rose from 48.4 to 52.1 % and output power at ss_hot from 5.63 to 6.13 dBm.
     - ``net`` at every corner (row network_efficiency at tt); ``make network-design`` prints the loss split; ``amp`` at every corner (rows drain_efficiency_typ_goal, drain_efficiency_goal, output_power_goal).
   * - 30
     - tt and ss_hot: the drain's reactance was centred on the nominal shunt, while the model's drain-side optimum lies near j140 ohm at tt and j170 ohm at ss_hot.
     - serious
     - The drain's impedance was chosen from one joint map, the least-loss network's efficiency times the model's drain efficiency, at tt with the MIMs nominal and at ss_hot with them high. The map peaks at 100 + j120 ohm at tt and 120 + j140 ohm at ss_hot. The design point is 110 + j120 ohm, within 0.2 points of the tt optimum and 0.9 points of the ss_hot one. A centre at 120 + j140 ohm missed the 52 % goal at tt (50.3 %). The choke stays.
     - ``make joint-map`` (doc/joint_map_tt.png, doc/joint_map_ss_hot.png); ``stress`` at ff_hot, ff_cold and ff_cold_split; ``core_stress`` at ff_hot.
   * - 31
     - Every corner: amp printed no third harmonic, so a network with less selectivity could pass the second-harmonic row and still radiate its third.
     - serious
     - amp prints h3_dbc from the same transform as h2_dbc. The project row third_harmonic holds it at -30 dBc or better at every corner (worst -34.7 dBc at ff_cold).
     - ``amp`` at every corner; the test of amp's harmonics on a made-up record in tests/test_measure.py.
   * - 32
     - Every corner and load: the model read 2.2 to 3.6 points below the transistors, never above, and 3.4 points at tt on the lower-loss network.
     - serious
     - The model bench measures the switch's and the network's losses in the transient beside the model's. The network's loss and the DC power agree. The switch's excess came from two charges. The 21.6 fF between drain and mid was counted as the drain's to ground, and mid's charge was a table of mid's voltage alone, so the cascode's channel charge left at the wrong node at each edge. The block deck now measures both nodes' capacitances over a grid of drain and mid voltages, and the model integrates them into charges of both voltages. The error falls from 3.40 to 0.44 points at tt, and is at most 1.78 points at every corner (ff_cold_split), now on the high side. A 30 ohm load joins the load-pull checks.
     - ``model`` at tt (rows model_agreement and model_agreement_goal); ``make model-records`` with four load-pull checks at tt and ss_hot (doc/model_records.md).
   * - 33
     - scikit-rf was named by the specification and not used.
     - minor
     - ``make touchstone`` writes the network's two-port from the net bench's own simulation (0.5 to 12 GHz) into build/. The Smith chart of the drain impedance at the passives' three corners and the joint map are drawn with scikit-rf.
     - The test of the Touchstone file's drain impedance at f0 to 10 f0 against the trim search's network deck in tests/test_net_twoport.py; ``make network-plot``; ``make joint-map``.
   * - 34
     - The wake bench runs pa_ctrl's cells at transistor level, 11 to 13 min a corner, the longest part of CI.
     - serious
     - Open. It is taken with the drawing of the rest of the macro, which adds extracted nodes to every bench.
     - Not yet run.
   * - 35
     - ff_hot: the core's locked voltage row misses by 47 to 65 mV for the cause of finding 21.
     - recorded
     - The locked limits now mark core_device_voltage out of reach with its three records on the drawn core, and its pending row says so.
     - ``core_stress`` at ff_hot (-0.065 V, 5 V devices 1.17 V).
   * - 36
     - Targets that add the network's gain and the re-centring's gain fail at either design point.
     - serious
     - One design point from the joint map, with the rows network efficiency at least 79 % at tt, drain efficiency at least 52 % at tt and 40 % at every corner, and output power at least 5.8 dBm at every corner. The design meets them with 0.07 and 0.06 points to spare at tt and ss_hot.
     - ``net`` and ``amp`` at every corner.
   * - 37
     - ff_hot, MIMs low: networks chosen at nominal MIMs keep only 26 to 29.5 dB of 2f0 rejection there, and with the MIMs high a trap pulled below 4.85 GHz turns capacitive at 2f0.
     - serious
     - Every constraint is held at the MIMs low, nominal and high with the bottom-plate estimates. The net bench gives 32.9 dB of 2f0 rejection with the MIMs low (at least 32) and 31.6 dB with them high, 3f0 rejection of at least 20.6 dB and zdrain_norm between 0.745 and 1.23 at every corner. The trap resonates at 4.91 GHz with the MIMs high (model/netdesign.py).
     - ``net`` at every corner (rows network_h2_rejection at ff_hot and ff_cold_split, network_h3_rejection, network_h2_drain_norm and network_h3_drain_norm); ``amp`` h2_dbc and h3_dbc at every corner.
   * - 38
     - Once the network's capacitors are drawn, the straps of the RF path add resistance that a capacitance-only extraction leaves out.
     - serious
     - Open. It is taken with the drawing of the network's capacitors.
     - Not yet run.
   * - 39
     - Every corner tied vdd_pa to vdd, so no run saw vdd_pa at 1.98 V with vdd at 1.62 V. At power levels set by vdd_pa the driver's fixed power dominates.
     - serious
     - The project corner ff_cold_split (ff, -20 C, MIMs low, vdd 1.62 V, vdd_pa 1.98 V) runs every row without its own corners, and the 5 V rows with and without mismatch. The benches read vdd_pa from the corner and vdd where there is none. At ff_cold_split the 5 V devices keep 1.80 V. The power levels are left to their own issue.
     - ``amp``, ``off``, ``osc``, ``wake`` and ``stress`` at ff_cold_split (rows device_voltage_hv and device_voltage_hv_mismatch).
   * - 40
     - A fresh clone, ``make setup`` then ``make amp`` as the README says: the models configuration reads build/gds/pa_core.gds, which only ``make layout`` wrote, so every row printed that the file was missing and make exited 2.
     - serious
     - Every make target that simulates depends on the layouts that its configuration reads. .ci/run runs ``make amp`` on the clean checkout before ``make test``, and ``make test`` prints each bench's wall time from the run folders that signoff leaves (bench/walltimes.py).
     - .ci/run on a clean clone (its first step is ``make amp``); tests/test_walltimes.py.
   * - 44
     - model/classe.py kept the one-node mid charge and a separate drain-to-mid capacitance, and bench/core_block.sp printed core_qoff and core_mid, which no figure used; model/ held the ngspice runner, the netlist reader, waveforms, measurements, headroom and the gate converter beside the model.
     - minor
     - The switch's charges are only NodeCharges over both voltages, and the two unused lines are gone from the deck, the parser and the fixtures. The resistor-switch tests of the solver run on NodeCharges, and the solver is checked against an independent time-domain integration of the same circuit (scipy's LSODA, within 0.05 points and 0.1 % of power). The helpers moved to simulation/, in a commit of its own, after which the model bench at tt gave the same figures to every printed digit.
     - tests/test_classe.py (test_node_charges_match_an_independent_transient); ``model`` at tt.
   * - 43
     - tt: the drain turned on at 2.78 V, so the 326 fF shunt dumped about 3 mW of the switch's 5.2 mW each cycle; the drain-side efficiency of 64.1 % sat at the ideal class-E bound for this switch's omega Ron C of 0.072 at a 50 % on-time.
     - serious
     - The on-time is the lever (items 50 to 55): at the searched code the drain turns on at 1.81 V at tt and drain efficiency is 55.9 % against 52.1 %. The switch's Ron Coss is left to the back-off study's ranking of the width ratio.
     - ``amp`` at tt (``vdrain_on_v``, ``drain_eff_pct``); the model's per-code table in amp's search.
   * - 50
     - Every corner: the predriver passed rf_in's duty to the switch (51 % on-time at tt), and no row held the duty on which the efficiency rides.
     - blocking
     - pa_predrv forms the on-time from rf_in's rising edge: a window in logic clears a timer node through one nfet, and the node recharges through a poly resistor into gate-oxide units that a 3-bit code switches in. pa_ctrl stores the code beside the shunt code (trim_wdata[5:3], reset 0) and the macro has the pins ton0 to ton2. The trim search chooses both codes per corner.
     - ``ontime`` at every corner (rows ontime_duty_spread, ontime_longest); ``amp`` at every corner (drain_efficiency_typ_ontime, drain_efficiency_ontime, ontime_code_interior); ``ctrl``.
   * - 51
     - ss_hot: the cascode is at its saturation current, so a shorter on-time lowers output power, and a lower load resistance does not recover it.
     - serious
     - The search holds output power at 5.8 dBm plus the model's power error, so ss_hot takes code 1 (46.0 %, 5.91 dBm, 43.3 %) over code 0, whose model efficiency is higher. The load stays at 110 + j120 ohm.
     - ``amp`` at ss_hot; the model's per-code table in amp's search; tests/test_trim_search.py.
   * - 52
     - ss_hot: an efficiency-only search takes the shortest code and about 4.8 dBm, and a tie rule toward the lower code sends near-ties there; H2 is not scored.
     - serious
     - The search takes the highest model efficiency among the pairs that clear the power floor and an H2 of -40 dBc, near-ties to the longer on-time, in two passes.
     - tests/test_trim_search.py (power floor missed by the best pair in both orders, ties, a missing gate wave); ``amp`` at every corner.
   * - 53
     - rf_in at 40 % duty: a former that clears when rf_in falls gives the lesser of its width and rf_in's high time.
     - blocking
     - rf_in's fall plays no part: the window ends on late_n alone before a 40 % drive falls, and late_n re-arms within a 60 % drive's low time, at every corner. The greatest spread over 40, 50 and 60 % is 0.79 points of the period (ss_hot).
     - ``ontime`` at every corner (ontime_duty_spread); ``amp`` at duties 0.40 and 0.60 at every corner (the duty rows).
   * - 54
     - ss_cold, code 7: a delay element spreading 1.75 times puts code 7 at about 75 % of the period, and the last pulse before a stopped drive rings the cascode past its rating.
     - serious
     - The longest code is 59.0 % at ss_cold; stress with code 7 keeps 2.78 V of 5 V headroom at ss_cold and 2.89 V at ss_hot, where code 7 is longest (66.5 %). The former still spreads 1.40 times, so ff_cold_split's best on-time lies past code 7: ontime_code_interior stays open there with three records.
     - ``ontime`` at ss_cold (ontime_longest); ``stress`` at ss_cold and ss_hot with code 7 (device_voltage_hv_longest_ontime); doc/attempts/ontime_code_interior_1.md to _3.md.
   * - 55
     - Every CI run: 64 pairs of the model and a gate-wave run per code in every bench would break the CI budget.
     - serious
     - Two passes, 16 solves, on the eight gate waves of one ngspice run of the predriver and final inverter; the 64-pair search is ``make pair-search``.
     - tests/test_trim_search.py (two passes find the joint best on synthetic surfaces); .ci/run's wall times.
   * - 57
     - ss_hot with on-time code 6 or 7, which documents without per-corner codes allowed: drain efficiency under 30 %.
     - serious
     - The documents give each corner's codes, rf_in's duty range and the current figures.
     - ``amp`` in CI; ``make ontime-curve``.
