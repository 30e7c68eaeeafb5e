# On-time code inside its range, attempt 2: window in logic, gate-oxide units

## Change

The window is formed in logic, win = and(rf_in, late_n), with late_n three inversions after rf_in, and drives one clear nfet on t, so rf_in never touches the timer. The code's units are pfet gate oxide (w 0.75, 1.5 and 3 um, l 0.5 um), thicker at the slow corners where the resistor is high, with a fixed 3 um pfet on t, and the resistor is 0.35 by 2.3 um. stage1's pfet is 3.5 um.

## Run

`signoff sim signoff/indoorlinkpa.toml ontime --corner C` and `amp --corner C` at each corner on that netlist, extracted core.

## Figure

| Corner | Code 0 to code 7 (% of the period) | Duty spread (points) | Code chosen by amp | Model drain efficiency at codes 6 and 7 (%) |
|---|---|---|---|---|
| tt | 31.3 to 48.9 | 0.36 | 3 | 54.74, 53.78 |
| ss_cold | 35.3 to 57.7 | 0.42 | 1 | 45.66, 42.85 |
| ss_hot | 41.4 to 65.0 | 0.77 | 1 | 32.42, 28.88 |
| ff_hot | 26.3 to 41.4 | 0.12 | 7, the longest | 56.37, 56.28 |
| ff_cold | 30.7 to 49.6 | 0.06 | 1 | 55.83, 53.79 |
| ff_cold_split | 25.4 to 41.8 | 0.38 | 7, the longest | 60.48, 60.62 |

Every code ends its pulse at every corner and the duty spread holds 1 point everywhere. The longest code spans 1.39 times more at ss_cold than at ff_hot. At ff_hot code 7 lies within the search's 0.1-point near-tie of code 6 and is taken as the longer; at ff_cold_split drain efficiency still rises at code 7.
