# Design failures

Each failure met while the first cut was brought up, with its cause and fix.

## Deep n-well diode reversed

The first operating point of every arm failed, and one converged to a deep n-well at -16.8 V. The `ps2dn` diode had been written with its terminals swapped (anode on the deep n-well, cathode on `vss`), so the 100 kohm return from `vdd` fed a forward-biased junction. The anode of `sky130_fd_pr__model__parasitic__diode_ps2dn` is the substrate and the cathode is the deep n-well, as for `pw2dn` the anode is the p-well. Every arm now has `xdnw vss dnw`, and every deep n-well sits at `vdd` in the operating point.

## Inner stack nodes pumped negative

At 12 dBm the inner nodes of the off `rx_series` stack settled 0.18 to 0.22 V below ground and the bodies of its devices 0.2 to 0.6 V below ground, because the body and drain junctions rectify the swing and the inner nodes have no DC path. The shares printed by `compression` then counted the offset as swing. Drain-source resistors of 50 kohm (`res_high_po`) now return every inner node to 0 V. At 2.45 GHz they are more than 50 times the reactance of the off devices, so they do not change the division.

## Balancing capacitors too small

With 25 fF across the top device and 8 fF across the middle one, the top device of `rx_series` took 0.70 of the stack swing at ff_hot and the top device of `tx_shunt` 0.54. Larger capacitors were swept (`doc/design_notes.md`). In `rx_series` the worst share moves to the rx-side device as the top capacitor grows, because the three islands share one deep n-well, which couples the antenna swing into the lower nodes. The chosen 7 um and 4 um MIM capacitors give 0.36 in `tx_shunt` and 0.44 in `rx_series`.

## Planted body fault not caught by compression

A `tx_shunt` device with its body tied to `vss` raised the compression at tt only from 0.01 to 0.14 dB, so the compression row could not catch it. The device's body junction, however, was forward-biased by 1.2 V on the negative peaks, against 0.3 to 0.4 V with a floating body. The project rows `body_follow_txsh` and `body_follow_rxser` hold the forward body bias of every stacked device below 0.5 V, and the fault is aimed at the first of them.

## Repeated time points in ngspice output

`measure.function` refused a `wrdata` file whose time column repeated a value at a clock breakpoint, because ngspice prints several points of one breakpoint with the same rounded time. The reader now keeps the last point of a repeated time and still refuses time that goes backwards, and the decks print 15 digits.

## Pulse source altered with unit suffixes

The second run of `turnaround` changed its mode source with `alter @vmode[pulse] = [...]` written with suffixes (`286.35n`), which ngspice does not read inside a vector. The values are now written in exponent form.

## Time step too small at clock edges

The first `turnaround` and `function` runs of the whole circuit stopped with "timestep too small" near clock edges, at several corners. The sequencer's flip-flops are the kit's transistor netlists without wiring capacitance, so their internal nodes carry only the devices' own charge, and at a fast edge the step control shrank the step without end. The configuration's `[spice]` options now set `cshunt=1e-16`, which puts 0.1 fF from every node to ground, well below the roughly 1 fF of the smallest gate that any node drives. With it every corner ran to its end.

## Power-up state of the register

With `.ic` set on the state outputs alone, the master and slave nodes of a flip-flop could start opposite to the output at the slow corners, so the first clock edge before reset flipped a state bit and `function` counted one error at ss_hot and ss_cold, in the case that starts with both series bits set. The deck now sets the flip-flop's internal storage node as well as its output, so the register powers up in one consistent state.

## Planted body fault with no operating point at ff_hot

The first planted circuit fault, `tx_shunt_body_to_vss`, moves the body terminal of the top `tx_shunt` device to `vss` and leaves the island node on its body resistor and its `pw2dn` diode to the deep n-well alone. At ff_hot its `compression` run found no operating point, so `body_follow_txsh` had no value there and `signoff run` could not count the fault as caught, although the row failed at the other three corners (1.18 to 1.19 V). A deck of three parts (a 20 kohm `res_high_po` from a node to ground, a `pw2dn` diode from that node to a deep n-well, and the well on 100 kohm to 1.98 V) fails the same way with the ff parameters, even at 27 C, and converges with the tt parameters; in the product every island also holds the body junctions of its device, and every corner converges. The fault stays in and is listed as a miss in `signoff/pending`. A second fault, `tx_shunt_island_to_vss`, ties the whole island to `vss` in place of its body resistor, which is how a tap wired to ground would be drawn; its ff_hot `compression` run converges and misses `body_follow_txsh` with 1.27 V (`signoff sim signoff/gleam_antenna.toml compression --corner ff_hot` on a patched copy).
