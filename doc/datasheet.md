# indoorlinkpa datasheet

indoorlinkpa is a 2.4 GHz class-E power amplifier hard macro on SKY130 for the constant-envelope transmitter of a wearable health patch. It delivers about 8.1 dBm into 50 ohm at 56 % drain efficiency from a 1.8 V supply, draws under 2 uA while disabled, and returns to within 1 dB of full output about 12 ns after its enable rises (20 ns at the slow corners). A small controller, pa_ctrl, holds the shunt trim code and the switch's on-time code and sequences the enable from a transmit request on the 32 MHz reference clock.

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
| pa_predrv | enable gating of the drive; forms the switch's on-time from rf_in's rising edge with a 3-bit code, 31.9 to 49.7 % of the period at tt; tapered inverter chain |
| pa_core | final inverter, thin bottom switch under a thick-oxide cascode, 3-bit MIM shunt trim bank (drawn) |
| pa_bias | switched stability resistor and decoupling that set the cascode gate vcas |
| pa_net | choke, series resonator, second-harmonic trap, L-section to 50 ohm (coils of Q = 15) |

The switch's own output capacitance forms the class-E shunt. The load is a class-E load with the second harmonic alone terminated at the drain, centred on 110 + j120 ohm at f0 for this switch.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf_in | input | 2.4 GHz drive, duty 40 to 60 % at the pin, vss to vdd |
| clk | input | 32 MHz reference clock of pa_ctrl |
| rst_n | input | asynchronous active-low reset of pa_ctrl, released on a clock edge |
| tx_en | input | transmit request, synchronous to clk |
| trim_wdata[5:0], trim_we | input | trim write, taken on a clock edge: shunt code in bits 2:0, on-time code in bits 5:3 |
| ready | output | high two clocks (62.5 ns) after the amplifier is enabled |
| rf_out | output | 50 ohm load, DC at 0 V |
| vdd_pa | supply | drain supply through the choke, 1.62 to 1.98 V |
| vdd | supply | driver, bias, trim and logic supply, 1.62 to 1.98 V |
| vss | ground | |

The analog macro alone (pa_top) takes en, trim0 to trim2 and ton0 to ton2 in place of the controller's pins, as the controller's outputs drive them. A longer high time at rf_in shortens the formed pulse, and at the slow corners it can stop the switch.

## Electrical characteristics

Every figure below is after trim, with the codes that the trim search chose at that corner: shunt code 0 at every corner, and on-time code 3 at tt, 1 at ss_cold, 1 at ss_hot, 6 at ff_hot, 1 at ff_cold and 7 at ff_cold_split. The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -20 and 85 C, passives high), ff_hot (1.98 V, 85 C, passives low), ff_cold (1.98 V, -20 C, passives high) and ff_cold_split (vdd 1.62 V and vdd_pa 1.98 V, ff, -20 C, passives low). ff_cold and ff_cold_split are corners of the project's own. "Extracted" means pa_core drawn and extracted with Magic (capacitance only) and the other blocks as schematics. Run A is `signoff run signoff/indoorlinkpa.toml` and run D `signoff run signoff/pa_core.toml`, both as CI ran them on a clean clone of commit 9e1e01a. The model, net, ctrl, flow and wake benches are part of run A.

The on-time code written must be the search's code for the corner: at ss_hot the amp bench gives 32.0, 28.1 and 24.2 % drain efficiency at on-time codes 5, 6 and 7 against the limit of 30 %, and 19.7 and 17.4 % PAE at codes 6 and 7 against 20 %; codes 2 to 7 miss the project's 42 % and code 0 its 5.8 dBm (5.63 dBm), so only the search's code 1 holds every row there, with 43.3 % and 5.91 dBm (`make ontime-curve` at commit 9e1e01a, extracted core).

![drain efficiency and output power against the on-time at tt and ss_hot](ontime_curve.png)

| Parameter | Limit | Typical (tt) | Worst | Worst corner | Source | Run |
|---|---|---|---|---|---|---|
| Output power (dBm) | at least 5 | 8.08 | 5.91 | ss_hot | extracted | A |
| Drain efficiency (%) | at least 30 | 55.9 | 43.3 | ss_hot | extracted | A |
| PAE including the driver (%) | at least 20 | 33.7 | 26.0 | ss_hot | extracted | A |
| Second harmonic (dBc) | at most -30 | -50.7 | -45.4 | ff_cold_split | extracted | A |
| Third harmonic (dBc) | | -37.3 | -36.0 | ss_hot | extracted | A |
| Output power, drain efficiency, rf_in duty 40 and 60 % (dBm, %) | at least 5, 30 | 8.07, 55.9 | 5.89, 43.1 | ss_hot | extracted | A |
| Formed on-time, codes 0 to 7 (% of the period) | longest at most 60 at ss_cold | 31.9 to 49.7 | 59.0 longest | ss_cold | extracted | A |
| On-time spread over rf_in duty 40 to 60 % (points of the period) | at most 1 | 0.35 | 0.79 | ss_hot | extracted | A |
| Total DC power (mW) | at most 45 at tt | 19.0 | | | extracted | A |
| Disabled current at 85 C (uA) | at most 5 | 0.172 | 1.88 | ff_hot and ff_cold | extracted | A |
| Enable to within 1 dB, en from pa_ctrl's cells (ns) | at most 50 | 12.1 | 20.4 | ss_hot | extracted and gate netlist | A |
| tx_en to within 1 dB, tx_en raised a quarter clock after a rising clk edge (ns) | | 35.8 | 44.6 | ss_hot | extracted and gate netlist | A |
| Ringing with the drive static (mV) | at most 1 | 0.0021 | 0.0066 | ff_hot | extracted | A |
| Drain efficiency over 8 mismatch samples (%) | at least 30 | 55.2 to 55.9 | | | extracted | A |
| Headroom of the 5 V transistors, MIMs and resistors (V) | at least 0 | | 1.89 | ff_cold_split | extracted | A |
| The same with on-time code 7 (V) | at least 0 | | 2.78 | ss_cold | extracted | A |
| Headroom of every device (V) | at least 0 | | -0.280 | ff_hot | extracted | A, out of reach |
| Headroom of the core's devices, every code (V) | at least 0 | | -0.065 | ff_hot | extracted | D, out of reach with three records |
| Shunt trim step (fF) | 2.0 to 3.4 | 2.58 | | | extracted | A |
| Output network efficiency at f0 (%) | | 81.3 | 80.3 | MIMs high | schematic | A |
| Model against transistors, drain efficiency (points) | at most 4 | 0.16 | | | model and extracted | A |
| Drain efficiency, model / transistors (%) | | 56.0 / 55.9 | | | model and extracted | A |
| Turn-on drain voltage, model / transistors (V) | | 1.81 / 1.81 | | | model and extracted | A |
| Output power, model / transistors (dBm) | | 8.03 / 8.08 | | | model and extracted | A |
| pa_ctrl testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL in Icarus | A |
| pa_ctrl worst slack, slow / fast with 5 % derate (ns) | at least 0 | 0.39 / 0.126 | | | routed netlist | A |
| pa_ctrl routing violations | 0 | 0 | | | routed layout | A |

The project holds the lower-loss network to goals of its own, tighter than the specification's limits, in run A:

| Goal | Limit | Typical (tt) | Worst | Worst corner |
|---|---|---|---|---|
| Output network efficiency at f0 (%) | at least 79 at tt | 81.3 | | |
| 2f0 rejection of the network, MIMs low (dB) | at least 32 | | 32.9 | ff_hot and ff_cold_split |
| 3f0 rejection of the network (dB) | at least 20 | 21.1 | 20.6 | MIMs high |
| zdrain_norm at 2f0 and 3f0 | 0.7 to 1.9 | 1.04, 1.21 | 0.745 | ss_cold and ss_hot |
| Drain efficiency (%) | at least 52 at tt, 40 at every corner | 55.9 | 43.3 | ss_hot |
| Drain efficiency with the on-time searched (%) | at least 54 at tt, 42 at every corner | 55.9 | 43.3 | ss_hot |
| Output power (dBm) | at least 5.8 | 8.08 | 5.91 | ss_hot |
| Output power, drain efficiency, rf_in duty 40 and 60 % (dBm, %) | at least 5.8, 40 | 8.07, 55.9 | 5.89, 43.1 | ss_hot |
| Second harmonic (dBc) | at most -40 | -50.7 | -45.4 | ff_cold_split |
| Third harmonic (dBc) | at most -30 | -37.3 | -36.0 | ss_hot |
| On-time code chosen, neither 0 nor 7 | 1 to 6 | 3 | 7 | ff_cold_split, missed, pending with three records |
| Model against transistors (points), stretch | at most 2 at tt | 0.16 | | |

The thin 1.8 V devices are rated at the supply's 1.98 V maximum, so at ff the switching CMOS nodes overshoot that rating through their drivers' gate-drain coupling: the worst is pa_predrv's series nfet xn1 in the first NAND stage, 2.26 V drain to source (-0.280 V) at ff_hot, and the window stage's series nfet xnw, 2.22 V (-0.243 V) at ff_cold and at ff_hot with -20 C. Three attempts are recorded for the macro and three for the core (doc/attempts). The 5 V devices keep at least 1.89 V of headroom (1.86 V over mismatch), the least at ff_cold_split, where vdd_pa at 1.98 V swings the drain highest against the cascode's gate at vdd.

## Area

pa_core covers 3156.7 um² (layout/pa_core.py). Its extraction adds 63.4 fF of wiring to the drain and 70.2 fF to mid. pa_ctrl routes on a 46.1 um square die with 220 instances, of which 18 are flip-flops. The predriver, bias block and network are not drawn.

![pa_core layout](pa_core_layout.png)

## Operation

![drain, gate and output at tt](waves_tt.png)

The waveforms are the last two periods of the amp bench at tt (`make amp` in the CI run of commit 9e1e01a and `make waves-plot`, extracted core).

The switch turns on at 1.81 V on the drain at tt (1.90 V at ss_hot, run A), so the shunt is discharged through the switch at every turn-on. The model solves the drain and mid together in periodic steady state. It takes the cascode's current against drain, mid and vcas, the bottom switch's against gate and mid, the gate waveform of the chosen on-time code and vcas ripple through the predriver and bias block, the drain's and mid's charges over both node voltages, each code's series resistance and the network's impedance at ten harmonics, all from the block decks at the bench's corner. The model bench measures the same loss terms in the transient, with a sense source between the core's drain and the network (run A's model bench at tt, extracted core):

| Power at tt (mW) | Model | Transistors |
|---|---|---|
| DC from vdd_pa | 11.28 | 11.50 |
| switch and trim bank, mean v i at the drain | 3.42 (of it 1.12 the shunt dumped at turn-on, 0.40 mid's charge, 0.06 the bank's series resistance) | 3.54 |
| into the network | 7.86 | 7.96 |
| lost in the network | 1.51 | 1.53 |
| output | 6.35 (8.03 dBm) | 6.43 (8.08 dBm) |

The model reads 0.2 to 1.8 points above the transistors' drain efficiency at every corner: the amp bench prints the search's model figure beside the transistors' in run A, 0.16 points at tt and 1.80 at ff_cold_split, the most. `make model-records` draws the model's output power against supply and a load-pull map checked by full transients.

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

The design point comes from a joint map: the least-loss network's efficiency at each drain impedance (model/netdesign.py) times the model's drain efficiency there with a lossless network (the load-pull record), at every on-time code, at tt with the MIMs nominal and at ss_hot with them high. Each plot shows the on-time code whose map peaks highest, with the design point marked (`make joint-map` at commit 30385a7, whose circuits and benches are those of run A; model on the extracted core's block decks).

![joint map at tt](joint_map_tt.png) ![joint map at ss_hot](joint_map_ss_hot.png)

## Trim

The bank has three binary bits of two series MIM units each, switched to ground by two stacked nfet_g5v0d10v5. The search scores the eight on-time codes at shunt code 0 with the model, then the eight shunt codes at the on-time code it chose, and runs only the chosen pair. It takes the highest model drain efficiency among the codes whose model output power clears 5.8 dBm plus the model's own power error at that corner and whose second harmonic is at most -40 dBc; near-ties within 0.1 points go to the longer on-time, and ties of the shunt code to the lower. The table gives the drain's large-signal capacitance and the model's drain efficiency of each shunt code at the corner's on-time code (amp bench in run A, extracted core, each corner at its own supply; * the code chosen).

| Code | tt (on-time code 3) | ss_cold (on-time code 1) | ss_hot (on-time code 1) | ff_hot (on-time code 6) | ff_cold (on-time code 1) | ff_cold_split (on-time code 7) |
|---|---|---|---|---|---|---|
| 0 | 325.6 fF, 56.0 % * | 313.1 fF, 52.2 % * | 327.4 fF, 44.8 % * | 335.2 fF, 56.4 % * | 330.4 fF, 60.1 % * | 292.1 fF, 60.6 % * |
| 1 | 327.5 fF, 55.8 % | 315.3 fF, 52.0 % | 329.5 fF, 44.7 % | 336.7 fF, 56.1 % | 332.8 fF, 59.8 % | 293.6 fF, 60.4 % |
| 2 | 330.7 fF, 55.5 % | 319.1 fF, 51.8 % | 333.1 fF, 44.5 % | 339.4 fF, 55.8 % | 336.8 fF, 59.4 % | 296.3 fF, 60.2 % |
| 3 | 332.5 fF, 55.3 % | 321.2 fF, 51.6 % | 335.1 fF, 44.4 % | 340.8 fF, 55.6 % | 339.2 fF, 59.1 % | 297.8 fF, 60.0 % |
| 4 | 336.9 fF, 54.8 % | 326.3 fF, 51.4 % | 339.9 fF, 44.1 % | 344.5 fF, 55.2 % | 344.5 fF, 58.6 % | 301.5 fF, 59.7 % |
| 5 | 338.8 fF, 54.6 % | 328.5 fF, 51.2 % | 341.9 fF, 44.0 % | 346.0 fF, 55.0 % | 346.9 fF, 58.4 % | 303.1 fF, 59.5 % |
| 6 | 341.9 fF, 54.3 % | 332.2 fF, 51.0 % | 345.4 fF, 43.8 % | 348.6 fF, 54.7 % | 350.8 fF, 58.0 % | 305.7 fF, 59.2 % |
| 7 | 343.7 fF, 54.1 % | 334.3 fF, 50.8 % | 347.4 fF, 43.7 % | 350.1 fF, 54.5 % | 353.2 fF, 57.7 % | 307.2 fF, 59.1 % |

The search chose shunt code 0 at every corner. The switch's own capacitance already exceeds the class-E shunt for this load, so each added femtofarad raises the turn-on voltage and costs efficiency. The bank is kept because a drawn switch whose capacitance comes out low, or a load that wants more shunt, then still has a code that adds it.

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
rf_out     ~~~~~~~~~~~~~~~~~~~~~~~~~<|||||||||  (within 1 dB 12.1 ns after en at tt, 20.4 ns at ss_hot)
ready      _________________________________|‾  (two clocks, 62.5 ns, after pa_en)
```

The wake bench synthesises pa_ctrl to sky130_fd_sc_hd (40 cells), resets it, writes the searched codes at the second clock edge after reset, and raises tx_en a quarter clock (7.8 ns) after the third rising edge, so that pa_en rises at the fourth. The wake-up row is measured from en's rise to the output's last entry into 1 dB of its final value. tx_en is taken at the next rising edge of clk, so the time from tx_en is the enable's figure plus the wait for that edge, which can be up to one clock period (31.25 ns), plus pa_ctrl's clock-to-output delay. With the bench's wait of three quarters of a clock (23.4 ns) it is 35.8 ns at tt and 44.6 ns at ss_hot, which leaves 0.3 and 0.7 ns of clock-to-output delay. ready rises two clocks after pa_en, 62.5 ns, about 42 ns after the slowest wake-up; its timing is checked by the ctrl bench. The pa_ctrl ports' timing is closed through the kit's stock OpenROAD flow (flow/run.py) at the kit's slow and fast Liberty views, hot and cold.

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
