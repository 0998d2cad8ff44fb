# Design notes

The switch is series-shunt with resistive body floating. Every switch device is an `sky130_fd_pr__nfet_01v8` at the minimum length of 0.15 um, drawn in fingers of 5 um, each device in its own p-well island inside the deep n-well of its arm. The two arms that are off in transmit (`tx_shunt` and `rx_series`) are stacks of three devices, so that the 12 dBm swing is divided before any off gate, which sits at 0 V, sees its threshold.

## Device figures

The sizes start from one device of 100 um (20 fingers) at the switch's own bias, with its gate and body on 20 kohm and every terminal at 0 V DC. These are schematic figures of the `device` bench (`signoff sim signoff/gleam_antenna.toml device --corner CORNER`).

| corner | Ron·W (ohm·um) | Coff at 2.45 GHz (fF/um) | off conductance (uS/um) |
|---|---|---|---|
| tt | 764 | 0.346 | 0.326 |
| ss_hot | 1070 | 0.387 | 0.278 |
| ss_cold | 761 | 0.360 | 0.327 |
| ff_hot | 942 | 0.332 | 0.234 |

A one-device AC run at tt gives a gate capacitance of 1.52 fF/um on and 0.76 fF/um off, and 1.23 fF/um from body to the other terminals. A `res_high_po` of 0.35 um width gives about 995 ohm/um plus 960 ohm of heads at tt.

## Arms

| arm | devices | on resistance at ss_hot | gate resistor | body resistor |
|---|---|---|---|---|
| `tx_series` | 1 x 200 um | 5.3 ohm | 24 kohm | 40 kohm |
| `tx_shunt` | 3 x 300 um | 10.7 ohm | 16 kohm each | 27 kohm each |
| `rx_series` | 3 x 400 um | 8.0 ohm | 12 kohm each | 20 kohm each |
| `rx_shunt` | 1 x 200 um | 5.3 ohm | 24 kohm | 40 kohm |

The gate resistors scale as 4.8 Mohm·um over the device width. With the off gate capacitance this gives wRC of 40 or more at the low resistor corner, so the off gates follow the swing. With the on gate capacitance it gives a time constant below 10 ns at the high resistor corner, which the turnaround budget needs. The body resistors scale as 8 Mohm·um, twice the lower bound set by the body capacitance.

Each stack carries kit MIM capacitors across its top device (7 x 7 um, about 100 fF) and its middle device (4 x 4 um, about 35 fF), and a 50 kohm `res_high_po` across every device. The resistors hold the inner nodes at 0 V DC under a 12 dBm drive. The deep n-well of each arm returns to `vdd` through 100 kohm, so the p-well junctions do not tie the bodies to AC ground.

The arm drivers are two inverters, the output stage 8 um of pfet and 4 um of nfet, about 200 ohm against the 4 kohm of a stack's gate resistors in parallel.

## Straps and contacts

The schematic carries the strap and contact resistance that a capacitance-only extraction will not see, as series resistors at the ends of each arm: 1.16 ohm in `tx_series`, 2 ohm in `rx_series` and 1 ohm in each shunt arm. These are the estimates of the loss budget (0.10 dB in transmit and 0.17 dB in receive). Every printed loss contains them. When the core is drawn they must be recomputed from the drawn straps and kept in series with the extracted arms.

## Stack division

At 12 dBm the off stacks divide unevenly, because the island and deep n-well junctions load the inner nodes. The `compression` bench prints the share of each stacked device, the largest |Vds| over the largest swing across its stack, over the last 20 cycles. The capacitor sizes were found by running the `compression` deck at ff_hot on the schematic with the capacitors varied by hand, outside `signoff run`.

| attempt | `tx_shunt` top, middle | `rx_series` top, middle | drain-source resistors | worst share `tx_shunt` | worst share `rx_series` |
|---|---|---|---|---|---|
| 1 | 3.4, 2 um | 3.4, 2 um | no | 0.54 | 0.71 |
| 2 | 7, 4 um | 7, 4 um | no | 0.37 | 0.51 |
| 3 | 7, 4 um | 7, 4 um | yes | 0.36 | 0.44 |
| 4 | 9, 5 um | 9, 5 um | yes | 0.39 | 0.42 |
| 5 | 7, 5 um | 11, 5 um | yes | 0.37 | 0.44 |
| 6 | 8, 4 um | 12, 8 um | yes | 0.36 | 0.50 |

The third attempt is built. The sweep was run by hand, outside any recorded run, before the configuration gained its 0.1 fF node capacitance (`cshunt`); the recorded full run of `doc/records.md` gives 0.38 and 0.40 at ff_hot for the same capacitors, so the table records the choice and `doc/records.md` holds the current figures. In `rx_series` the worst device moves from the antenna side to the rx side as the top capacitor grows, because the three islands share one deep n-well, which couples the antenna swing into the lower nodes. The target of 0.38 is therefore not reached in `rx_series`. Compression stayed below 0.01 dB at every point of the sweep at ff_hot (run with the 4 ps step that `compression` then used; `doc/failures.md` gives the step's error on the body figures), and the forward body bias of every stacked device stays below 0.5 V, which the rows `body_follow_txsh` and `body_follow_rxser` hold.

## Sequencer

The sequencer is a two-flop synchroniser on `tx_en`, a two-bit state `{tx, rx}` with the written encoding kept, and a two-bit dwell counter, 20 cells of `sky130_fd_sc_hd` after synthesis. Each series enable is its own state bit with the other bit clear, and each shunt enable is the complement of its own series enable. A mode change breaks at once to isolate and makes after exactly `DWELL` (2) clocks, toward the mode that the synchroniser holds at that moment. After reset release it makes on the fourth clock edge.
