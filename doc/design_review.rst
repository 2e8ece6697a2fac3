Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked concrete cases through it and
reported the faults they could show. We keep the result here, with the test
or run that now covers each finding. A later reading of the plan raised three
more cases, and the review of the first landing more still, listed at the end.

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
     - updown bench (row updown_residual, 16 mismatch samples), met
       with the extracted core (finding M); the Icarus decoder bench ``tests/logic`` checks
       that DIR is stable in every slot with a pulse and that UP and DN
       are never high together
   * - 2
     - Cell nodes swapped between DUMP and a virtual ground and carried
       C Vos per pulse, with the same sign for UP and DOWN.
     - high
     - Window and dump switches between the regulated main drain and two
       cascodes, so no node moves between DUMP and a virtual ground. Bus
       node under 10 fF.
     - updown bench, which saves the cell nodes, and ``make
       offset-sweep``, where -10 to +10 mV of forced ota_int offset moved
       the residual from -0.133 to -0.067 mV (``doc/direction.rst``)
   * - 3
     - Hold and refresh could not settle in one slot with a 10 MHz loop,
       giving 0.8 to 2.3% FS on the staircase and about 1.8 mV after
       REFRESH.
     - high
     - The hold follows TRACK (slots 16 to 31). REFRESH runs from slot 1
       to the slot before the first rebuild pulse, at least 7 slots.
       ota_int designed for 15 MHz at slow_cold.
     - integrator bench (row integrator_ugb); staircase bench (row
       staircase_error); refresh bench (row refresh_residual); the Icarus
       decoder bench checks every output in every slot against the
       schedule, including the REFRESH length of a forced rebuild
   * - 4
     - A binary trim search on the sign alone leaves up to one step.
     - high
     - After the four sign decisions both codes of the final bracket are
       measured and the smaller imbalance is kept. Steps of 0.2%.
     - trim bench (row imbalance_trimmed, 16 samples), which reads the
       six operating points of the search; ``tests/test_trim_search.py``
       on known imbalance curves (both orders, a flat curve, a missing
       point, a garbled or fallback log)
   * - 5
     - A constant-gm unit current spreads the step from 0.67 to 1.74 of
       nominal and overruns the buffer range at fast_hot.
     - medium
     - Unit current is a fraction of VCM across rppd, so the step follows
       VDDA/(R C).
     - staircase bench at every corner; the crossing runs are recorded in
       doc/crossings.rst, and the staircase there is still to be rerun
       (listed)
   * - 6
     - Output loads returned to a high-impedance VCM moved it by 0.41 V.
     - medium
     - The next stage is 40 kOhm between outp and outn and 10 pF on each
       side. VCM feeds only gates and DUMP.
     - loops, integrator and staircase benches carry that load
   * - 7
     - The first staircase sequence never stepped by 3 or 4.
     - medium
     - Codes -3 -8 -7 -5 -1 -8 -2 6 -8 2 -7 5 -6 7 -8 0 after reset.
     - staircase bench with the decoder in d_cosim; ``scripts/staircase.py``
       fails the run when a step size from 1 to 15 or the refresh from
       full scale is missing, or when a sample carries the wrong pulse
       count (``tests/test_staircase.py``)
   * - 8
     - The trim is set at 27 C but the imbalance moves with temperature.
     - medium
     - Trim legs are stacks of units of the sink's width, so they track
       the sink over corners. The headroom budget carries 0.5% of drift.
     - trim search at 0, 27 and 85 C on the 16 samples at typical, worst
       0.159% at 85 C with the 27 C code (``doc/trim.rst``)
   * - 9
     - The mismatch runs took most of the CI time.
     - medium
     - Updown and trim drive consecutive pulse slots into drv, core and
       the integrators only. The trim search uses operating points.
     - CI time recorded in the README (about 34 minutes on 8 cores); an
       updown run takes about 6 minutes and a direction run about
       3.3 minutes, against 90 s (updown_run_time in signoff/pending)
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
     - direction bench in CI (30 single pulses from a refresh, rows
       direction_residual and direction_residual_nominal) and
       ``make direction-schedule`` on the decoder's schedule; the model and
       its error term are not built yet (listed)
   * - B
     - Thermal noise and window jitter of each unit pulse add up until
       the next refresh. 15 ps rms of jitter alone gives about 0.45 mV
       rms, more than 60 dB allows.
     - high
     - Accumulated pulse noise and window jitter go into the budget and
       the model, and the clk pin gets a jitter and duty-cycle limit
       derived from the SNDR row.
     - pulse_noise bench (row pulse_charge_noise) and the clk pin's duty
       and jitter limits in the README; the model's draws are not built
       yet (listed)
   * - C
     - Updown, trim and refresh rows ask for the extracted core, but the
       only configuration judges schematics.
     - high
     - A configuration of kind analog for the drawn core runs updown,
       trim and refresh on its extracted netlist with the same limits,
       with DRC and LVS. The schematic rows stay in kind models.
     - ``layout/core.py`` draws the core, ``signoff/core.toml`` (kind
       analog) runs DRC, LVS, a capacitance extraction and the row
       direction_charge on it, and ``signoff/ishcidac.toml`` simulates the
       extracted core in every bench

Review of the first landing
---------------------------

These findings came from rerunning the first cuts, and from two readings
of the changed plan. Every figure below is from the schematic unless it
says extracted, and comes from ``signoff sim`` of the bench named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 62

   * - #
     - Case
     - What covers it today
   * - D
     - Operating points of the current cells came from the transient
       fallback.
     - The trim, loops, pulse_noise, updown and direction benches start
       from DC points (``rshunt=1e12`` and nodesets), and no log of the
       runs below holds 'Transient op started'. The refresh and staircase
       benches power up from zero with ``uic``, which is a power-up and
       not an operating point.
   * - E
     - Nominal imbalance sat near code 6, not 8.
     - iref's sink branch was rescaled with the new cells. The trim bench
       picks code 8 at typical, slow_cold and fast_hot (0.003, 0.049 and
       0.005%, rows imbalance_trimmed_nominal).
   * - F
     - The iref loop missed 55 degrees.
     - Loops bench: 71.0, 72.8 and 70.6 degrees with the gate filters in
       their normal state, 96 to 109 degrees with their bypass closed.
       Row loop_pm is met at every corner.
   * - G
     - The buffer loops came from the closed-loop gain.
     - ota_buf's inverting input is a port, tied in the top netlist; the
       loops bench opens both buffers and xref at that gate (84.3 and
       80.2 degrees at typical).
   * - H
     - An adc_bridge with two thresholds clocks Icarus twice.
     - ``circuits/decoder_cosim.spice`` uses one threshold; the decoder
       and staircase benches check the pulse count of every sample.
   * - I
     - Charge moved at each change of direction, 8 to 15 times its
       budget on the first cut.
     - Direction bench (rows direction_residual and
       direction_residual_nominal, extracted core). Without mismatch it
       gives 1.97 uV a change at typical; over 16 samples at typical it
       reaches 9.2 uV and one sample finds no DC point, so
       direction_residual is listed. The drawn core's row direction_charge
       in ``signoff/core.toml`` (virtual grounds 5 mV apart) misses with
       0.25 to 0.37 fC a side and is listed.
   * - J
     - Pulse noise left out iref.
     - pulse_noise bench, which runs .noise of both cells with iref, the
       gate filters and the regulating amplifiers, and prints the part
       common within a sample apart. 18.35 uV a pulse at typical against
       16 uV (row pulse_charge_noise, listed).
   * - K
     - The direction bench on the decoder's schedule would take hours in
       CI.
     - CI runs 30 single pulses from a refresh (about 1.5 minutes a run).
       ``make direction-schedule`` runs codes 1 and 2 alternating for 32
       samples through the whole circuit, outside CI.
   * - L
     - Duty cycle and updown swing exceeded the headroom budget.
     - The pin table gives 48 to 52% duty and 2 ps rms of low-phase
       jitter. The integrator bench checks the loop at VCM +/- 0.9 V at
       3.0 V and +/- 1.1 V at 3.6 V (88.0 dB, 21.5 MHz and 69.1 degrees
       at fast_hot, the worst).
   * - M
     - The first cut missed the updown row before any mismatch, because
       cascode sources behind open switches collapsed.
     - The cascode now sits between the regulated drain and the window
       and dump pair, so no cell node floats. The updown bench prints the
       level of every cell node in every slot; each stays within 2.5 mV
       between pulses. The rest of the nominal miss was the charge that
       the gate filters' bypass switches left when REFRESH ended, now
       taken back by half-size dummies: without mismatch the extracted
       core reads -0.107, -0.104 and -0.160 mV at typical, slow_cold and
       fast_hot (row updown_residual_nominal, met). Under mismatch the
       make-before-break overlap at the window opening passed a charge
       from DUMP that followed each integrator's tail; cut from 1.6 ns
       to 0.15 to 0.35 ns, it leaves -0.131 to -0.035 mV (CI of b13a6b9, with drv's wire estimates) over the 16
       samples (row updown_residual, met; Design failures, Core and iref).
   * - N
     - Shorting Cint during REFRESH would freeze the amplifier's noise on
       the output.
     - ota_int holds a 2 pF storage capacitor between X and its input and
       is a follower during REFRESH, with Cint from X to the output. The
       refresh bench forces 5 mV between the two amplifiers and reads the
       two X nodes 30 uV apart after REFRESH (typical).
   * - O
     - Holding X from vcm would kick vcm by the integrators' common-mode
       charge.
     - Both X nodes and DUMP are held from xref, a third ota_buf. The
       refresh bench preloads 100 mV of common mode, refreshes and
       rebuilds -8 in one sample: vcm moves 0.42 mV at typical and xref
       is 0.21 mV from its level when REFRESH ends.

Review of the corners, mismatch and drawn core
-----------------------------------------------

These findings came from a clean-clone CI run, a staircase with
decoupling on the supplies and short benches at typical. Figures are from
the schematic with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 34 62

   * - #
     - Case
     - What covers it today
   * - P
     - The whole circuit stopped at typical with a time step too small
       once drv's dump-off stages were made fast.
     - The IP has its own decoupling (``circuits/decap.spice``), drv has
       a wire estimate on every node, and the staircase and
       decoder-schedule decks feed every pin through a pad and the
       supplies through a board bypass and the bond wire
       (``benches/board.spice``). Every stop fell on the same edge of
       drv's opening delay, where Newton fails under gear; the
       staircase ran under trapezoidal integration until it stopped too
       with the trim legs folded, and now runs under backward Euler (Design
       failures, Whole circuit).
       staircase_error, power and unit_step_typical are met again. The
       cause of the gear stop (gear_stop) and the pads of the
       direction, trim, loops, integrator and pulse_noise benches
       (block_bench_pads) are listed in signoff/pending. The startup
       bench feeds its supplies through the board model and the decap
       leaf; on its old 1 Ohm feed it stopped at slow_cold with the
       100 us ramp (Design failures, Whole circuit).
   * - Q
     - The refresh, updown and direction benches hold TRACK high.
     - The refresh bench and the model bench's decks drive TRACK on the
       decoder's schedule and feed the supplies through the board model
       with the decap leaf, and so does the updown bench, which also
       fails a run that did not start from a DC point (the -14.7 mV of
       one sample was such a start). The direction bench still holds
       TRACK high, because with TRACK on the schedule mismatch sample 8
       reads -5.06 to -5.43 uV in every variant tried, mostly from the
       select flip itself. Open for direction, listed in
       signoff/pending (track_schedule).
   * - R
     - Start-up with an early reset ends the gate-filter bypass before
       the sink gate has settled.
     - The pin table states a minimum rst_n low time of 15 us after
       VDDA passes 90%, so the bias is ready before the bypass opens.
       The startup bench drives drv's REFRESH input as the decoder does
       and releases rst_n at that minimum at both ramps; the row reads
       15.9 to 16.1 us over the three corners (``signoff sim`` of the
       startup bench, schematic). A release 1 us after VDDA passes 90%
       did not settle within the run (Design failures, Core and iref).
       With the trim legs folded into stacks the row read 25.9 to
       33.2 us with the 1 us ramp, and the fold was reverted. The legs'
       channel charge, which the quasi-static models hide in the single
       long legs, would take as long on silicon (30.1 us at typical with
       the non-quasi-static switch on the legs), so the row is met on the
       models but open in the design (trim_leg_charge, Design failures,
       Drawn core).
   * - S
     - updown_residual and direction_residual pass on 16 samples but not
       at 3 sigma.
     - doc/datasheet.rst gives mean, sigma and 3 sigma of the signed
       figure of every sampled row, from the clean-clone CI run of
       696507f. The numerical spread of the updown bench is still over a
       tenth of its margin. Open, listed in signoff/pending
       (sampled_margins).
   * - T
     - The staircase residual drifts with time.
     - Traced to two causes (Design failures, Whole circuit and Drawn
       core). Trapezoidal integration adds a drift on the first pulse of
       each train that moves with the step settings, and with the trim
       legs folded the sink bias was still settling at the first sample
       (2.6 mV over 500 slots at typical). The staircase now runs under
       backward Euler, because trapezoidal integration and gear stop on
       drv's dump-off edge at some corner (gear_stop), and its first
       sample comes 55.9 us after power-up, after the sink bias has come
       within 0.1 mV (18.8 to 24.1 us, ``make bias-settle``, and 46.4 to
       49.8 us when the legs were stacks, which is closer to the legs'
       channel charge on silicon); the run prints
       how far the sink gate moves during the samples. The model takes
       the idle drift of the integrators from its steps deck as LEAK_P
       and LEAK_N.
   * - U
     - Figures in documents and comments that the netlists contradict,
       or that lack their conditions.
     - The gate filter's corner (near 31 kHz, 5 to 6.5 us), the load of
       drv's reset drivers (50 to 75 fF) and the README are corrected.
       drv.spice states each sizing reason once, over its group. The
       sink trim's Search section says that no pin gives the currents it
       reads, and the settling and unit-step figures name their ramp and
       corner.
   * - V
     - CI would not finish on a 2-core machine.
     - .ci/run prints its CPU time beside the wall time. The clean-clone
       CI of 696507f took 305 CPU-minutes with the model bench and the
       flow. Open, listed in signoff/pending (ci_cpu_time).

Reading of the model plan
-------------------------

These findings concern the real-number model, its bench, the logic bench
around it and the planted fault that moves the model.

.. list-table::
   :header-rows: 1
   :widths: 4 34 62

   * - #
     - Case
     - What covers it today
   * - W
     - A -3 dBFS tone set in volts overloads the coder at slow_cold.
     - ``model/tone_tb.sv`` sets the tone in codes, 5.30 codes peak at
       every corner, and the coder never clips. The model bench reads
       273.6 mV rms at slow_cold, 377.4 mV at typical and 522.3 mV at
       fast_hot (doc/model.rst).
   * - X
     - A frozen-noise draw on the output puts back what the offset
       cancellation removes.
     - REFRESH sets each side to its residual plus the charge trapped
       through Cint (REFRESH_NOISE, from .noise of the REFRESH state), and
       the frozen X difference (X_NOISE) only sets the charge per change
       of direction, drawn once per refresh (doc/model.rst, Equations).
   * - Y
     - The model bench could not fit its CPU time.
     - One steps deck from a DC point yields the four steps, the refresh
       residual, the charge per change and the drift, and the transistor
       train runs at reltol 1e-4. The bench took 8.1 to 8.8 CPU-minutes a
       corner. Mismatch enters through ``make model-mismatch``, which is
       not run yet.
   * - Z
     - The logic bench around the model could not see the refresh-counter
       fault, and exact real comparison fails.
     - ``tests/logic/pulse_decoder_tb.sv`` keeps its slot-by-slot
       reference beside the model comparison and compares the held level
       within 1 uV. The refresh-counter fault gave 357 failures, all from
       the reference (doc/decoder.rst).
   * - AA
     - The suggested circuit faults move neither model row.
     - ``tests/faults/buffer_nmos_tail.patch`` puts the gate of the NMOS
       pair's tail in ota_buf on vssa, so only the PMOS pair works. The
       buffer then compresses towards the top of its input range, which
       the pedestal deck carries into the model as a cubic. With it the
       model bench read 45.1, 52.1 and 57.2 dB at slow_cold, typical and
       fast_hot (``signoff sim`` on a patched copy). Two slips that the
       bench also carries moved the SNDR too little to be caught: the
       sink gate-filter bypass left on (63.5 dB at slow_cold) and
       ota_buf's input pairs at the same W/L with a sixteenth of the area
       (61.8, 63.6 and 64.7 dB), and so did a hold side without its PMOS
       switch (63.5, 64.9 and 65.9 dB).
