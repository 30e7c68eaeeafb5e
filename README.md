# indoorlinkpa

indoorlinkpa is a 2.4 GHz class-E power amplifier hard macro on SKY130 for the constant-envelope transmitter of a wearable health patch. At typical it delivers 8.9 dBm into 50 ohm at 52.1 % drain efficiency, it draws under 2 uA when disabled, and it is back within 1 dB of full output 13 ns after enable (21 ns at the slow corners). A small controller, pa_ctrl, holds the trim code and raises the enable from a transmit request on the 32 MHz reference clock. doc/datasheet.md is the reference manual.

A tapered inverter chain switches a cascoded switch (a thin nfet_01v8 below a common-gate nfet_g5v0d10v5 whose gate, vcas, is held at the supply). The switch drives a lumped class-E load whose second harmonic alone is terminated at the drain: a choke, a series resonator, a trap in series with the load and an L-section from about 110 ohm down to 50 ohm, centred on 110 + j120 ohm at the drain for the least coil loss and passing 81 % of the drain's power to the load. The switch's own output capacitance is the class-E shunt, and a 3-bit MIM bank trims it. Each bank bit switches its MIMs to ground through two stacked nfet_g5v0d10v5, the upper gate at the supply, and an off bit's plate is biased at the supply from the bit's complement. The trim code of each corner is chosen by a trim search that scores every code with the model, from block simulations of the core and the network at that corner.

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

The figures below come from `signoff run signoff/indoorlinkpa.toml` and `signoff run signoff/pa_core.toml`, as `make test` ran them in CI on a clean clone of commit a764224, with pa_core drawn by layout/pa_core.py and extracted by Magic (capacitance only) and the other blocks as schematics. Each corner's trim code is chosen by the trim search, and it is code 0 at every corner. ff_cold (ff, 1.98 V, -20 C, MIMs high) and ff_cold_split (ff, vdd 1.62 V, vdd_pa 1.98 V, -20 C, MIMs low) are corners of the project's own. The rows below the specification's are the project's goals for the lower-loss network.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | ff_cold_split | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Output power (dBm) | at least 5 | 8.86 | 7.10 | 6.13 | 9.74 | 10.41 | 9.48 | extracted core | met |
| Drain efficiency (%) | at least 30 | 52.1 | 43.4 | 40.1 | 53.7 | 53.7 | 57.0 | extracted core | met |
| PAE including the driver (%) | at least 20 | 35.8 | 30.5 | 26.6 | 35.8 | 38.2 | 42.5 | extracted core | met |
| Second harmonic (dBc) | at most -30 | -47.6 | -48.0 | -52.2 | -43.4 | -45.3 | -44.6 | extracted core | met |
| Total DC power (mW) | at most 45 at tt | 21.4 | | | | | | extracted core | met |
| Disabled current at 85 C (uA) | at most 5 | 0.146 | 0.016 | 0.016 | 1.64 | 1.64 | 0.804 | extracted core | met |
| Enable to within 1 dB, en from pa_ctrl's cells (ns) | at most 50 | 12.9 | 20.8 | 20.8 | 8.8 | 12.5 | 11.7 | extracted core | met |
| Ringing with static drive (mV) | at most 1 | 0.0043 | 0.0002 | 0.0005 | 0.0115 | 0.0036 | 0.0071 | extracted core | met |
| Drain efficiency over mismatch, 8 samples (%) | at least 30 | 52.0 to 52.8 | | | | | | extracted core | met |
| Least device headroom, all devices (V) | at least 0 | | | | -0.208 | -0.214 | | extracted core | out of reach, pending |
| Least headroom of the 5 V transistors, MIMs and resistors (V) | at least 0 | | | | 1.90 (1.59 at -20 C) | 2.28 | 1.80 | extracted core | met |
| The same over mismatch, 8 samples (V) | at least 0 | | | | 1.90 to 1.93 | | 1.80 to 1.82 | extracted core | met |
| Least headroom of the core's devices, every code (V) | at least 0 | | | | -0.065 | | | extracted core | out of reach, pending |
| Least headroom of the core's 5 V devices, every code (V) | at least 0 | | | | 1.17 | | | extracted core | met |
| Shunt trim step, code 0 to 7 (fF) | 2.0 to 3.4 | 2.58 | | | | | | extracted core | met |
| Model against transistors, drain efficiency (points) | at most 4 | 0.44 | | | | | | model and extracted core | met |
| pa_ctrl testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | | | RTL in Icarus | met |
| pa_ctrl worst slack, slow and fast views with 5 % derate (ns) | at least 0 | 0.39, 0.099 | | | | | | routed netlist | met |
| pa_ctrl routing violations | 0 | 0 | | | | | | routed layout | met |
| Output network efficiency at f0 (%) | at least 79 at tt | 81.3 | 80.3 | 80.3 | 81.7 | 80.3 | 81.7 | schematic network | met |
| 2f0 rejection of the network, MIMs low (dB) | at least 32 | | | | 32.9 | | 32.9 | schematic network | met |
| 3f0 rejection of the network (dB) | at least 20 | 21.1 | 20.6 | 20.6 | 21.9 | 20.6 | 21.9 | schematic network | met |
| zdrain_norm at 2f0 | 0.7 to 1.9 | 1.04 | 0.745 | 0.745 | 1.20 | 0.747 | 1.20 | schematic network | met |
| zdrain_norm at 3f0 | 0.7 to 1.9 | 1.21 | 1.20 | 1.20 | 1.23 | 1.20 | 1.23 | schematic network | met |
| Drain efficiency goal (%) | at least 52 at tt, 40 elsewhere | 52.1 | 43.4 | 40.1 | 53.7 | 53.7 | 57.0 | extracted core | met |
| Output power goal (dBm) | at least 5.8 | 8.86 | 7.10 | 6.13 | 9.74 | 10.41 | 9.48 | extracted core | met |
| Second harmonic goal (dBc) | at most -40 | -47.6 | -48.0 | -52.2 | -43.4 | -45.3 | -44.6 | extracted core | met |
| Third harmonic (dBc) | at most -30 | -37.6 | -35.1 | -35.0 | -41.0 | -34.7 | -38.7 | extracted core | met |
| Model against transistors, stretch (points) | at most 2 at tt | 0.44 | | | | | | model and extracted core | met |

The core is DRC clean in the kit's KLayout deck and in Magic's full rules, matches its schematic in LVS, and covers 3157 um². Its extraction adds 63.4 fF of wiring to the drain and 70.2 fF to mid.

The model (model/classe.py) solves the drain and mid in periodic steady state from the block decks of each corner. At tt it is within 0.44 points of the transistors' drain efficiency, and within 1.8 points at every corner. `make model-records` gives its output power and efficiency against supply at every corner and a load-pull map checked by full transients (doc/model_records.md). The all-device voltage rows are set by the thin devices, which sit at their 1.98 V rating at rest at 1.98 V, so any switching overshoot misses it. Three attempts for the whole macro and three for the core are recorded in doc/attempts, and these rows stay in signoff/pending.

## Ports

The analog macro, pa_top:

| Port | Direction | Description |
|---|---|---|
| rf_in | input | 2.4 GHz drive at CMOS levels |
| en | input | high runs the amplifier; low holds the bottom switch on and pulls vcas to 0 |
| trim0, trim1, trim2 | input | shunt trim code, trim2 is the most significant bit |
| rf_out | output | 50 ohm load, DC at 0 V |
| vdd_pa | supply | drain supply through the choke |
| vdd | supply | driver, bias, trim and logic supply |
| vss | ground | |

pa_ctrl, whose pa_en and trim[2:0] drive en and trim0 to trim2:

| Port | Direction | Description |
|---|---|---|
| clk | input | 32 MHz reference clock |
| rst_n | input | asynchronous active-low reset, released on a clock edge |
| tx_en | input | transmit request, synchronous to clk |
| trim_wdata[2:0], trim_we | input | trim code write; the code reaches trim[2:0] only while pa_en and tx_en are low |
| pa_en | output | tx_en registered, the analog enable |
| trim[2:0] | output | active trim code, 0 after reset |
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
