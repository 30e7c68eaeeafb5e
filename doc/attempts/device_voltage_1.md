# Thin-device headroom, attempt 1: first cut

## Change

The first whole circuit (commit 86b3270). The gating stage of the predriver is a complex gate whose series pfet node floats while disabled, the final inverter drives the bottom switch's gate with 40 ps edges, and there is no on-time limiter.

## Run

`signoff sim signoff/indoorlinkpa.toml stress --corner ff_hot` and `--corner ff_cold` on a checkout of that commit, with the present configuration and locked limits copied in. Schematic, no layout.

## Figure

| Corner | margin_v (V) | Worst thin device | Node pair | Peak | Time, sequence |
|---|---|---|---|---|---|
| ff_hot | -0.193 | xpa.xpredrv.xpgrf (pfet_01v8), vds | gated - stack | 2.173 V | 26.139 ns, held |
| ff_cold | -0.251 | xpa.xpredrv.xpgrf (pfet_01v8), vds | gated - stack | 2.231 V | 26.171 ns, held |

The peak falls at the enable's falling edge, when the series node of the gating stage floats above the supply. The same commit's resumed sequence put 8.38 V on the cascode's gate-drain at ff_hot (26.770 ns), which the on-time limiter of attempt 2 removed.
