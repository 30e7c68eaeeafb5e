# Core thin-device headroom, attempt 2: slower drive into the final inverter

## Change

On the drawn core of attempt 1 (commit e4eb324), the predriver's last stage, which drives drv, was cut to 0.6 times: xp4 from 31 to 18.6 um (nf 5) and xn4 from 14 to 8.4 um (nf 2). drv's edges slow down, so the final inverter's gate-drain capacitance couples less of them into the bottom switch's gate. The change was made in a scratch copy and not kept.

## Run

`signoff sim signoff/pa_core.toml core_stress --corner ff_hot` (extracted core, every code, four sequences) and `signoff sim signoff/indoorlinkpa.toml amp --corner tt --samples 0` in that copy.

## Figure

| Corner | margin_v (V) | Worst thin device | Node pair | Peak | Time, sequence |
|---|---|---|---|---|---|
| ff_hot | -0.051 | xpa.xcore.x0 (nfet_01v8 of the bottom switch), vgd | gate - vss | 2.031 V | 28.268 ns, resumed, codes 0 to 7 |

The peak fell by 14 mV only. At tt the drain efficiency fell from 48.4 to 45.9 % and the on-time rose from 51.1 to 54.8 % of the period, because the switch turns off later.
