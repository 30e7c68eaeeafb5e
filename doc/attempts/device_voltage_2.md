# Thin-device headroom, attempt 2: stack node held and on-time limiter

## Change

Commit 5b30544. A minimum nfet holds the gating stage's series node at ground while disabled, and the on-time limiter ends the switch's gate pulse after 280 to 490 ps of high drive. A slower edge into the final inverter (its driver at 0.6 times) was tried on this circuit and moved the bottom gate's peak only from 2.044 to 2.027 V at a cost of 2.5 points of drain efficiency at tt, so it was not kept.

## Run

`signoff sim signoff/indoorlinkpa.toml stress --corner ff_hot` and `--corner ff_cold` on a checkout of that commit, with the present configuration and locked limits copied in. Schematic, no layout.

## Figure

| Corner | margin_v (V) | Worst thin device | Node pair | Peak | Time, sequence |
|---|---|---|---|---|---|
| ff_hot | -0.159 | xpa.xpredrv.xngrf (nfet_01v8), vdb | gated - vss | 2.139 V | 26.646 ns, resumed |
| ff_hot, -20 C | -0.162 | xpa.xpredrv.xngrf (nfet_01v8), vdb | gated - vss | 2.142 V | 26.646 ns, resumed |
| ff_cold | -0.165 | xpa.xpredrv.xngrf (nfet_01v8), vdb | gated - vss | 2.145 V | 26.646 ns, resumed |

The normal, held and released sequences give -0.142 to -0.147 V at ff_hot. The worst node is now the gating stage's output, kicked above the supply by rf_in's 40 ps edge through the gate-drain capacitance of its own devices. This is the best figure of the three attempts.
