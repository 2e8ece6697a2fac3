Sink trim
=========

The sink carries four binary trim legs next to its sixteen unit devices. Each leg is one device
of the sink unit's width and 32, 16, 8 or 4 times its length (trim0 to trim3), so its weight
tracks the sink over corners. A leg always conducts and is steered either into the regulated sink drain or to vdda.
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
  one of smaller magnitude is kept (the lower one on a tie). At code 15 there is no upper
  neighbour.

The search reads at most six operating points. With monotonic steps of at most 0.4% the result
is within half a step of zero.

The search reads currents inside the IP, the net current into DUMP and the source current in
the core supply, and no pin gives either of them. We run it in simulation, on each
mismatch sample (Measurement). A code chosen on a chip from the drift of the output common mode
over a run of pulses without a refresh balances the charge that each cell delivers per pulse
instead. That is not the figure of the imbalance row, which is defined on the DC currents, so
the two codes need not agree.

Measurement
-----------

``scripts/trim_search.py`` is the command bench of the trim row. It simulates vcmgen, bias,
iref, both regulating amplifiers and the core from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``.
The window switches are open, the dump switches closed and the integrator nodes held at VCM
through the reset switches. An ammeter in DUMP reads the net current that the two cells return
to VCM, and one in the core supply reads the source current (together with the trim
legs steered to vdda, at most 3% of it).

Every reading of a run comes from one ngspice session in pipe mode, so all of them share one
mismatch draw. The script sets the trim pins, asks for an operating point and reads the answer,
which keeps the search itself in Python.

Each reading is a DC operating point. We use ``.option rshunt=1e12`` from the configuration and
nodesets near the working point, because without them Newton, gmin stepping and source stepping
all fail on most mismatch samples. ngspice then falls back to a transient operating point, which
need not be DC (1.52% read at code 0 where DC gives 1.11%). The bench fails when the log of any
step contains "Transient op started", an error, an aborted analysis or a failed measurement, and
when a reading is missing, repeated or not a finite number.

The chosen code is then confirmed in a transient. It starts at the operating point of the code
below (code 1 when code 0 is chosen), switches the trim pins to the chosen code at 100 ns with
2 ns edges through 1 kOhm, runs for 12 us and averages both currents from 10 us to 12 us. The
slowest part of the settling is VCM, whose divider moves with the dump current. The transient
must agree with the operating point within 0.02%. Its own accuracy is about 0.01% (reltol of
1e-4 on 20 uA), and 0.02% is a tenth of a trim step, well short of an error that would change
the kept code.

The bench prints these figures.

========================= ===================================================
figure                    meaning
========================= ===================================================
``trim_code``             code chosen by the search
``imbalance_signed_pct``  imbalance at that code, source minus sink, in %
``imbalance_pct``         its magnitude, judged by the imbalance_trimmed row
========================= ===================================================

Lines starting with ``#`` list each reading in the order of the search and the transient check.

Status
------

The core is simulated from its extracted layout (capacitance only) and the other blocks from
their schematics. In the clean-clone CI run of commit b13a6b9 the search picked code 8 without
mismatch at typical, slow_cold and fast_hot (0.011%, 0.038% and 0.026%), and the 16 mismatch
samples at typical read 0.014% to 0.095%. Every transient check agreed with its operating point
within 0.02%. The trim0 step is about 0.19% at typical.

Temperature
-----------

The trim is found once, at 27 C. We ran the search at typical (tt, 3.3 V) at 0 C, 27 C and 85 C
on the 16 mismatch samples and without mismatch (``signoff sim signoff/ishcidac.toml trim
--corner typical --samples 16 --at temp=0,27,85`` on the revision that added this section,
extracted core) and read, at each temperature, the imbalance of the code that
the search picked at 27 C. The search visits that code at every temperature, so no extra
reading is needed.

============ ====== ============ ============ ============
sample       code   at 0 C       at 27 C      at 85 C
============ ====== ============ ============ ============
nominal      8      -0.018%      -0.011%      +0.027%
1            7      +0.063%      +0.065%      +0.093%
2            9      -0.066%      -0.068%      -0.046%
3            9      -0.089%      -0.085%      -0.054%
4            8      +0.014%      +0.013%      +0.039%
5            8      +0.037%      +0.046%      +0.089%
6            8      -0.044%      -0.032%      +0.016%
7            7      -0.030%      -0.014%      +0.043%
8            8      +0.021%      +0.037%      +0.097%
9            5      -0.001%      +0.023%      +0.095%
10           4      +0.047%      +0.077%      +0.159%
11           7      +0.050%      +0.072%      +0.141%
12           8      -0.089%      -0.074%      -0.021%
13           10     +0.049%      +0.042%      +0.053%
14           7      +0.012%      +0.024%      +0.071%
15           8      +0.041%      +0.051%      +0.095%
16           7      +0.097%      +0.095%      +0.114%
============ ====== ============ ============ ============

The worst is 0.159% at 85 C (sample 10), inside the 0.2% of the imbalance row, so a trim found
at room temperature holds over the temperature range at typical. The drift is mostly towards a
short sink at 85 C.
