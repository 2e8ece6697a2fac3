Direction changes and pulse noise
=================================

A change of direction moves the source from one virtual ground to the
other and the sink the other way. Any charge that a cell node carries
across the change, and the charge of the select switches, lands on the
output once per change with one sign. The pulse noise of the cells adds
to every pulse. Both enter the noise budget of the SNDR row, and the model
will take them from the runs below.

Direction bench
---------------

``benches/direction.sp`` drives 30 single pulses from a refresh through
drv, the extracted core and both integrators, alternating in direction,
with the select flipped in the idle slot after each pulse. The UP and DOWN
pulse charges cancel in the difference of the first and last readings,
which leaves the charge that the 29 changes moved. The bench prints it per
change (rows direction_residual over 16 mismatch samples and
direction_residual_nominal at every corner, 5 uV a change).

.. list-table::
   :header-rows: 1

   * - run
     - typical
     - slow_cold
     - fast_hot
   * - without mismatch, uV a change
     - 2.01
     - 0.61
     - 1.85
   * - 16 mismatch samples, uV a change
     - -4.08 to +2.29
     -
     -

The figures come from the CI run of commit 83317e5 named in the README (extracted core). The step control of
the bench leaves a numerical spread of about 0.4 uV a run (Design
failures, section Benches).

Decoder schedule
----------------

``make direction-schedule`` runs the whole circuit with the decoder in
d_cosim on codes 1 and 2 alternating for 32 samples, which makes 30
changes of direction, and fits the held output to an offset, a unit step
and a drift per change. It runs with the staircase's step control
(gear, reltol 1e-3), which is about 30 times looser than that of the
direction bench, so its drift figure carries step error and is a check of
sign and size for the model, not a measurement at the microvolt level.

.. list-table::
   :header-rows: 1

   * - revision
     - typical
     - slow_cold
     - fast_hot
   * - before the overlap change (2c62b3c), uV a change
     - 17.9
     - 2.8
     - 6.0
   * - after it (83317e5), uV a change
     - stopped at 62 us, time step too small
     - 41.2
     - -7.7
   * - unit step after it, mV
     -
     - 72.8
     - 139.4
   * - with decoupling, pads and drv's wire estimates, uV a change
     - 25.4
     - not finished
     - not finished
   * - unit step, mV
     - 100.8
     -
     -

Before the decoupling and pads, the run at typical stopped with a time
step too small on vdda, as the staircase did (Design failures, Whole
circuit). The deck stays on gear. The runs of this revision at slow_cold
and fast_hot were stopped unfinished after 38 minutes, to free the
machine. Under trapezoidal integration, which the staircase used then, the
same run at typical read -127 uV a change, a drift with time that the fit
takes for a direction term.

Pulse noise
-----------

``benches/pulse_noise.sp`` holds the window of an UP pulse open and runs
.noise on both cells with iref, the gate filters and the drain-regulating
amplifiers. Each cell's output current noise into a virtual ground is
weighted by the window (21 ns), integrated from 100 Hz to 10 GHz and
referred to the differential output on 8 pF. The part below the sample
rate (614.4 kHz) is common to the pulses of one sample and is printed apart.
It is an estimate at the operating point of an open window, not a periodic
noise analysis.

.. list-table::
   :header-rows: 1

   * - figure (schematic, estimate)
     - typical
     - slow_cold
     - fast_hot
   * - charge noise of one pulse, uV (budget 16)
     - 18.3 (5.7 common)
     - 16.8 (5.0 common)
     - 20.5 (6.7 common)

The four source units carry most of it. The row is missed and listed, with
its three recorded attempts in Design failures.

Offset sweep
------------

``make offset-sweep`` runs the updown bench at typical without mismatch
with an input offset forced on the negative side's ota_int (the bench
parameter vos). The offset is stored on Cs and Cint during REFRESH, so
it should leave the residual alone. Without the cancellation the first
cut moved the residual by 0.23 mV per mV of offset difference.

.. list-table::
   :header-rows: 1

   * - forced offset, mV
     - -10
     - -5
     - 0
     - +5
     - +10
   * - updown residual, mV
     - -0.133
     - -0.096
     - -0.102
     - -0.083
     - -0.067

The residual moves by about 3.3 uV per mV of offset, a seventieth of the
first cut, and the whole sweep stays within the 0.2 mV of the updown row.
The step between -5 and 0 mV has the wrong sign, which is within the
bench's numerical spread of 0.05 mV. The figures come from
``make offset-sweep`` on revision 11aae90 (extracted core, about 6
CPU-minutes a point).
