# Core thin-device headroom, attempt 3: slower rising edge of drv alone

## Change

On the drawn core of attempt 1 (commit e4eb324), only the pull-up of the predriver's last stage was cut, xp4 from 31 to 12.4 um (nf 4), with xn4 kept at 14 um. The overshoot comes on drv's rising edge, so this slows that edge alone and keeps the switch's turn-on edge. The change was made in a scratch copy and not kept.

## Run

`signoff sim signoff/pa_core.toml core_stress --corner ff_hot` (extracted core, every code, four sequences) and `signoff sim signoff/indoorlinkpa.toml amp --corner tt --samples 0` in that copy.

## Figure

| Corner | margin_v (V) | Worst thin device | Node pair | Peak | Time, sequence |
|---|---|---|---|---|---|
| ff_hot | -0.047 | xpa.xcore.x101 (nfet_01v8 of bit 2's complement inverter), vgs | trim2 - trim2_n | 2.027 V | 29.376 ns, resumed, codes 0 to 7 |

The bottom switch's gate stayed below the complement's peak, but the late turn-off held the switch on for 76.9 % of the period at tt: the drain rang to 5.68 V at turn-on, drain efficiency fell to 17.3 % and PAE to 14.5 %, below its 20 % limit, and the 5 V devices' margin in core_stress fell from 1.147 to 0.773 V. The complement of an off bit came back as the worst node because the drain now rings harder.

## Conclusion

The core's thin devices are rated at the 1.98 V supply of the fast corner, and the final inverter must switch the bottom gate rail to rail within a fraction of a 417 ps period, so its own gate-drain coupling lifts the gate above the rating at any edge that keeps the switch's on-time near half a period. The best figure, -0.047 V, came at a cost that fails PAE. The core is kept as in attempt 1 (-0.065 V) and the row stays unmet and printed.
