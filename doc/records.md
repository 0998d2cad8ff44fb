# Recorded runs

Every figure here comes from the schematic: no block is drawn yet, so no figure contains extracted wiring. The arms carry the estimated strap and contact resistance of `doc/design_notes.md`, so every loss below contains it.

## Full sign-off run, 2026-12-23

`signoff run signoff/gleam_antenna.toml` (signoff 1.6c) on 8 cores, on the schematic, started 04:16 UTC on the tree of commit 91380bd with the changes of the next commit applied (each bench on its solver, `compression` with 0.1 ps steps, docs); no cell, bench, measurement or configuration differed from that commit. The `spec` check took 1135 s and the `faults` check 409 s. Its verdict was SIGNOFF OPEN: what failed is on the pending list (the rows not built yet and the fault `tx_shunt_body_to_vss`).

Three earlier full runs that day are superseded: one at 00:08 UTC (commit 9ef7053, the default solver for every bench and 4 ps steps in `compression`); one at 02:16 UTC with KLU for every bench and 4 ps steps, whose `faults` check could not run `tx_shunt_island_to_vss` (`doc/failures.md`); and one at 03:38 UTC with KLU for every bench but `compression`, which ran as committed, whose figures equal this run's except the times of `turnaround` and `function` (within 0.8 ns) and whose faults gave the same results. The verdict of the committed tree is that of the CI run below.

### Rows at each corner

| row | tt | ss_hot | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| `tx_il` (dB, 2.45 GHz) | 0.550 | 0.696 | 0.566 | 0.596 | at most 1.5 |
| `rx_il` (dB, 2.45 GHz) | 0.836 | 1.041 | 0.846 | 0.903 | at most 1.8 |
| `isolation` ant to rx in Tx (dB) | 50.15 | 47.05 | 49.79 | 49.26 | at least 25 |
| `compression` at 12 dBm (dB) | 0.0120 | 0.0197 | 0.0142 | 0.0130 | at most 1 |
| `turnaround_to_tx` (ns) | 166.5 | 171.0 | 169.0 | 165.7 | at most 250 |
| `turnaround_to_rx` (ns) | 169.4 | 175.9 | 173.5 | 166.5 | at most 250 |
| `function` errors | 0 | 0 | 0 | 0 | 0 |
| `body_follow_txser` (V) | 0.143 | 0.171 | 0.153 | 0.146 | at most 0.5 |
| `body_follow_txser_negative` (V) | -0.161 | -0.162 | -0.175 | -0.126 | at least -0.5 |
| `body_follow_txsh` (V) | 0.387 | 0.408 | 0.406 | 0.382 | at most 0.5 |
| `body_follow_rxser` (V) | 0.354 | 0.372 | 0.371 | 0.341 | at most 0.5 |
| worst share in `tx_shunt` | 0.372 | 0.393 | 0.368 | 0.379 | |
| worst share in `rx_series` | 0.390 | 0.407 | 0.389 | 0.396 | |

`idle_current` is bound at tt only: 0.0031 uA in transmit and 0.0037 uA in receive, averaged over 400 ns with the clock stopped. `compression_mismatch` over 10 samples at tt: 0.0118 to 0.0132 dB. `function` at every corner: no series-arm overlap (`overlap_ns` = 0), four makes, and the shortest break-to-make on the `ctl_*` nets 62.6 to 62.8 ns against a dwell of two 31.25 ns clocks.

`body_follow_txsh` at ss_hot, 0.408 V against the project's own bound of 0.5 V, is the row with the least margin. A step study (`doc/failures.md`) puts the step error of the body figures at about 0.015 V.

### Time

The longest bench was `turnaround` at ff_hot, 863 s from deck written to figures read; the next were `idle` at tt (549 s) and `function` at ff_hot (444 s). Each `compression` run took about 145 s. `signoff` runs the benches side by side on the 8 cores, so the `spec` check took little more than the longest bench and the wait for a free core.

### Faults

| fault | aimed at | result |
|---|---|---|
| `seq_no_dwell` | `spec:function_tt` | caught: 6 errors at tt |
| `tx_shunt_island_to_vss` | `spec:body_follow_txsh` | caught: 1.249 to 1.272 V at all four corners |
| `tx_shunt_body_to_vss` | `spec:body_follow_txsh` | not counted: no value at ff_hot (no operating point with either solver, `doc/failures.md`); the row fails at tt, ss_hot and ss_cold with 1.167 to 1.182 V; a listed miss |

## CI run of commit 9a8ceca, 2026-12-23

`.ci/run` on a clean clone of commit 9a8ceca with `../shared` beside it and an empty `HOME`, started 04:42 UTC on 8 cores: apt packages, the Python environment and the sequencer built from source, 122 tests passed, then `signoff run signoff/gleam_antenna.toml` ended SIGNOFF OPEN (`spec` 1016 s, `faults` 382 s), exit 0. The whole of `.ci/run` took 1434 s. Every figure equalled the full run above to the printed digits; the longest bench was `turnaround` at ff_hot (775 s). This is the verdict of that commit: not signed off, with what fails on `signoff/pending`.

## Crossings of the ranges, 2026-12-23

`make crossings` (`signoff sim records/crossings.toml`, one bench at a time) on the schematic. `tx_sparams`, `rx_sparams`, `compression` and `idle` come from the run started 03:52 UTC, in which the configuration named KLU as the solver and `compression` selected the default solver and 0.1 ps steps in its deck; that is the solver each of the four benches runs on as committed. `function` comes from the run started 00:55 UTC on the tree of commit 91380bd, in which `function` and its configuration were as committed; the `function` run of 03:52 had KLU as the configuration's solver and stopped at ff_hot_1v62 (`doc/failures.md`), and was not repeated with the default solver. Not a sign-off: the figures were read one by one against the limits. `turnaround` was not run at these corners.

| figure | ss_cold_1v98 (ss, 1.98 V, -40 C, res and cap high) | ff_hot_1v62 (ff, 1.62 V, 85 C, res and cap low) | ss_hot_res_low (ss, 1.62 V, 85 C, res and cap low) | limit |
|---|---|---|---|---|
| `tx_il_db` | 0.510 | 0.648 | 0.702 | at most 1.5 |
| `rx_il_db` | 0.764 | 0.979 | 1.074 | at most 1.8 |
| `iso_ant_rx_db` | 50.94 | 48.46 | 47.53 | at least 25 |
| `compression_db` | 0.0076 | 0.0177 | 0.0193 | at most 1 |
| worst share in `tx_shunt` | 0.364 | 0.386 | 0.422 | |
| worst share in `rx_series` | 0.385 | 0.401 | 0.433 | |
| `txsh_worst_body_forward_v` | 0.401 | 0.388 | 0.418 | at most 0.5 |
| `rxser_worst_body_forward_v` | 0.368 | 0.348 | 0.378 | at most 0.5 |
| `txser_body_error_v` (high, low) | 0.157, -0.159 | 0.138, -0.147 | 0.173, -0.155 | within 0.5 |
| `function` errors, overlap | 0, 0 ns | 0, 0 ns | 0, 0 ns | 0 |
| `function` shortest break to make (ns) | 62.64 | 62.65 | 62.70 | at least the dwell |
| `idle_ua` (Tx, Rx) | 0.0004, 0.0018 | 0.531, 0.520 | 0.0068, 0.0072 | at most 1 (bound at tt) |

Every figure is inside its limit. Low resistors against slow devices (ss_hot_res_low) give the highest loss and the most uneven stacks, because the lower gate and body resistors load the off devices more, but its loss is within 0.04 dB of ss_hot. The idle current at ff_hot_1v62, about half of the limit that binds at tt, is junction and cell leakage of fast devices at 85 C.

## A transmitter still driving through the turn to receive

`make pa-driving` (`signoff sim records/pa_driving.toml pa_driving`), started 00:45 UTC on 2026-12-23 on the tree of commit 9ef7053 with later changes uncommitted, on the schematic; `pa_driving` and its configuration were as committed. A run with KLU as the solver (04:02 UTC) agreed within 0.01 V at `tx` and 7 uV at `rx` in isolate. The whole circuit with the sequencer turns from transmit to receive while a 50 ohm source keeps driving 12 dBm available into `tx` through the mode edge and after it, as from a power amplifier switched off late. Not a sign-off: the specification has no row for this case, and its figures were read against the review's concern (R6 in `doc/design_review.rst`), that the off `tx_series` device must not see a swing that turns it on.

| figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| peak at `tx` in transmit (V) | 1.304 | 1.322 | 1.303 | 1.318 |
| peak at `tx` in receive, PA still on (V) | 0.383 | 0.496 | 0.383 | 0.436 |
| peak at `ant` in receive (mV) | 9.1 | 13.0 | 9.4 | 10.0 |
| peak at `rx` in receive (mV) | 7.9 | 10.8 | 8.1 | 8.5 |
| peak at `rx` in isolate (uV) | 58 | 113 | 66 | 70 |

In receive the on `tx_shunt` stack holds `tx` to 0.50 V at most (ss_hot), so the off `tx_series` device has at most 0.50 V across it, against 0.94 to 1.27 V that the review worked out for a 3 x 100 um stack. What reaches the LNA is 10.8 mV at most.
