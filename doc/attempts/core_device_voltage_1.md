# Core thin-device headroom, attempt 1: the core as drawn

## Change

The first drawing of pa_core that passes DRC and LVS (commit e4eb324): the final inverter (pfet 112 um, nfet 49 um) sits under the bottom switch's gate bus, and the bank's complements carry their 150 fF decoupling MIMs. Before the drawing, the complements had been the worst thin-device nodes of the core (2.13 V at ff_hot in the held sequence) and were mended on the schematic, which left the bottom switch's gate as the worst node at every code.

## Run

`signoff run signoff/pa_core.toml` at that commit: core_stress on the extracted core at ff_hot, every trim code, the normal, held, resumed and released sequences, with the predriver, bias block and network as schematic fixtures.

## Figure

| Corner | margin_v (V) | Worst thin device | Node pair | Peak | Time, sequence |
|---|---|---|---|---|---|
| ff_hot | -0.065 | xpa.xcore.x0 (nfet_01v8 of the bottom switch), vgd | gate - vss | 2.045 V | 28.268 ns, resumed, codes 0 to 7 |

The peak comes each time drv rises to turn the switch off. With drv near 0.7 V the final inverter's pfet still conducts, and the gate-drain capacitance of both inverter devices couples drv's edge into the gate above the supply. The 5 V transistors, MIMs and resistors of the core keep 1.147 V (core_device_voltage_hv).
