# indoorlinkpa datasheet

indoorlinkpa is a 2.4 GHz class-E power amplifier hard macro on SKY130 for the constant-envelope transmitter of a wearable health patch. It delivers about 8.6 dBm into 50 ohm at 48 % drain efficiency from a 1.8 V supply, draws under 2 uA while disabled, and returns to within 1 dB of full output about 14 ns after its enable rises (21 ns at the slow corners). A small controller, pa_ctrl, holds the shunt trim code and sequences the enable from a transmit request on the 32 MHz reference clock.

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
| trim_wdata[2:0], trim_we | input | trim code write, taken on a clock edge |
| ready | output | high two clocks (62.5 ns) after the amplifier is enabled |
| rf_out | output | 50 ohm load, DC at 0 V |
| vdd_pa | supply | drain supply through the choke, 1.62 to 1.98 V |
| vdd | supply | driver, bias, trim and logic supply, 1.62 to 1.98 V |
| vss | ground | |

The analog macro alone (pa_top) takes en and trim0 to trim2 in place of the controller's pins, as the controller's outputs drive them.

## Electrical characteristics

Every figure below is after trim, with the code that the trim search chose at that corner (code 0 at every corner). The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -20 and 85 C, passives high), ff_hot (1.98 V, 85 C, passives low) and ff_cold (1.98 V, -20 C, passives high). "Extracted" means pa_core drawn and extracted with Magic (capacitance only) and the other blocks as schematics. Run A is `signoff run signoff/indoorlinkpa.toml` and run D `signoff run signoff/pa_core.toml`, both as CI ran them on a clean clone of commit f3ef58c. The model, ctrl, flow and wake benches are part of run A.

| Parameter | Limit | Typical (tt) | Worst | Worst corner | Source | Run |
|---|---|---|---|---|---|---|
| Output power (dBm) | at least 5 | 8.59 | 5.63 | ss_hot | extracted | A |
| Drain efficiency (%) | at least 30 | 48.4 | 37.3 | ss_hot | extracted | A |
| PAE including the driver (%) | at least 20 | 33.4 | 24.4 | ss_hot | extracted | A |
| Second harmonic (dBc) | at most -30 | -60.1 | -46.5 | ff_hot | extracted | A |
| Total DC power (mW) | at most 45 at tt | 21.6 | | | extracted | A |
| Disabled current at 85 C (uA) | at most 5 | 0.146 | 1.64 | ff_hot | extracted | A |
| Enable to within 1 dB, en from pa_ctrl's cells (ns) | at most 50 | 13.8 | 20.8 | ss_hot and ss_cold | extracted and gate netlist | A |
| tx_en to within 1 dB, through pa_ctrl's cells (ns) | | 37.5 | 45.0 | ss_hot | extracted and gate netlist | A |
| Ringing with the drive static (mV) | at most 1 | 0.033 | 0.084 | ff_hot | extracted | A |
| Drain efficiency over 8 mismatch samples (%) | at least 30 | 48.3 to 49.0 | | | extracted | A |
| Headroom of the 5 V transistors, MIMs and resistors (V) | at least 0 | | 1.05 | ff_hot at -20 C | extracted | A |
| Headroom of every device (V) | at least 0 | | -0.214 | ff_cold | extracted | A, out of reach |
| Headroom of the core's devices, every code (V) | at least 0 | | -0.065 | ff_hot | extracted | D, pending with three records |
| Shunt trim step (fF) | 2.0 to 3.4 | 2.58 | | | extracted | A |
| Model against transistors, drain efficiency (points) | at most 4 | 3.3 | | | model and extracted | A |
| Drain efficiency, model / transistors (%) | | 45.1 / 48.4 | | | model and extracted | A |
| Turn-on drain voltage, model / transistors (V) | | 2.56 / 2.50 | | | model and extracted | A |
| Output power, model / transistors (dBm) | | 8.40 / 8.59 | | | model and extracted | A |
| pa_ctrl testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL in Icarus | A |
| pa_ctrl worst slack, slow / fast with 5 % derate (ns) | at least 0 | 0.39 / 0.099 | | | routed netlist | A |
| pa_ctrl routing violations | 0 | 0 | | | routed layout | A |

The thin 1.8 V devices are rated at the supply's 1.98 V maximum, so at ff every switching CMOS node overshoots that rating by up to 0.21 V through its drivers' gate-drain coupling. Three attempts are recorded for the macro and three for the core (doc/attempts). The 5 V devices keep at least 1.05 V of headroom.

## Area

pa_core covers 3156.7 um² (layout/pa_core.py). Its extraction adds 63.4 fF of wiring to the drain and 70.2 fF to mid. pa_ctrl routes on a 37.8 um square die with 156 instances, of which 12 are flip-flops. The predriver, bias block and network are not drawn.

![pa_core layout](pa_core_layout.png)

## Operation

![drain, gate and output at tt](waves_tt.png)

The switch turns on at 2.78 V on the drain at tt (2.22 V at ss_hot), beyond its class-E limit f_max of 0.93 GHz at tt, so the shunt is discharged through the switch at every turn-on. The model solves the drain and mid together in periodic steady state. It takes the cascode's current against drain, mid and vcas, the bottom switch's against gate and mid, the gate waveform and vcas ripple through the predriver and bias block, the drain's and mid's charges over both node voltages, each code's series resistance and the network's impedance at ten harmonics, all from the block decks at the bench's corner. The model bench measures the same loss terms in the transient, with a sense source between the core's drain and the network (`signoff sim signoff/indoorlinkpa.toml model --corner tt`, extracted core):

| Power at tt (mW) | Model | Transistors |
|---|---|---|
| DC from vdd_pa | 14.54 | 14.76 |
| switch and trim bank, mean v i at the drain | 4.99 (of it 2.25 the shunt dumped at turn-on, 0.42 mid's charge, 0.08 the bank's series resistance) | 5.19 |
| into the network | 9.55 | 9.57 |
| lost in the network | 1.87 | 1.88 |
| output | 7.68 (8.85 dBm) | 7.69 (8.86 dBm) |

![model output power and drain efficiency against supply](model_supply.png)

Output power against supply and the load-pull map are model records from `make model-records` (doc/model_records.md, extracted core). The points are the transistors at each corner's own supply (run A). The model reads 2.2 to 3.3 points below the transistors at every corner. Output power rises faster than VDD² with supply, by 2.9 dB from 1.62 to 1.98 V at tt against 1.7 dB, because the supply also drives the switch's gate and the cascode's.

The load-pull map gives the power into the drain's fundamental impedance, so it leaves out the network's own loss, and keeps the design network's impedance at the harmonics. Three loads at rf_out (50, 35 and 75 ohm) move the drain's impedance to the white points, where the model and full transients compare as follows (`make model-records`, extracted core):

| Corner | Load (ohm) | Z at drain (ohm) | Pout model / transistors (dBm) | DE model / transistors (%) | Error (points) |
|---|---|---|---|---|---|
| ss_hot | 50 | 93.9 + j119.5 | 5.47 / 5.63 | 35.2 / 37.3 | 2.1 |
| ss_hot | 35 | 100.2 + j143.9 | 5.23 / 5.43 | 36.8 / 39.6 | 2.8 |
| ss_hot | 75 | 80.5 + j97.9 | 5.19 / 5.29 | 30.1 / 31.3 | 1.2 |
| tt | 50 | 99.7 + j114.4 | 8.40 / 8.59 | 45.1 / 48.4 | 3.3 |
| tt | 35 | 97.7 + j140.3 | 7.65 / 7.85 | 43.9 / 47.5 | 3.6 |
| tt | 75 | 92.4 + j86.1 | 8.78 / 8.97 | 42.3 / 44.9 | 2.6 |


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

The bank has three binary bits of two series MIM units each, switched to ground by two stacked nfet_g5v0d10v5. The search scores all eight codes with the model and runs only the best, the lower code on a tie. The table gives the drain's large-signal capacitance and the model's drain efficiency of each code (`make model-records`, extracted core, each corner at its own supply).

| Code | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| 0 | 325.7 fF, 45.1 % * | 313.1 fF, 38.8 % * | 327.5 fF, 35.2 % * | 335.2 fF, 45.8 % * | 330.4 fF, 49.2 % * |
| 1 | 327.5 fF, 45.0 % | 315.3 fF, 38.7 % | 329.5 fF, 35.1 % | 336.7 fF, 45.7 % | 332.8 fF, 49.0 % |
| 2 | 330.7 fF, 44.7 % | 319.0 fF, 38.5 % | 333.0 fF, 35.0 % | 339.4 fF, 45.5 % | 336.8 fF, 48.5 % |
| 3 | 332.5 fF, 44.5 % | 321.2 fF, 38.4 % | 335.1 fF, 35.0 % | 340.8 fF, 45.4 % | 339.2 fF, 48.2 % |
| 4 | 336.9 fF, 44.2 % | 326.3 fF, 38.2 % | 339.9 fF, 34.8 % | 344.5 fF, 45.1 % | 344.5 fF, 47.7 % |
| 5 | 338.8 fF, 44.0 % | 328.5 fF, 38.1 % | 341.9 fF, 34.8 % | 346.0 fF, 45.0 % | 346.9 fF, 47.4 % |
| 6 | 341.9 fF, 43.8 % | 332.2 fF, 37.9 % | 345.4 fF, 34.7 % | 348.7 fF, 44.8 % | 350.8 fF, 47.0 % |
| 7 | 343.7 fF, 43.6 % | 334.3 fF, 37.8 % | 347.4 fF, 34.6 % | 350.1 fF, 44.7 % | 353.2 fF, 46.7 % |

The search chose code 0 at every corner: the switch's own capacitance already exceeds the class-E shunt for the load, so each added femtofarad raises the turn-on voltage and costs efficiency.

![model drain efficiency against trim code](model_trim_codes.png)

## Control and wake-up

pa_ctrl registers tx_en into pa_en, the analog enable. A trim write goes to a pending register and reaches trim[2:0] only on a clock edge where pa_en and tx_en are both low, so the shunt never changes under a packet or at the edge that enables it. ready rises two clocks after pa_en and falls with it. Reset clears pa_en and ready and sets trim to code 0, and its release passes through a two-flop synchroniser, so the outputs respond from the third clock edge after rst_n rises.

| Register | Width | Reset | Written by |
|---|---|---|---|
| trim_pending | 3 | 0 | trim_we with trim_wdata |
| trim | 3 | 0 | trim_pending, while idle |
| pa_en | 1 | 0 | tx_en, every edge |
| count, ready | 1, 1 | 0, 0 | the wake-up sequencer |

```
clk        _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_
rst_n      ___|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
trim_we    _________|‾‾‾|_____________________
trim[2:0]  ==0==============X==code===========
tx_en      _____________________|‾‾‾‾‾‾‾‾‾‾‾‾‾
pa_en, en  _________________________|‾‾‾‾‾‾‾‾‾
vcas       ________________________/‾‾‾‾‾‾‾‾‾  (rises through 1.25 kohm, 96 % in 24 ns at ss_hot)
rf_out     ~~~~~~~~~~~~~~~~~~~~~~~~~<|||||||||  (within 1 dB 13.8 ns after en at tt, 20.8 ns at ss_hot)
ready      _________________________________|‾  (two clocks, 62.5 ns, after pa_en)
```

The wake bench synthesises pa_ctrl to sky130_fd_sc_hd (29 cells), resets it, writes the searched code at the second clock edge after reset, and raises tx_en, so that pa_en rises at the fourth. The wake-up row is measured from en's rise to the output's last entry into 1 dB of its final value. From tx_en it adds almost a clock (37.5 ns at tt, 45.0 ns at ss_hot). ready rises two clocks after pa_en, 62.5 ns, about 42 ns after the slowest wake-up; its timing is checked by the ctrl bench. The pa_ctrl ports' timing is closed through the kit's stock OpenROAD flow (flow/run.py) at the kit's slow and fast Liberty views, hot and cold.

## Planted faults

Each fault is a patch in tests/faults that the sign-off tool applies to a copy of the project, and it must turn a passing check into a failing one.

| Fault | Slip | Caught by |
|---|---|---|
| limiter_enable_to_vdd | the limiter's enable gate tied to vdd, so the drive runs through a disabled macro | disabled_current (off bench) |
| driver_drains_short_of_gate | the final inverter's drains drawn short of the gate line | LVS of pa_core |
| trim_unit_undersized | every trim unit MIM drawn and netlisted at 1.48 um a side instead of 2.09 um, half the area; the step falls from 2.58 to 1.09 fF and the model's efficiency at code 0 rises from 45.2 to 45.4 % at tt (cdrain at code 0 falls from 325.6 to 318.3 fF) | trim_step (amp bench) |
| trim_follows_writes | the trim register follows writes at once while pa_en is high | logic_bench (ctrl bench, 13583 failures) |

## Not run

- The crossings of `make crossings` were run on the schematic core before it was drawn.
- The noise of the amplifier, which a constant-envelope transmitter at this power does not need.
- A CI run on fewer than 8 cores.
