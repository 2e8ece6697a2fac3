Drawn core
==========

The core contains the source and sink cells, their trim legs, the window,
dump, cascode and select switches, the reset gates and the two 8 pF
integrating capacitors. ``layout/core.py`` draws it with klayout.db and the
kit's PCells (``make layout`` writes ``build/layout/core.gds``), and
``signoff/core.toml`` holds it to DRC, LVS and a capacitance-only
extraction. Every bench of ``signoff/ishcidac.toml`` simulates the
extracted core.

.. image:: core_layout.png
   :width: 100%

Arrangement
-----------

- The switches, cascodes and trim logic sit in two rows, PMOS above NMOS,
  aligned column by column and mirrored about the vertical axis. The
  reset and select gates to vgp are on the left and those to vgn on the
  right, with the window switches on the axis.
- The four source units are in one row with a dummy at each end.
- The sixteen sink units are in four rows of four, each row over its own
  substrate tap, with the two dummies in a row below them.
- The trim ladder's fourteen units, each the sink unit's size, are in
  rows of four below the dummies, from vssa up: each series unit is
  followed by the two units of the leg that leaves the node above it,
  and the termination comes last. The four nets that two rows share
  climb between their channels in Metal3 right of the switches. The
  ladder shares no centroid with the sink, and the trim takes up the
  gradient between them.
- The core is about 123 by 259 um (31,777 um2), about as wide as its
  capacitor array (116 um). Single legs 4 to 32 sink units long had made
  it about 899 by 223 um, and legs folded as series stacks of 112 um
  units about 123 by 318 um, but both kinds of leg held the start-up
  past its row (Design failures, Drawn core).
- The two capacitors are sixteen 1 pF units in a 4 by 4 checkerboard, so
  the vgp and vgn halves share a centroid. Every unit has a vgp line on
  one side and a vgn line on the other and reaches its own line by the
  same short tab. The array adds about 103 fF between vgp and vgn and
  75 fF between intp and intn, equal on both sides.
- Sizes and unit counts are one table at the top of the script, which is
  checked against ``circuits/core.spice`` before anything is drawn.

Results
-------

From ``signoff run signoff/core.toml`` on the work tree with the trim ladder:

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC (kit deck, one thread)
     - no errors
   * - LVS
     - match
   * - extraction
     - capacitance only, about 1.2 pF of wiring
   * - direction_charge, at most 0.02 fC a side
     - 0.099 / 0.101 / 0.103 fC at slow_cold / typical / fast_hot,
       extracted (missed, listed)
   * - fault ``tests/faults/capacitor_via.patch``
     - caught by LVS

The row drives the core alone from bench sources with the two virtual
grounds held 5 mV apart and DUMP between them, flips the select in an idle
slot between 16 single pulses, and divides the net charge by the number of
changes. Its figure comes mostly from the 0.3 ns make-before-break overlap
at the opening edge, during which DUMP and the selected virtual ground are
connected through both switches (Design failures, section Drawn core).
