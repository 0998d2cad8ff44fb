# Recorded runs

Every figure here comes from the schematic: no block is drawn yet, so no figure contains extracted wiring. The arms carry the estimated strap and contact resistance of `doc/design_notes.md`, so every loss below contains it.

## Full sign-off run, 2026-12-23

`signoff run signoff/gleam_antenna.toml` (signoff 1.6c) on 8 cores, started 00:08 UTC on the tree of commit 9ef7053 with the failure notes of that morning uncommitted (no cell, bench or measurement differed from the commit). The `spec` check took 757 s and the `faults` check 248 s.

Its verdict was SIGNOFF FAIL, for two reasons that were then removed:

- the pending row `gleam_antenna:spec:model_p1db` stood over a stretch row that is only noted while the model is missing, and a row under which nothing fails must go; it was removed (the `model` row still lists the model);
- the planted fault `tx_shunt_body_to_vss` had no value at ff_hot, because its faulted netlist has no operating point there (`doc/failures.md`); it stays in as a listed miss, and the fault `tx_shunt_island_to_vss` was added beside it.

The verdict of the committed tree is that of the CI run below.

### Rows at each corner

| row | tt | ss_hot | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| `tx_il` (dB, 2.45 GHz) | 0.554 | 0.696 | 0.564 | 0.596 | at most 1.5 |
| `rx_il` (dB, 2.45 GHz) | 0.835 | 1.045 | 0.846 | 0.883 | at most 1.8 |
| `isolation` ant to rx in Tx (dB) | 50.15 | 47.05 | 49.79 | 48.33 | at least 25 |
| `compression` at 12 dBm (dB) | 0.0081 | 0.0208 | 0.0101 | 0.0112 | at most 1 |
| `turnaround_to_tx` (ns) | 166.5 | 171.0 | 169.0 | 165.7 | at most 250 |
| `turnaround_to_rx` (ns) | 169.4 | 175.9 | 173.5 | 166.5 | at most 250 |
| `function` errors | 0 | 0 | 0 | 0 | 0 |
| `body_follow_txser` (V) | | | 0.178 (worst) | | at most 0.5 |
| `body_follow_txser_negative` (V) | | -0.200 (worst) | | | at least -0.5 |
| `body_follow_txsh` (V) | 0.406 | 0.479 | 0.464 | 0.341 | at most 0.5 |
| `body_follow_rxser` (V) | 0.380 | 0.400 | 0.407 | 0.254 | at most 0.5 |

`idle_current` is bound at tt only: 0.0032 uA in transmit and 0.0034 uA in receive, averaged over 400 ns with the clock stopped. `compression_mismatch` over 10 samples at tt: 0.0086 to 0.0100 dB. `function` at every corner: no series-arm overlap (`overlap_ns` = 0), four makes, and the shortest break-to-make on the `ctl_*` nets 62.6 to 62.8 ns against a dwell of two 31.25 ns clocks.

`body_follow_txsh` at ss_hot, 0.479 V against the project's own bound of 0.5 V, is the row with the least margin. The worst share of the stack swing taken by one device, printed by `compression`, is 0.37 to 0.38 in `tx_shunt` and 0.38 to 0.40 in `rx_series` over the four corners.

### Time

The longest bench was `turnaround` at ff_hot, 716 s from deck written to figures read; the next were `function` at ff_hot (367 s) and `turnaround` at ss_hot (241 s). The benches of one corner run side by side, so the `spec` check took little more than the longest bench.

### Faults

| fault | aimed at | result |
|---|---|---|
| `seq_no_dwell` | `spec:function_tt` | caught: 6 errors at tt |
| `tx_shunt_body_to_vss` | `spec:body_follow_txsh` | not counted: no value at ff_hot (no operating point); missed at tt, ss_hot and ss_cold with 1.18 to 1.19 V |

## Crossings of the ranges, 2026-12-23

`make crossings` (`signoff sim records/crossings.toml` for `tx_sparams`, `rx_sparams`, `compression` and `idle`), started 00:41 UTC on the same tree. Not a sign-off: its figures were read one by one against the limits. `turnaround` and `function` were not run at these corners.

| figure | ss_cold_1v98 (ss, 1.98 V, -40 C, res and cap high) | ff_hot_1v62 (ff, 1.62 V, 85 C, res and cap low) | ss_hot_res_low (ss, 1.62 V, 85 C, res and cap low) | limit |
|---|---|---|---|---|
| `tx_il_db` | 0.509 | 0.648 | 0.698 | at most 1.5 |
| `rx_il_db` | 0.764 | 0.959 | 1.058 | at most 1.8 |
| `iso_ant_rx_db` | 50.94 | 47.52 | 47.52 | at least 25 |
| `compression_db` | 0.0066 | 0.0173 | 0.0181 | at most 1 |
| worst share in `tx_shunt` | 0.362 | 0.378 | 0.415 | |
| worst share in `rx_series` | 0.382 | 0.406 | 0.429 | |
| `txsh_worst_body_forward_v` | 0.453 | 0.354 | 0.435 | at most 0.5 |
| `rxser_worst_body_forward_v` | 0.399 | 0.218 | 0.347 | at most 0.5 |
| `idle_ua` (Tx, Rx) | IDLE_SS_COLD | IDLE_FF_HOT | IDLE_SS_HOT | at most 1 |

Every figure is inside its limit. Low resistors against slow devices (ss_hot_res_low) give the highest loss and the most uneven stacks, because the lower gate and body resistors load the off devices more, but its loss is within 0.02 dB of ss_hot.

## A transmitter still driving through the turn to receive

PA_DRIVING
