# On-time code inside its range, attempt 1: poly resistor, MIM units, clear stack

## Change

The first former that the trim search ran on. A window from rf_in's rising edge cleared the timer node t through two series nfets, one gated by rf_in and one by late_n, rf_in delayed; t recharged through a 5 kohm res_high_po (w 0.35 um, l 4.5 um) into an nfet gate capacitance and the code's MIM units (cap_mim_m3_1, 1.6 um square, one, two and four of them).

## Run

`signoff sim signoff/indoorlinkpa.toml ontime --corner C` and `amp --corner C` at each corner on that netlist, extracted core.

## Figure

| Corner | Code 0 to code 7 (% of the period) | Duty spread (points) | Code chosen by amp |
|---|---|---|---|
| tt | 37.6 to 64.0 | 3.19 | 0, the shortest |
| ff_hot | 29.6 to 49.5 | 1.62 | 2 |
| ff_cold | 36.1 to 79.5 | 3.5 | not recorded |
| ff_cold_split | 28.5 to 52.8 | 2.75 | not recorded |
| ss_cold | 39.2 to 60.9 at codes 0 to 5, no pulse end at codes 6 and 7 | not measured | amp failed |
| ss_hot | 45.2 to 62.9 at codes 0 to 4, no pulse end above | not measured | amp failed |

The code range spread 1.7 to 2 times between the fast and the slow corners, because the resistor and the MIMs are both high at the slow corners' passives. tt's best on-time fell below code 0, and at ss_cold the series clear pair left t at 0.2 to 0.4 V, so the long codes never ended before the next clear and the switch stayed on.
