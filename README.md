# indoorlinkpa

indoorlinkpa is a 2.4 GHz class-E power amplifier hard macro on SKY130 for the constant-envelope transmitter of a wearable health patch. At typical it delivers 8.1 dBm into 50 ohm at 55.9 % drain efficiency, it draws under 2 uA when disabled, and it is back within 1 dB of full output 12 ns after enable (20 ns at the slow corners). A small controller, pa_ctrl, holds the shunt code and the on-time code and raises the enable from a transmit request on the 32 MHz reference clock. doc/datasheet.md is the reference manual.

The predriver forms the switch's on-time from rf_in's rising edge, its width set by a 3-bit on-time code, and a tapered inverter chain switches a cascoded switch (a thin nfet_01v8 below a common-gate nfet_g5v0d10v5 whose gate, vcas, is held at the supply). The switch drives a lumped class-E load whose second harmonic alone is terminated at the drain: a choke, a series resonator, a trap in series with the load and an L-section from about 110 ohm down to 50 ohm, centred on 110 + j120 ohm at the drain for the least coil loss and passing 81 % of the drain's power to the load. The switch's own output capacitance is the class-E shunt, and a 3-bit MIM bank trims it. Each bank bit switches its MIMs to ground through two stacked nfet_g5v0d10v5, the upper gate at the supply, and an off bit's plate is biased at the supply from the bit's complement. The on-time code and the shunt code of each corner are chosen by a trim search that scores the on-time codes and then the shunt codes with the model, from block simulations of the predriver, the core and the network at that corner.

```
                 vdd                                      vdd_pa
                  |                                         |
 rf_in ------[pa_predrv]--drv--[pa_core]--drain--[pa_net]---+---- rf_out (50 ohm)
                  |                |   |    |
 clk      +--------+  en      trim[2:0] |   vcas
 rst_n -->|        |---------+----------+    |
 tx_en -->|pa_ctrl |--trim---+     +----[pa_bias]
 trim_* ->|        |--ready-->
          +--------+
```

| Block | File | Contents |
|---|---|---|
| pa_ctrl | rtl/pa_ctrl.sv; flow/ | trim register and wake-up sequencer, placed and routed on sky130_fd_sc_hd |
| pa_predrv | spice/pa_predrv.spice | enable gating, the switch's on-time formed from rf_in's rising edge with a 3-bit code, tapered inverter chain |
| pa_core | spice/pa_core.spice, pa_drvout.spice, pa_switch.spice, pa_trim.spice; layout/pa_core.py | final inverter, bottom switch and cascode, 3-bit shunt trim bank; drawn and extracted |
| pa_bias | spice/pa_bias.spice | switched stability resistor and decoupling that set vcas |
| pa_net | spice/pa_net.spice, spice/coil.spice | choke, series resonator, trap, L-section; lumped coils with Q = 15 |
| pa_top | spice/pa_top.spice | the analog macro |

## Results

The figures below come from `signoff run signoff/indoorlinkpa.toml` and `signoff run signoff/pa_core.toml`, as `make test` ran them in CI on a clean clone of commit 9e1e01a, with pa_core drawn by layout/pa_core.py and extracted by Magic (capacitance only) and the other blocks as schematics. Each corner's codes are chosen by the trim search: shunt code 0 at every corner, and on-time code 3 at tt, 1 at ss_cold, 1 at ss_hot, 6 at ff_hot, 1 at ff_cold and 7 at ff_cold_split. ff_cold (ff, 1.98 V, -20 C, MIMs high) and ff_cold_split (ff, vdd 1.62 V, vdd_pa 1.98 V, -20 C, MIMs low) are corners of the project's own. The rows below the specification's are the project's goals for the lower-loss network.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | ff_cold_split | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Output power (dBm) | at least 5 | 8.08 | 6.25 | 5.91 | 9.09 | 9.24 | 8.97 | extracted core | met |
| Drain efficiency (%) | at least 30 | 55.9 | 51.4 | 43.3 | 56.0 | 59.5 | 58.8 | extracted core | met |
| PAE including the driver (%) | at least 20 | 33.7 | 30.4 | 26.0 | 33.2 | 35.9 | 40.5 | extracted core | met |
| Second harmonic (dBc) | at most -30 | -50.7 | -47.9 | -53.1 | -46.5 | -47.9 | -45.4 | extracted core | met |
| Total DC power (mW) | at most 45 at tt | 19.0 | | | | | | extracted core | met |
| Disabled current at 85 C (uA) | at most 5 | 0.172 | 0.020 | 0.020 | 1.88 | 1.88 | 0.926 | extracted core | met |
| Enable to within 1 dB, en from pa_ctrl's cells (ns) | at most 50 | 12.1 | 19.6 | 20.4 | 8.3 | 11.7 | 11.3 | extracted core | met |
| Ringing with static drive (mV) | at most 1 | 0.0021 | 0.0002 | 0.0004 | 0.0066 | 0.0018 | 0.0035 | extracted core | met |
| Drain efficiency over mismatch, 8 samples (%) | at least 30 | 55.2 to 55.9 | | | | | | extracted core | met |
| Least device headroom, all devices (V) | at least 0 | | | | -0.280 (pa_predrv xn1) | -0.243 (pa_predrv xnw) | | extracted core | out of reach, pending |
| Least headroom of the 5 V transistors, MIMs and resistors (V) | at least 0 | | | | 2.16 (1.92 at -20 C) | 2.29 | 1.89 | extracted core | met |
| The same over mismatch, 8 samples (V) | at least 0 | | | | 2.07 to 2.19 | | 1.86 to 1.93 | extracted core | met |
| The same with the longest on-time code (V) | at least 0 | | 2.78 | 2.89 | | | | extracted core | met |
| Least headroom of the core's devices, every code (V) | at least 0 | | | | -0.065 | | | extracted core | out of reach, pending |
| Least headroom of the core's 5 V devices, every code (V) | at least 0 | | | | 1.27 | | | extracted core | met |
| Shunt trim step, code 0 to 7 (fF) | 2.0 to 3.4 | 2.58 | | | | | | extracted core | met |
| Model against transistors, drain efficiency (points) | at most 4 | 0.16 | | | | | | model and extracted core | met |
| pa_ctrl testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | | | RTL in Icarus | met |
| pa_ctrl worst slack, slow and fast views with 5 % derate (ns) | at least 0 | 0.39, 0.126 | | | | | | routed netlist | met |
| pa_ctrl routing violations | 0 | 0 | | | | | | routed layout | met |
| Output network efficiency at f0 (%) | at least 79 at tt | 81.3 | 80.3 | 80.3 | 81.7 | 80.3 | 81.7 | schematic network | met |
| 2f0 rejection of the network, MIMs low (dB) | at least 32 | | | | 32.9 | | 32.9 | schematic network | met |
| 3f0 rejection of the network (dB) | at least 20 | 21.1 | 20.6 | 20.6 | 21.9 | 20.6 | 21.9 | schematic network | met |
| zdrain_norm at 2f0 | 0.7 to 1.9 | 1.04 | 0.745 | 0.745 | 1.20 | 0.747 | 1.20 | schematic network | met |
| zdrain_norm at 3f0 | 0.7 to 1.9 | 1.21 | 1.20 | 1.20 | 1.23 | 1.20 | 1.23 | schematic network | met |
| Drain efficiency goal (%) | at least 52 at tt, 40 elsewhere | 55.9 | 51.4 | 43.3 | 56.0 | 59.5 | 58.8 | extracted core | met |
| Drain efficiency with the on-time searched (%) | at least 54 at tt, 42 elsewhere | 55.9 | 51.4 | 43.3 | 56.0 | 59.5 | 58.8 | extracted core | met |
| Output power goal (dBm) | at least 5.8 | 8.08 | 6.25 | 5.91 | 9.09 | 9.24 | 8.97 | extracted core | met |
| Second harmonic goal (dBc) | at most -40 | -50.7 | -47.9 | -53.1 | -46.5 | -47.9 | -45.4 | extracted core | met |
| Third harmonic (dBc) | at most -30 | -37.3 | -39.6 | -36.0 | -38.6 | -38.0 | -38.1 | extracted core | met |
| Model against transistors, stretch (points) | at most 2 at tt | 0.16 | | | | | | model and extracted core | met |
| Output power, rf_in duty 40 and 60 %, the lesser (dBm) | at least 5; goal 5.8 | 8.07 | 6.22 | 5.89 | 9.08 | 9.24 | 8.97 | extracted core | met |
| Drain efficiency, rf_in duty 40 and 60 %, the lesser (%) | at least 30; goal 40 | 55.9 | 51.4 | 43.1 | 56.0 | 59.5 | 58.8 | extracted core | met |
| PAE, rf_in duty 40 and 60 %, the lesser (%) | at least 20 | 33.7 | 30.4 | 26.0 | 33.2 | 35.9 | 40.5 | extracted core | met |
| Second harmonic, rf_in duty 40 and 60 %, the greater (dBc) | at most -30 | -50.7 | -47.8 | -52.9 | -46.4 | -47.9 | -45.4 | extracted core | met |
| Formed on-time, codes 0 to 7 (% of the period) | | 31.9 to 49.7 | 36.4 to 59.0 | 42.3 to 66.5 | 26.8 to 42.1 | 31.2 to 50.4 | 26.1 to 42.5 | extracted core | no limit |
| Longest on-time over rf_in duty 40 to 60 % (% of the period) | at most 60 at ss_cold | | 59.0 | | | | | extracted core | met |
| On-time spread over rf_in duty 40 to 60 % (points of the period) | at most 1 | 0.35 | 0.36 | 0.79 | 0.12 | 0.06 | 0.36 | extracted core | met |
| On-time code chosen by the search | 1 to 6 | 3 | 1 | 1 | 6 | 1 | 7 | model and extracted core | missed at ff_cold_split, pending |

The core is DRC clean in the kit's KLayout deck and in Magic's full rules, matches its schematic in LVS, and covers 3157 um². Its extraction in that run adds 63.4 fF of wiring to the drain and 70.2 fF to mid.

The model (model/classe.py) solves the drain and mid in periodic steady state from the block decks of each corner. At tt it is within 0.16 points of the transistors' drain efficiency, and the amp bench's search reads 0.2 to 1.8 points above them at every corner. The all-device voltage rows are set by the thin devices, which sit at their 1.98 V rating at rest at 1.98 V, so any switching overshoot misses it: the worst is the drain-to-source voltage of pa_predrv's series nfet xn1 in the first NAND stage, 2.26 V at ff_hot, and of the window stage's series nfet xnw, 2.22 V at ff_cold. Three attempts for the whole macro and three for the core are recorded in doc/attempts, and these rows stay in signoff/pending.

## Ports

The analog macro, pa_top:

| Port | Direction | Description |
|---|---|---|
| rf_in | input | 2.4 GHz drive, duty 40 to 60 % at the pin, vss to vdd |
| en | input | high runs the amplifier; low holds the bottom switch on and pulls vcas to 0 |
| trim0, trim1, trim2 | input | shunt trim code, trim2 is the most significant bit |
| ton0, ton1, ton2 | input | on-time code, ton2 is the most significant bit, 0 the shortest on-time |
| rf_out | output | 50 ohm load, DC at 0 V |
| vdd_pa | supply | drain supply through the choke |
| vdd | supply | driver, bias, trim and logic supply |
| vss | ground | |

A longer high time at rf_in shortens the formed pulse, and at the slow corners it can stop the switch.

pa_ctrl, whose pa_en, trim[2:0] and ton[2:0] drive en, trim0 to trim2 and ton0 to ton2:

| Port | Direction | Description |
|---|---|---|
| clk | input | 32 MHz reference clock |
| rst_n | input | asynchronous active-low reset, released on a clock edge |
| tx_en | input | transmit request, synchronous to clk |
| trim_wdata[5:0], trim_we | input | codes write, shunt code in bits 2:0 and on-time code in bits 5:3; the codes reach trim[2:0] and ton[2:0] only while pa_en and tx_en are low |
| pa_en | output | tx_en registered, the analog enable |
| trim[2:0] | output | active shunt code, 0 after reset |
| ton[2:0] | output | active on-time code, 0 after reset |
| ready | output | high two clocks (62.5 ns) after pa_en, low with it |

## Use

Set-up on a fresh machine, which must already have ngspice 45, Magic, Netgen, KLayout, Yosys, OpenROAD with ORFS in FLOW_HOME, the SKY130 kit under PDK_ROOT and `signoff` (the Python packages come from requirements.txt, scikit-rf among them):

    apt-get update && apt-get install -y make iverilog
    make setup

Run the amplifier at the typical corner and print its figures:

    make amp

Run the tests (pytest, the core's layout, then `signoff run` on every configuration in signoff/, then the pending list):

    make test

Outside CI, `make layout` builds build/gds/pa_core.gds from layout/pa_core.py and `make layout-plot` draws doc/pa_core_layout.png from it. `make flow` runs pa_ctrl through the kit's stock OpenROAD flow into build/flow. `make model-records` writes doc/model_records.md and the model's plots, and `make waves-plot` draws doc/waves_tt.png from the last `make amp`. `make crossings` runs every bench once at the crossings of process, supply, temperature and passives that the configuration's corners leave out and writes doc/crossings.md, and `make trim-unit` measures the bank alone against the whole core at tt, ss_hot and ff_hot. `make touchstone` writes the output network's two-port into build/ with scikit-rf, `make network-plot` draws its drain impedance on a Smith chart, `make network-design` prints the least-loss element values and the loss split of model/netdesign.py, and `make joint-map` draws the joint map of network and drain efficiency.

`signoff` is the sign-off tool that this project needs. Only SIGNOFF PASS, its last line, is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file |
| layout/ | the core's drawing script (klayout.db) |
| rtl/ | pa_ctrl (SystemVerilog) |
| flow/ | pa_ctrl's OpenROAD flow script, its configuration, constraints and timing script |
| bench/ | the off and net decks, the block decks of the trim search, the command benches amp, wake, osc, stress, model, ctrl, flow and core_stress, pa_ctrl's testbench, the network's two-port writer, and the configuration of the runs outside CI |
| model/ | the model of the switch node, the trim search, the output network's design calculation |
| simulation/ | the ngspice runner, the netlist reader, waveforms, measurements, device headroom, the gate-netlist converter |
| signoff/ | the models configuration (every whole-circuit row) and the drawn core's (DRC, LVS, extraction, core_stress), copies of the locked limits, pending list |
| tests/ | pytest; tests/cases holds inputs written here, tests/faults the planted faults' patches |
| doc/ | datasheet, design review, design notes, the three attempts' records of each out-of-reach row, the crossings, the model records, plots and their scripts |
