Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
who were given only the requirements and the plan. Each finding below is a case
that was worked through by hand on the kit's model parameters. The first ten
came with the plan. S1 came from a second reading of the plan and the
specification. The last column names the test or run that covers the case in
this tree, or says that it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - Tx at 12 dBm, ff_hot: the floating body sits half of Vds forward of the
       lower terminal, which lowers Vth to about 0.28 V, so an off device
       conducts at about 0.56 V of Vds instead of 0.80 V.
     - high
     - Compression budget redone with forward body bias. The transient at
       ff_hot was run before anything else was polished.
     - ``compression`` at every corner and ten mismatch samples, printing each
       stacked device's peak Vgs, Vgd, Vbs, Vbd and share; rows
       ``body_follow_*`` hold the forward body bias below 0.5 V.
   * - R2
     - Same case: the body and deep n-well junctions load the inner stack
       nodes, so the top device takes about half of the swing.
     - high
     - Kit MIM capacitors across the top and middle device of each stack, and
       drain-source resistors that hold the inner nodes at 0 V DC. In the
       recorded full run (``doc/records.md``) the worst share is 0.37 to 0.39
       in ``tx_shunt`` and 0.39 to 0.41 in ``rx_series`` over the four
       corners, and up to 0.42 and 0.43 at the crossings, so the 0.38 target
       of the plan is not reached everywhere. Compression stays below
       0.03 dB and the forward body bias at most 0.42 V.
     - ``compression`` prints the shares at every corner; ``make crossings``
       ran it at the crossings of the ranges (``doc/records.md``).
   * - R3
     - Power-up before ``rst_n``: a re-encoded state machine held 3'b110 and
       turned both series enables on.
     - high
     - Written encoding kept (``fsm_encoding = "none"``), and each series
       enable is decoded with the other series bit clear.
     - ``tests/test_seq_safe.py`` proves on the synthesised netlist, from
       every register value, that both series enables are never on;
       ``function`` starts with both series state bits set before reset.
   * - R4
     - A second mode edge inside the dwell cost a second sequence, and a reset
       release with ``tx_en`` high briefly asked for Rx.
     - medium
     - The make step goes to the mode that the synchroniser holds at the end
       of the dwell, and no make comes before a real sample after reset.
     - ``function`` (second edge inside a dwell, release with ``tx_en``
       high); ``tests/seq/seq_tb.sv`` with short pulses.
   * - R5
     - The planted dwell fault could pass, because the off-going gate is
       below Vth within 17 ns and no overlap is seen.
     - medium
     - ``function`` counts as an error any make that follows its break by
       less than the dwell, on the ``ctl_*`` nets.
     - fault ``seq_no_dwell``, caught by ``spec:function_tt``.
   * - R6
     - Tx to Rx with the PA still at 12 dBm: a 3 x 100 um ``tx_shunt`` left
       0.94 to 1.27 V on the off ``tx_series``.
     - medium
     - ``tx_shunt`` is 3 x 300 um.
     - ``make pa-driving``, recorded in ``doc/records.md``.
   * - R7
     - Rx at ss_hot: gate and body resistors at wRC = 20 and the contact
       resistance that a capacitance-only extraction never sees took the
       loss past its allowance.
     - medium
     - Resistors sized for wRC of at least 40 with the off-state
       capacitance. The estimated strap and contact resistance is placed in
       series in every arm of the schematic (see S1).
     - ``tx_sparams`` and ``rx_sparams`` at every corner.
   * - R8
     - The model had no shunt-loss term, so its loss could miss the
       transistors by more than 0.25 dB.
     - medium
     - Each arm's shunt conductance is to come from the real part of its
       admittance in the block simulation.
     - Not built yet: the model is listed in ``signoff/pending``.
   * - R9
     - Tx isolation at ss_hot was 5 to 8 dB optimistic, and the binding corner
       was wrong.
     - medium
     - ``rx_shunt`` is 200 um.
     - ``tx_sparams`` at every corner, rows ``isolation`` and
       ``isolation_stretch``.
   * - R10
     - The static current estimate was added up wrong.
     - low
     - Estimate corrected.
     - ``idle`` at tt.
   * - S1
     - The loss rows could pass while the real loss misses the limit, because
       the strap and contact resistance was in no figure (an extracted Rx loss
       of 1.72 dB would pass although 1.89 dB is lost).
     - medium
     - The arms carry the estimated strap and contact resistance as series
       resistors (1.16 ohm in ``tx_series``, 2 ohm in ``rx_series``, 1 ohm in
       each shunt arm), so the printed loss contains it. Once the core is
       drawn the values must be recomputed from the drawn geometry and kept
       in series with the extracted arms.
     - ``tx_sparams`` and ``rx_sparams``; the recomputation from the layout
       is listed in ``signoff/pending`` with the layout.
