# indoorlinkpa datasheet

indoorlinkpa is a 2.4 GHz class-E power amplifier hard macro on SKY130 for the constant-envelope transmitter of a wearable health patch. It delivers about 8.9 dBm into 50 ohm at 52 % drain efficiency from a 1.8 V supply, draws under 2 uA while disabled, and returns to within 1 dB of full output about 13 ns after its enable rises (21 ns at the slow corners). A small controller, pa_ctrl, holds the shunt trim code and the switch's on-time code and sequences the enable from a transmit request on the 32 MHz reference clock.

## Block diagram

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

| Block | Function |
|---|---|
| pa_ctrl | trim register and wake-up sequencer (SystemVerilog, sky130_fd_sc_hd) |
| pa_predrv | enable gating of the drive, on-time limit of 280 to 490 ps, tapered inverter chain |
| pa_core | final inverter, thin bottom switch under a thick-oxide cascode, 3-bit MIM shunt trim bank (drawn) |
| pa_bias | switched stability resistor and decoupling that set the cascode gate vcas |
| pa_net | choke, series resonator, second-harmonic trap, L-section to 50 ohm (coils of Q = 15) |

The switch's own output capacitance forms the class-E shunt. The load is a class-E load with the second harmonic alone terminated at the drain, centred on 110 + j120 ohm at f0 for this switch.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf_in | input | 2.4 GHz drive at CMOS levels |
| clk | input | 32 MHz reference clock of pa_ctrl |
| rst_n | input | asynchronous active-low reset of pa_ctrl, released on a clock edge |
| tx_en | input | transmit request, synchronous to clk |
| trim_wdata[5:0], trim_we | input | trim write, taken on a clock edge: shunt code in bits 2:0, on-time code in bits 5:3 |
| ready | output | high two clocks (62.5 ns) after the amplifier is enabled |
| rf_out | output | 50 ohm load, DC at 0 V |
| vdd_pa | supply | drain supply through the choke, 1.62 to 1.98 V |
| vdd | supply | driver, bias, trim and logic supply, 1.62 to 1.98 V |
| vss | ground | |

The analog macro alone (pa_top) takes en, trim0 to trim2 and ton0 to ton2 in place of the controller's pins, as the controller's outputs drive them.

## Electrical characteristics

Every figure below is after trim, with the code that the trim search chose at that corner (code 0 at every corner). The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -20 and 85 C, passives high), ff_hot (1.98 V, 85 C, passives low), ff_cold (1.98 V, -20 C, passives high) and ff_cold_split (vdd 1.62 V and vdd_pa 1.98 V, ff, -20 C, passives low). ff_cold and ff_cold_split are corners of the project's own. "Extracted" means pa_core drawn and extracted with Magic (capacitance only) and the other blocks as schematics. Run A is `signoff run signoff/indoorlinkpa.toml` and run D `signoff run signoff/pa_core.toml`, both as CI ran them on a clean clone of commit a764224. The model, net, ctrl, flow and wake benches are part of run A.

| Parameter | Limit | Typical (tt) | Worst | Worst corner | Source | Run |
|---|---|---|---|---|---|---|
| Output power (dBm) | at least 5 | 8.86 | 6.13 | ss_hot | extracted | A |
| Drain efficiency (%) | at least 30 | 52.1 | 40.1 | ss_hot | extracted | A |
| PAE including the driver (%) | at least 20 | 35.8 | 26.6 | ss_hot | extracted | A |
| Second harmonic (dBc) | at most -30 | -47.6 | -43.4 | ff_hot | extracted | A |
| Third harmonic (dBc) | | -37.6 | -34.7 | ff_cold | extracted | A |
| Total DC power (mW) | at most 45 at tt | 21.4 | | | extracted | A |
| Disabled current at 85 C (uA) | at most 5 | 0.146 | 1.64 | ff_hot and ff_cold | extracted | A |
| Enable to within 1 dB, en from pa_ctrl's cells (ns) | at most 50 | 12.9 | 20.8 | ss_hot and ss_cold | extracted and gate netlist | A |
| tx_en to within 1 dB, through pa_ctrl's cells (ns) | | 36.7 | 44.6 | ss_hot and ss_cold | extracted and gate netlist | A |
| Ringing with the drive static (mV) | at most 1 | 0.0043 | 0.0115 | ff_hot | extracted | A |
| Drain efficiency over 8 mismatch samples (%) | at least 30 | 52.0 to 52.8 | | | extracted | A |
| Headroom of the 5 V transistors, MIMs and resistors (V) | at least 0 | | 1.59 | ff_hot at -20 C | extracted | A |
| Headroom of every device (V) | at least 0 | | -0.214 | ff_cold | extracted | A, out of reach |
| Headroom of the core's devices, every code (V) | at least 0 | | -0.065 | ff_hot | extracted | D, out of reach with three records |
| Shunt trim step (fF) | 2.0 to 3.4 | 2.58 | | | extracted | A |
| Output network efficiency at f0 (%) | | 81.3 | 80.3 | MIMs high | schematic | A |
| Model against transistors, drain efficiency (points) | at most 4 | 0.44 | | | model and extracted | A |
| Drain efficiency, model / transistors (%) | | 52.5 / 52.1 | | | model and extracted | A |
| Turn-on drain voltage, model / transistors (V) | | 2.74 / 2.78 | | | model and extracted | A |
| Output power, model / transistors (dBm) | | 8.85 / 8.86 | | | model and extracted | A |
| pa_ctrl testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL in Icarus | A |
| pa_ctrl worst slack, slow / fast with 5 % derate (ns) | at least 0 | 0.39 / 0.099 | | | routed netlist | A |
| pa_ctrl routing violations | 0 | 0 | | | routed layout | A |

The project holds the lower-loss network to goals of its own, tighter than the specification's limits, in run A:

| Goal | Limit | Typical (tt) | Worst | Worst corner |
|---|---|---|---|---|
| Output network efficiency at f0 (%) | at least 79 at tt | 81.3 | | |
| 2f0 rejection of the network, MIMs low (dB) | at least 32 | | 32.9 | ff_hot and ff_cold_split |
| 3f0 rejection of the network (dB) | at least 20 | 21.1 | 20.6 | MIMs high |
| zdrain_norm at 2f0 and 3f0 | 0.7 to 1.9 | 1.04, 1.21 | 0.745 | ss_cold and ss_hot |
| Drain efficiency (%) | at least 52 at tt, 40 at every corner | 52.1 | 40.1 | ss_hot |
| Output power (dBm) | at least 5.8 | 8.86 | 6.13 | ss_hot |
| Second harmonic (dBc) | at most -40 | -47.6 | -43.4 | ff_hot |
| Third harmonic (dBc) | at most -30 | -37.6 | -34.7 | ff_cold |
| Model against transistors (points), stretch | at most 2 at tt | 0.44 | | |

The thin 1.8 V devices are rated at the supply's 1.98 V maximum, so at ff every switching CMOS node overshoots that rating by up to 0.21 V through its drivers' gate-drain coupling. Three attempts are recorded for the macro and three for the core (doc/attempts). The 5 V devices keep at least 1.59 V of headroom, and 1.80 V at ff_cold_split, where vdd_pa at 1.98 V swings the drain highest against the cascode's gate at vdd.

## Area

pa_core covers 3156.7 um² (layout/pa_core.py). Its extraction adds 63.4 fF of wiring to the drain and 70.2 fF to mid. pa_ctrl routes on a 46.1 um square die with 220 instances, of which 18 are flip-flops. The predriver, bias block and network are not drawn.

![pa_core layout](pa_core_layout.png)

## Operation

![drain, gate and output at tt](waves_tt.png)

The waveforms are the last two periods of the amp bench at tt (`make amp` and `make waves-plot`, extracted core).

The switch turns on at 2.78 V on the drain at tt (2.22 V at ss_hot, run A), beyond its class-E limit f_max of 0.93 GHz at tt, so the shunt is discharged through the switch at every turn-on. The model solves the drain and mid together in periodic steady state. It takes the cascode's current against drain, mid and vcas, the bottom switch's against gate and mid, the gate waveform and vcas ripple through the predriver and bias block, the drain's and mid's charges over both node voltages, each code's series resistance and the network's impedance at ten harmonics, all from the block decks at the bench's corner. The model bench measures the same loss terms in the transient, with a sense source between the core's drain and the network (`signoff sim signoff/indoorlinkpa.toml model --corner tt`, extracted core):

| Power at tt (mW) | Model | Transistors |
|---|---|---|
| DC from vdd_pa | 14.54 | 14.76 |
| switch and trim bank, mean v i at the drain | 4.99 (of it 2.25 the shunt dumped at turn-on, 0.42 mid's charge, 0.08 the bank's series resistance) | 5.19 |
| into the network | 9.55 | 9.57 |
| lost in the network | 1.87 | 1.88 |
| output | 7.68 (8.85 dBm) | 7.69 (8.86 dBm) |

![model output power and drain efficiency against supply](model_supply.png)

Output power against supply and the load-pull map are model records from `make model-records` (doc/model_records.md, extracted core). The points are the transistors at each corner's own supply (run A). The model reads 0.4 to 1.8 points above the transistors at every corner (the model bench in run A at tt, `signoff sim signoff/indoorlinkpa.toml model` at the others). Output power rises faster than VDD² with supply, by 2.7 dB from 1.62 to 1.98 V at tt against 1.7 dB, because the supply also drives the switch's gate and the cascode's.

The load-pull map gives the power into the drain's fundamental impedance, so it leaves out the network's own loss, and keeps the design network's impedance at the harmonics. Four loads at rf_out (50, 35, 75 and 30 ohm) move the drain's impedance to the white points, where the model and full transients compare as follows (`make model-records`, extracted core):

| Corner | Load (ohm) | Z at drain (ohm) | Pout model / transistors (dBm) | DE model / transistors (%) | Error (points) |
|---|---|---|---|---|---|
| ss_hot | 50 | 108.8 + j108.9 | 6.24 / 6.13 | 41.6 / 40.1 | 1.6 |
| ss_hot | 35 | 114.1 + j140.1 | 5.87 / 5.80 | 43.0 / 41.7 | 1.4 |
| ss_hot | 75 | 93.7 + j79.4 | 6.05 / 5.89 | 35.7 / 34.2 | 1.5 |
| ss_hot | 30 | 113.5 + j153.7 | 5.58 / 5.53 | 42.4 / 41.1 | 1.3 |
| tt | 50 | 111.1 + j118.7 | 8.85 / 8.86 | 52.5 / 52.1 | 0.4 |
| tt | 35 | 106.3 + j149.5 | 7.96 / 7.98 | 50.4 / 50.0 | 0.3 |
| tt | 75 | 104.9 + j83.2 | 9.46 / 9.44 | 50.5 / 49.9 | 0.6 |
| tt | 30 | 101.8 + j161.0 | 7.51 / 7.53 | 48.6 / 48.3 | 0.3 |

![load-pull map](load_pull.png)

## Output network

pa_net is a 100 nH choke, a series resonator, a parallel trap near 2f0 in series with the load and an L-section from about 110 ohm down to 50 ohm. Every coil is a lumped model with Q = 15 at f0, and every capacitor is a cap_mim_m3_1. The values give the least coil loss at f0 for 110 + j120 ohm at the drain, with the harmonic constraints held with the MIMs low, nominal and high.

| Element | Value | Role |
|---|---|---|
| xchoke | 100 nH | DC feed from vdd_pa |
| xseries | 9.43 nH | series resonator, 7.3 % of the drain's power lost at tt |
| xcap_a0, a1, b0, b1 | 4 × 25.22 um square, 1.29 pF in all | series resonator, two halves in series |
| xtrap_l, xtrap_c | 1.75 nH, 16.17 um square (0.535 pF) | trap, resonant at 5.21 GHz (4.91 GHz with the MIMs high) |
| xarm_l, xarm_c | 3.01 nH, 13.70 um square (0.386 pF) | shunt arm, series resonant near 4.7 GHz |
| xout | 3.73 nH | series arm of the L-section |
| xbleed | res_high_po, 100 um | DC path of the series resonator's middle node |

The net bench drives the drain of pa_net alone with rf_out into 50 ohm and vdd_pa at AC ground (`signoff sim signoff/indoorlinkpa.toml net`, schematic). zdrain_norm is the drain's impedance with the switch's 326 fF shunt in parallel, times n ω0 of that shunt. The rejection is the transfer from the drain to the load at n f0 below that at f0. The ss corners and ff_cold set the MIMs high, ff_hot and ff_cold_split set them low.

| Corner | Efficiency at f0 (%) | Z at the drain (ohm) | zdrain_norm 2f0, 3f0 | Rejection 2f0, 3f0 (dB) |
|---|---|---|---|---|
| tt | 81.3 | 111.1 + j118.7 | 1.04, 1.21 | 35.7, 21.1 |
| ss_cold, ss_hot | 80.3 | 108.8 + j108.9 | 0.745, 1.20 | 31.6, 20.6 |
| ff_hot, ff_cold_split | 81.7 | 109.0 + j125.6 | 1.20, 1.23 | 32.9, 21.9 |
| ff_cold | 80.3 | 108.8 + j109.0 | 0.747, 1.20 | 31.6, 20.6 |

At tt the coils take 18.7 % of the power into the network: the series coil 7.3 %, the output coil 6.1 %, the trap's coil 2.3 %, the arm's coil 1.9 % and the choke 1.1 % (`make network-design`, model/netdesign.py, which agrees with the net bench within 0.02 dB and 0.05 ohm). `make touchstone` writes the network's two-port, port 1 the drain and port 2 rf_out, from 0.5 to 12 GHz into build/pa_net_tt.s2p.

![drain impedance at f0, 2f0 and 3f0](network_smith.png)

The design point comes from a joint map: the least-loss network's efficiency at each drain impedance (model/netdesign.py) times the model's drain efficiency there with a lossless network (the load-pull record), at tt with the MIMs nominal and at ss_hot with them high. The map peaks at 100 + j120 ohm at tt (52.8 % against 52.6 % at the design point) and at 120 + j140 ohm at ss_hot (43.5 % against 42.7 %) (`make joint-map`, model on the extracted core's block decks).

![joint map at tt](joint_map_tt.png) ![joint map at ss_hot](joint_map_ss_hot.png)

## Trim

The bank has three binary bits of two series MIM units each, switched to ground by two stacked nfet_g5v0d10v5. The search scores all eight codes with the model and runs only the best, the lower code on a tie. The table gives the drain's large-signal capacitance and the model's drain efficiency of each code on the lower-loss network (`make model-records`, extracted core, each corner at its own supply).

| Code | tt | ss_cold | ss_hot | ff_hot | ff_cold | ff_cold_split |
|---|---|---|---|---|---|---|
| 0 | 325.7 fF, 52.5 % * | 313.1 fF, 44.7 % * | 327.5 fF, 41.6 % * | 335.2 fF, 54.2 % * | 330.4 fF, 54.5 % * | 292.1 fF, 58.8 % * |
| 1 | 327.5 fF, 52.2 % | 315.3 fF, 44.5 % | 329.5 fF, 41.5 % | 336.7 fF, 53.9 % | 332.8 fF, 54.1 % | 293.6 fF, 58.5 % |
| 2 | 330.7 fF, 51.8 % | 319.0 fF, 44.3 % | 333.0 fF, 41.3 % | 339.4 fF, 53.5 % | 336.8 fF, 53.6 % | 296.3 fF, 58.2 % |
| 3 | 332.5 fF, 51.5 % | 321.2 fF, 44.1 % | 335.1 fF, 41.2 % | 340.8 fF, 53.2 % | 339.2 fF, 53.2 % | 297.8 fF, 58.0 % |
| 4 | 336.9 fF, 51.0 % | 326.3 fF, 43.8 % | 339.9 fF, 41.0 % | 344.5 fF, 52.7 % | 344.5 fF, 52.6 % | 301.5 fF, 57.6 % |
| 5 | 338.8 fF, 50.7 % | 328.5 fF, 43.6 % | 341.9 fF, 40.9 % | 346.0 fF, 52.4 % | 346.9 fF, 52.2 % | 303.1 fF, 57.3 % |
| 6 | 341.9 fF, 50.3 % | 332.2 fF, 43.4 % | 345.4 fF, 40.7 % | 348.7 fF, 52.1 % | 350.8 fF, 51.7 % | 305.7 fF, 57.0 % |
| 7 | 343.7 fF, 50.1 % | 334.3 fF, 43.2 % | 347.4 fF, 40.6 % | 350.1 fF, 51.8 % | 353.2 fF, 51.4 % | 307.2 fF, 56.8 % |
| no bank | 53.9 % | 44.9 % | 41.5 % | 55.8 % | 55.8 % | 59.7 % |

The search chose code 0 at every corner. The switch's own capacitance already exceeds the class-E shunt for this load, so each added femtofarad raises the turn-on voltage and costs efficiency. The bank's 22.9 fF at code 0 (`make trim-unit` at tt) and its series resistance cost the model 1.3 points at tt, 1.7 at ff_hot, 1.3 at ff_cold, 0.9 at ff_cold_split and 0.2 at ss_cold, and nothing at ss_hot (row no bank). The bank is kept because a drawn switch whose capacitance comes out low, or a load that wants more shunt, then still has a code that adds it.

![model drain efficiency against trim code](model_trim_codes.png)

## Control and wake-up

pa_ctrl registers tx_en into pa_en, the analog enable. A trim write carries the shunt code and the on-time code in one word. It goes to a pending register and reaches trim[2:0] and ton[2:0] together, only on a clock edge where pa_en and tx_en are both low, so neither code changes under a packet or at the edge that enables it. ready rises two clocks after pa_en and falls with it. Reset clears pa_en and ready and sets both codes to 0, and its release passes through a two-flop synchroniser, so the outputs respond from the third clock edge after rst_n rises.

| Field | trim_wdata bits | Output | Reset | Takes effect |
|---|---|---|---|---|
| shunt code, 0 the least capacitance | 2:0 | trim[2:0] | 0 | first edge with pa_en and tx_en low, after the edge that takes the write |
| on-time code, 0 the shortest on-time | 5:3 | ton[2:0] | 0 | with the shunt code |

| Register | Width | Reset | Written by |
|---|---|---|---|
| trim_pending | 6 | 0 | trim_we with trim_wdata |
| trim, ton | 3, 3 | 0, 0 | trim_pending, while idle |
| pa_en | 1 | 0 | tx_en, every edge |
| count, ready | 2, 1 | 0, 0 | the wake-up sequencer |

```
clk        _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_
rst_n      ___|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
trim_we    _________|‾‾‾|_____________________
trim[2:0]  ==0==============X==code===========
ton[2:0]   ==0==============X==code===========
tx_en      _____________________|‾‾‾‾‾‾‾‾‾‾‾‾‾
pa_en, en  _________________________|‾‾‾‾‾‾‾‾‾
vcas       ________________________/‾‾‾‾‾‾‾‾‾  (rises through 1.25 kohm, 96 % in 24 ns at ss_hot)
rf_out     ~~~~~~~~~~~~~~~~~~~~~~~~~<|||||||||  (within 1 dB 12.9 ns after en at tt, 20.8 ns at ss_hot)
ready      _________________________________|‾  (two clocks, 62.5 ns, after pa_en)
```

The wake bench synthesises pa_ctrl to sky130_fd_sc_hd (40 cells), resets it, writes the searched code at the second clock edge after reset, and raises tx_en, so that pa_en rises at the fourth. The wake-up row is measured from en's rise to the output's last entry into 1 dB of its final value. From tx_en it adds almost a clock (36.7 ns at tt, 44.6 ns at ss_hot). ready rises two clocks after pa_en, 62.5 ns, about 42 ns after the slowest wake-up; its timing is checked by the ctrl bench. The pa_ctrl ports' timing is closed through the kit's stock OpenROAD flow (flow/run.py) at the kit's slow and fast Liberty views, hot and cold.

## Planted faults

Each fault is a patch in tests/faults that the sign-off tool applies to a copy of the project, and it must turn a passing check into a failing one.

| Fault | Slip | Caught by |
|---|---|---|
| former_enable_to_vdd | the pulse former's enable tied high, so its window clears the timer with a running drive while the macro is disabled | disabled_current (off bench) |
| driver_drains_short_of_gate | the final inverter's drains drawn short of the gate line | LVS of pa_core |
| trim_unit_undersized | every trim unit MIM drawn and netlisted at 1.48 um a side instead of 2.09 um, half the area; the step falls from 2.58 to 1.09 fF (cdrain at code 0 falls from 325.6 to 318.3 fF at tt) | trim_step (amp bench) |
| trim_follows_writes | the trim register follows writes at once while pa_en is high | logic_bench (ctrl bench, 27329 failures) |

## Not run

- The crossings of `make crossings` ran amp, net, off, wake, osc and stress once each on the extracted core, outside CI (doc/crossings.md).
- The noise of the amplifier, which a constant-envelope transmitter at this power does not need.
- A CI run on fewer than 8 cores.
