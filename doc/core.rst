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
- The four source units are in one row with a dummy at each end. The
  sixteen sink units are in one row with a dummy at each end and a
  substrate tap after every second device.
- Each trim leg has its own row, centred on the axis, over a substrate tap
  of its own length. The legs are copies of the sink unit's width and 4
  to 32 times its length, so the longest (896 um) sets the width of the
  core, about 899 by 223 um. Legs folded as series stacks of 112 um
  units made the core about 123 by 318 um but slowed the start-up past
  its row, and were reverted (Design failures, Drawn core).
- The two capacitors are sixteen 1 pF units in a 4 by 4 checkerboard, so
  the vgp and vgn halves share a centroid. Every unit has a vgp line on
  one side and a vgn line on the other and reaches its own line by the
  same short tab. The array adds about 103 fF between vgp and vgn and
  75 fF between intp and intn, equal on both sides.
- Sizes and unit counts are one table at the top of the script, which is
  checked against ``circuits/core.spice`` before anything is drawn.

Results
-------

From ``signoff run signoff/core.toml`` on the work tree:

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC (kit deck, one thread)
     - no errors
   * - LVS
     - match
   * - extraction
     - capacitance only, about 1.1 pF of wiring
   * - direction_charge, at most 0.02 fC a side
     - 0.099 to 0.103 fC over the three corners, extracted (missed, listed)
   * - fault ``tests/faults/capacitor_via.patch``
     - caught by LVS

The row drives the core alone from bench sources with the two virtual
grounds held 5 mV apart and DUMP between them, flips the select in an idle
slot between 16 single pulses, and divides the net charge by the number of
changes. Its figure comes mostly from the 0.3 ns make-before-break overlap
at the opening edge, during which DUMP and the selected virtual ground are
connected through both switches (Design failures, section Drawn core).
