Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked concrete cases through it and
reported the faults they could show. We keep the result here, with the test
or run that now covers each finding. A later reading of the plan raised three
more cases, listed at the end.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - UP and DOWN timed by different gates and switches. After 60 UP and
       60 DOWN pulses the residual is 60 I times the window skew over 8 pF,
       so 0.7 ps of skew uses the whole 0.2 mV.
     - high
     - One return-to-zero window per cell for both directions. A static
       direction select pair after the cell, set in slot 0 and held.
       Dump is the complement of the window, make before break.
     - updown bench (row updown_residual, 16 mismatch samples and every
       corner) and a decoder bench that checks DIR is stable in every slot
       with a pulse; neither is built yet (listed in signoff/pending)
   * - 2
     - Cell nodes swapped between DUMP and a virtual ground and carried
       C Vos per pulse, with the same sign for UP and DOWN.
     - high
     - Window and dump switches between the regulated main drain and two
       cascodes, so no node moves between DUMP and a virtual ground. Bus
       node under 10 fF.
     - updown bench and a sweep of the residual against a forced ota_int
       offset; neither is built yet (listed in signoff/pending)
   * - 3
     - Hold and refresh could not settle in one slot with a 10 MHz loop,
       giving 0.8 to 2.3% FS on the staircase and about 1.8 mV after
       REFRESH.
     - high
     - The hold follows TRACK (slots 16 to 31). REFRESH runs from slot 1
       to the slot before the first rebuild pulse, at least 7 slots.
       ota_int designed for 15 MHz at slow_cold.
     - integrator bench (row integrator_ugb, 14.9 MHz at slow_cold on the
       schematic); staircase, refresh and decoder benches are not built yet
       (listed)
   * - 4
     - A binary trim search on the sign alone leaves up to one step.
     - high
     - After the four sign decisions both codes of the final bracket are
       measured and the smaller imbalance is kept. Steps of 0.2%.
     - trim bench (row imbalance_trimmed, 16 samples) and tests of the
       search on known imbalance curves; not built yet (listed)
   * - 5
     - A constant-gm unit current spreads the step from 0.67 to 1.74 of
       nominal and overruns the buffer range at fast_hot.
     - medium
     - Unit current is a fraction of VCM across rppd, so the step follows
       VDDA/(R C).
     - staircase bench at every corner and the crossing runs; neither is
       built yet (listed)
   * - 6
     - Output loads returned to a high-impedance VCM moved it by 0.41 V.
     - medium
     - The next stage is 40 kOhm between outp and outn and 10 pF on each
       side. VCM feeds only gates and DUMP.
     - loops and integrator benches carry that load; the staircase bench
       will too
   * - 7
     - The first staircase sequence never stepped by 3 or 4.
     - medium
     - Codes -3 -8 -7 -5 -1 -8 -2 6 -8 2 -7 5 -6 7 -8 0 after reset.
     - ``scripts/staircase.py`` fails a staircase run when a step size
       from 1 to 15 or the refresh from full scale is missing, or when a
       sample carries the wrong pulse count (``tests/test_staircase.py``);
       the staircase bench itself is not built yet
   * - 8
     - The trim is set at 27 C but the imbalance moves with temperature.
     - medium
     - Trim legs are copies of the sink's unit device. The headroom budget
       carries 0.5% of drift.
     - not run yet: the imbalance at 0 C and 85 C with the 27 C code is
       listed for the datasheet
   * - 9
     - The mismatch runs took most of the CI time.
     - medium
     - Updown and trim drive consecutive pulse slots into drv, core and
       the integrators only. The trim search uses operating points.
     - CI time recorded in the README (the updown and trim benches are
       not built yet)
   * - 10
     - Quantization noise was understated.
     - low
     - Budget corrected to 22 uV.
     - model bench, not built yet (listed)

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - Two integrator offsets that differ by 9 mV move about 0.18 fC on
       every change of direction, with one sign. Four updown cycles hide
       it, but about 30 direction changes between refreshes in a
       -3 dBFS record give about 0.4 mV rms in band.
     - high
     - The model gets its own error term per change of direction, taken
       from a mismatch run of many one-unit UP/DOWN trains on the
       decoder's schedule.
     - not built yet: the model and that bench are listed in
       signoff/pending
   * - B
     - Thermal noise and window jitter of each unit pulse add up until
       the next refresh. 15 ps rms of jitter alone gives about 0.45 mV
       rms, more than 60 dB allows.
     - high
     - Accumulated pulse noise and window jitter go into the budget and
       the model, and the clk pin gets a jitter and duty-cycle limit
       derived from the SNDR row.
     - not built yet: listed in signoff/pending
   * - C
     - Updown, trim and refresh rows ask for the extracted core, but the
       only configuration judges schematics.
     - high
     - A configuration of kind analog for the drawn core runs updown,
       trim and refresh on its extracted netlist with the same limits,
       with DRC and LVS. The schematic rows stay in kind models.
     - not built yet: the core layout and its configuration are listed
       in signoff/pending
