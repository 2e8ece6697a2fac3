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

The figures below come from one ``make crossings`` run on the schematic of
every block except the core, which was extracted, at the revision that cut
drv's make-before-break overlap at the window opening (commit 8968875 and
its successors, with the refresh bench on trapezoidal integration). The
refresh run at fast_slow_passives was repeated after that change to the
bench.

.. list-table::
   :header-rows: 1

   * - bench, figure (limit)
     - slow_hot
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - integrator gain_db (>= 60), at 0 V and at the swing
     - 99.9, 91.1
     - 92.6, 89.2
     - 97.5, 92.7
     - 93.4, 89.8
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
     - 71.2 (iref)
     - 69.2 (iref)
     - 66.7 (iref)
     - 67.0 (iref)
   * - startup settle_us, 1 us / 100 us ramp (<= 20)
     - 14.5 / 12.3
     - 13.4 / 12.0
     - 11.2 / 11.1
     - 13.4 / 12.4
   * - trim code, imbalance_pct (<= 0.2)
     - 9, 0.057
     - 8, 0.048
     - 8, 0.058
     - 8, 0.063
   * - refresh residual_mv (<= 1), vcm move in the rebuild (< 3 mV)
     - 0.0006, 0.37
     - 0.0003, 0.42
     - 0.00002, 0.46
     - 0.0004, 0.36
   * - updown residual_mv (<= 0.2), unit step mV
     - 0.022, 89.9
     - 0.062, 91.0
     - 0.043, 115.5
     - 0.068, 87.8
   * - direction residual_uv (<= 5), largest single change
     - 1.13, 3.9
     - 0.17, 1.8
     - 0.90, 2.6
     - 0.74, 3.5
   * - staircase error_pct_fs (<= 0.5), power mW (<= 2.5)
     - 0.045, 2.17
     - 0.640 (missed), 2.21
     - not run
     - not run

Notes
-----

- Every block kept working at every crossing, and every row that was
  measured is met except the staircase at fast_hot_low (below). The
  unit_step_typical row holds at the typical corner alone, so signoff
  marks the staircase run at slow_hot as a miss of that row (90.2 mV) and
  make records the run as an error.
- The staircase figures are from the present revision, with decoupling,
  pads and trapezoidal integration (``signoff sim`` of the staircase at
  each crossing, outside ``make crossings``). Under gear both crossings
  stopped on the opening edge of drv's dump-off stages (slow_hot at
  37.5 us, fast_hot_low at 0.95 us). At fast_hot_low the staircase runs
  through and misses the row at 0.640% FS, with a residual that drifts
  from -5 to +9 mV between refreshes; it is listed in signoff/pending.
  The other figures of the table were not rerun on this revision.
- The refresh bench stopped the same way at fast_slow_passives under gear,
  during the first UP train. With trapezoidal integration, which the bench
  now uses, it reads 0.0004 mV there and 0.0001 to 0.0007 mV at the three
  corners of CI.
- At slow_hot the trim search picks code 9 rather than 8 (0.057%
  imbalance), which is still inside the trim range.
