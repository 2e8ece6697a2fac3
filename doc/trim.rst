Sink trim
=========

The sink carries four binary trim legs next to its sixteen unit devices. Each leg is a series
stack of sink units (32, 16, 8 and 4 for trim0 to trim3), so its weight tracks the sink over
corners. A leg always conducts and is steered either into the regulated sink drain or to vdda.
Switching a leg off instead changed the gate leakage that the sink bias supplies, and that moved
the sink by about 0.3% per leg.

Code 8 is the middle. The iref sink branch is scaled by 16/16.25 so that the code-8 leg is part
of the nominal sink current.

Search
------

The imbalance is the source current minus the sink current over the source current, in percent,
with both cells dumping. A positive value means the sink is short.

- Start at code 0. For trim3 down to trim0, set the bit and keep it if the imbalance is still
  positive. These are four sign decisions.
- The code found and the next code up now bracket the zero crossing. Both are measured and the
  one of smaller magnitude is kept. At code 15 there is no upper neighbour.

With monotonic steps of at most 0.4% the result is within half a step of zero.

Measurement
-----------

``scripts/trim_search.py`` is the command bench of the trim row. It reads the imbalance at all
16 codes from operating points in one ngspice session, so every reading shares one mismatch draw,
and hands them to the search through a ``measure(code)`` callable. The chosen code is then
checked in a second session against its operating point and against the mean dump current of a
3 us transient. The bench fails if a simulation fails, a reading is missing or garbled, ngspice
falls back to a transient operating point, or the checks disagree by more than 0.05%.

Status
------

Schematic, typical corner, no mismatch (``signoff sim`` with ``--samples 0``): the sweep gave
steps of 0.12%, 0.39%, 0.77% and 1.54% for trim0 to trim3 and -0.03% at code 8, but every
operating point came from ngspice's transient fallback. A 12 us transient at code 8 settled
near -0.45%, so these readings are not yet DC values and the bench stops with an error. The
slow part is VCM, which sags by the dump current through the divider of vcmgen. The trim row
has not been met, and the slow and fast corners were not run.
