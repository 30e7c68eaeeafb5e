# On-time code inside its range, attempt 3: the spread's other parts, and the range at ss_cold's bound

## Change

Three changes were tried on attempt 2 to narrow what remains of the corner spread, each in a scratch copy of the ontime deck at all six corners (extracted core):

- the fixed timing capacitance as nfet gate oxide (5 um by 0.5 um), which holds less charge below its threshold at the slow corners;
- the detector skewed toward its pfet (6 um against 1.5 um) with a shorter resistor, so that its threshold sits higher in the supply at the fast corners;
- a faster window, first with the delay's window-end stages at 4 to 5 um, then as a NOR of nand(rf_in, en) and its third inversion.

The netlist kept is attempt 2 with the resistor at 0.35 by 2.36 um, which puts the longest code at 59.0 % at ss_cold, as close to its 60 % bound as the bound allows.

## Run

The three changes: scratch copies of the ontime deck. The kept netlist: `signoff sim signoff/indoorlinkpa.toml ontime --corner C` and `amp --corner C` at each corner, extracted core.

## Figure

| Change | ss_cold, code 7 (%) | ff_hot, code 7 (%) | Ratio |
|---|---|---|---|
| attempt 2 | 57.7 | 41.4 | 1.39 |
| nfet fixed capacitance | 65.1 | 42.7 | 1.52 |
| detector skewed to its pfet | 67.8 | 46.6 | 1.46 |
| window-end stages 4 to 5 um | no pulse at any corner: the window shrank to 28 ps at tt and t fell only to 0.71 V | | |
| NOR window | from t's fall to the window's end 84 ps at ss_cold, 64 ps at ff_hot, as before | | |
| kept, resistor 2.36 um | 59.0 | 42.1 | 1.40 |

The kept netlist, amp at each corner (model drain efficiency at the codes that decide):

| Corner | Code 0 to code 7 (%) | Code chosen | Model drain efficiency (%) |
|---|---|---|---|
| tt | 31.9 to 49.7 | 3 | 56.05 at code 3 |
| ss_cold | 36.4 to 59.0 | 1 | 52.16 at code 1 |
| ss_hot | 42.3 to 66.5 | 1, the power floor | 45.79 at code 0, which misses 5.8 dBm |
| ff_hot | 26.8 to 42.1 | 6 | 56.36 at code 6, 56.21 at code 7 |
| ff_cold | 31.2 to 50.4 | 1 | 60.09 at code 1 |
| ff_cold_split | 26.1 to 42.5 | 7, the longest | 60.55 at code 6, 60.61 at code 7 |

ff_cold_split, ff at 1.62 V and -20 C with the passives low, has the shortest codes of all corners, and its drain efficiency still rises at 42.5 %. Its best on-time lies beyond a range whose longest code holds 60 % at ss_cold; a fourth bit would lengthen the range at both corners alike and cannot help. The row stays open at ff_cold_split with its best figure, code 7.
