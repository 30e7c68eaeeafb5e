# Thin-device headroom, attempt 3: balanced gating stage

## Change

Commit 8350769. The gating stage's series pfets are widened to 7 um and its rf_in nfet to 2 um, which brings the switch's on-time near half a period at every corner and gains 3 to 8 points of drain efficiency at the slow corners. 5 fF more on the gating stage's output was also tried; it lowered that node's peak from 2.19 to 2.16 V only and was not kept.

## Run

`signoff sim signoff/indoorlinkpa.toml stress --corner ff_hot` and `--corner ff_cold` on a checkout of that commit, with the present configuration and locked limits copied in. Schematic, no layout.

## Figure

| Corner | margin_v (V) | Worst thin device | Node pair | Peak | Time, sequence |
|---|---|---|---|---|---|
| ff_hot | -0.208 | xpa.xpredrv.xngrf (nfet_01v8), vdb | gated - vss | 2.188 V | 26.644 ns, resumed |
| ff_hot, -20 C | -0.213 | xpa.xpredrv.xngrf (nfet_01v8), vdb | gated - vss | 2.193 V | 26.644 ns, resumed |
| ff_cold | -0.214 | xpa.xpredrv.xngrf (nfet_01v8), vdb | gated - vss | 2.194 V | 26.644 ns, resumed |

The wider devices couple more of rf_in's edge into the gating stage's output. Every sequence peaks within 2 mV of the figures above, since the overshoot comes back with every edge of the drive.

## Conclusion

The 1.8 V devices are rated at 1.98 V, the supply itself at the fast corner, so a node that switches rail to rail through finite edges passes the rating through its drivers' gate-drain coupling at any edge rate. The row stays unmet and printed. The 5 V transistors, MIMs and resistors are held by the configuration's own rows.
