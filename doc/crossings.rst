Crossings
=========

``make crossings`` runs each block's shortest bench once, outside CI, at
the crossings of the ranges in the specification. The corners are defined
in ``signoff/crossings/ishcidac.toml`` on top of the three corners of the
locked limits.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - passives
     - VDDA
     - temperature
   * - slow_hot
     - ss
     - typical
     - 3.0 V
     - 85 C
   * - fast_hot_low
     - ff
     - typical
     - 3.0 V
     - 85 C
   * - slow_fast_passives
     - ss
     - bcs
     - 3.0 V
     - 0 C
   * - fast_slow_passives
     - ff
     - wcs
     - 3.6 V
     - 85 C

Results
-------

The figures below come from one ``make crossings`` run on the schematic
of every block except the core, which was extracted, at the revision that
first delayed the hold behind REFRESH. Three things changed after that run
and are not in it: the staircase power-up grew from 10 us to 25 us, iref's
set resistor grew by 5.6% (unit step 105.6 to about 100 mV at typical), and
the updown and direction benches got the tighter step control (reltol 1e-5
with trtol 20 instead of 200), which moved one updown cycle at slow_cold
from -0.59 to -0.05 mV. The updown and direction figures here therefore
carry that step error.

.. list-table::
   :header-rows: 1

   * - bench, figure (limit)
     - slow_hot
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - integrator gain_db (>= 60)
     - 99.9
     - 92.6
     - 97.5
     - 93.4
   * - integrator ugb_mhz (>= 10)
     - 16.6
     - 17.1
     - 20.7
     - 15.2
   * - integrator pm_deg (>= 55), at 0 V and at the swing
     - 74.0, 70.1
     - 72.5, 69.8
     - 71.8, 67.8
     - 73.2, 71.3
   * - loops pm_deg, worst loop (>= 55)
     - 75.7 (iref)
     - 73.8 (iref)
     - 71.6 (iref)
     - 71.8 (iref)
   * - startup settle_us, 1 us / 100 us ramp (<= 20)
     - 13.9 / 12.2
     - 12.8 / 11.9
     - 10.6 / 11.0
     - 12.9 / 12.3
   * - trim code, imbalance_pct (<= 0.2)
     - 9, 0.005
     - 8, 0.089
     - 8, 0.073
     - 8, 0.045
   * - refresh residual_mv (<= 1), vcm move in the rebuild (< 3 mV)
     - 0.0006, 0.37
     - 0.0003, 0.42
     - 0.00002, 0.46
     - 0.0005, 0.37
   * - updown residual_mv (<= 0.2), step error above
     - 0.224
     - 0.195
     - 0.495
     - 0.216
   * - direction residual_uv (<= 5), step error above
     - 0.93
     - 0.76
     - 0.87
     - 3.74
   * - staircase error_pct_fs (<= 0.5)
     - 1.63
     - stopped
     - not run
     - not run

Notes
-----

- Every block kept working at every crossing. Loops, integrator, startup,
  trim and refresh meet their rows with margin.
- The staircase at slow_hot missed with the 10 us power-up, for the cause
  found at the typical corner in the same revision (the sink bias was
  still settling, see Design failures, section Core and iref). The run at
  fast_hot_low was stopped when that was found, and neither has been
  rerun with the longer power-up. Both are listed in signoff/pending.
- At slow_hot the trim search picks code 9 rather than 8 (0.005%
  imbalance), which is still inside the trim range.
- The updown figures over 0.2 mV come from the looser step control and are
  listed with the staircase until the crossings are rerun.
