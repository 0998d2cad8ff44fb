# gleam-antenna

gleam-antenna is a single-pole double-throw transmit/receive switch for the 2.4 GHz radio of a wireless microcontroller on SKY130. One antenna pin serves both the power amplifier and the LNA. The switch is series-shunt with resistive body floating: every switch device is an `nfet_01v8` in deep n-well, with its own `res_high_po` gate and body resistors, and the two arms that are off in transmit are stacks of three devices, so that 12 dBm of transmit input passes with less than 1 dB of compression although the off gates sit at 0 V. Inverter-chain drivers turn the arms over, and a break-before-make sequencer in SystemVerilog, clocked at 32 MHz, passes through an isolate state on every mode change so that the two series arms are never on together.

```
                 ctl_txser            ctl_rxser
                     |                    |
   tx o----+----[ tx_series ]----+----[ rx_series x3 ]----+----o rx
           |                     |                         |
     [ tx_shunt x3 ]            ant                  [ rx_shunt ]
           |                                               |
          vss     ctl_txsh                     ctl_rxsh   vss

   tx_en --> seq (32 MHz, rst_n) --> 4 x ctrl_driver --> ctl_*
```

## Ports

| port | direction | description |
|---|---|---|
| `ant` | inout | antenna, 0 V DC |
| `tx` | input | from the power amplifier, 0 V DC |
| `rx` | output | to the LNA, 0 V DC |
| `tx_en` | input | mode, high selects transmit, asynchronous to `clk` |
| `clk` | input | 32 MHz sequencer clock |
| `rst_n` | input | asynchronous reset, low holds the switch in isolate |
| `vdd` | supply | 1.62 to 1.98 V, also biases the deep n-wells |
| `vss` | ground | RF and digital ground |

| state | `tx_series` | `tx_shunt` | `rx_series` | `rx_shunt` |
|---|---|---|---|---|
| isolate (reset, and every mode change) | off | on | off | on |
| transmit | on | off | off | on |
| receive | off | on | on | off |

## Results

Every figure below comes from the schematic (no block is drawn yet), from the full run `signoff run signoff/gleam_antenna.toml` of 2026-12-23, 04:16 UTC, recorded in `doc/records.md`, as the worst over the corners tt, ss_hot, ss_cold and ff_hot. The binding rows are at 2.45 GHz.

| row | figure | worst over the corners | limit |
|---|---|---|---|
| `tx_il` | insertion loss tx to ant in transmit | 0.696 dB at ss_hot | at most 1.5 dB |
| `rx_il` | insertion loss ant to rx in receive | 1.041 dB at ss_hot | at most 1.8 dB |
| `isolation` | ant to rx in transmit | 47.0 dB at ss_hot | at least 25 dB (stretch 30 dB) |
| `compression` | gain drop at 12 dBm available, tx to ant | 0.020 dB at ss_hot | at most 1 dB |
| `compression_mismatch` | the same over 10 mismatch samples at tt | 0.013 dB | at most 1 dB |
| `turnaround_to_tx` | mode edge to within 0.1 dB of final gain | 171.0 ns at ss_hot | at most 250 ns |
| `turnaround_to_rx` | the same toward receive | 175.9 ns at ss_hot | at most 250 ns |
| `idle_current` | supply current, clock stopped, at tt | 0.0037 uA (receive) | at most 1 uA |
| `function_tt`, `function` | misrouted phases and series-arm overlaps | 0 at every corner | 0 |
| `body_follow_txsh` (project row) | forward body bias in the off `tx_shunt` stack | 0.408 V at ss_hot | at most 0.5 V |
| `body_follow_rxser` (project row) | forward body bias in the off `rx_series` stack | 0.372 V at ss_hot | at most 0.5 V |
| `body_follow_txser` (project rows) | body of the on `tx_series` device against its channel | +0.171 V, -0.175 V | within 0.5 V |

![insertion loss and isolation over the band](doc/sparams.png)

![turnaround at tt](doc/turnaround.png)

The two plots are generated files, written by `make plots` (`scripts/datasheet_plots.py`) from the run folders of the same full run: the loss of both paths and the isolation over 2.40 to 2.50 GHz at the four corners, and the gain per RF cycle through both turns at tt, with the mode edge marked.

The rows not yet built (the model, the sequencer's own bench and flow, the layout) and every unmet figure are listed in `signoff/pending`, which CI prints.

## Sign-off

The project's sign-off is the `signoff` command installed on the machine (`signoff help`), which this project needs and does not contain. It runs the benches at every corner and mismatch sample and holds each figure to the limits of the specification in `signoff/gleam_antenna.limits.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list. The run of the results table ended SIGNOFF OPEN, so gleam-antenna is not signed off.

## Use

The machine needs ngspice, Yosys, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT` and `signoff`. The Python packages of `requirements.txt` are installed into `build/venv` by the Makefile.

The main job runs every bench at the typical corner and leaves its table in `build/signoff`:

    make typical

The tests (measurement code, sequencer bench and proofs) run with:

    make test

`.ci/run` builds everything from source, runs the tests, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`. `make signoff` runs the whole sign-off alone. Outside CI, `make pa-driving` runs the recorded case of a power amplifier still driving 12 dBm through the turn to receive, `make crossings` runs the shortest benches at the crossings of the supply and temperature ranges, and `make plots` redraws the two plots from the last whole run; their results are in `doc/records.md`.

## Layout of the tree

| folder | contents |
|---|---|
| `cells/` | the blocks as hand-written SPICE, one a file |
| `rtl/` | the sequencer |
| `benches/` | ngspice testbenches |
| `measure/` | measurement scripts that the benches' post steps run |
| `scripts/` | the sequencer's synthesis script and its SPICE writer |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `records/` | configuration of recorded runs outside CI |
| `tests/` | tests, their cases and the planted faults |
| `doc/` | design notes, review, records and design failures |
