Design failures
===============

Each note gives what failed, its cause and the fix. All were met on the
schematic with ``signoff sim`` at the corner named.

Integrator amplifier
--------------------

- The first ota_int reached only 8.3 MHz at typical in its integrator
  loop. Its Miller capacitors of 1 pF a side were too large for the output
  stage's gm. They were cut to 0.4 pF, which gives 18.3 MHz at typical and
  14.9 MHz at slow_cold.
- The first draft connected the input pair to the wrong fold nodes, which
  inverts the amplifier. It was found by tracing the signal path before
  simulation and corrected.

- The follower switch of the offset cancellation (1u NMOS and 2u PMOS at
  0.5 um) left the REFRESH follower about 39 degrees and 43% overshoot,
  because its resistance and Cs add a pole inside the loop. A 4u and 8u
  gate at minimum length gives 55, 58 and 54 degrees at typical,
  slow_cold and fast_hot (estimated from the closed-loop gain).

Hold
----

- Equal-width NMOS and PMOS switches left a pedestal of -1.9 mV at VCM
  (typical), because the PMOS and NMOS channel charges differ. A 3:5
  NMOS:PMOS width ratio with smaller switches brings it to about -0.2 mV.

Bias
----

- The first rppd of the constant-gm loop (20 um long) gave 57 uA a branch.
  A sweep of its length set it to 85 um, for 5.0 to 5.4 uA at typical.

Core and iref
-------------

- The first iref drove its resistor from an NMOS follower, which pushed its
  PMOS-pair amplifier into triode and left the resistor node 7% low
  (typical). The pass device is now a PMOS source unit driven directly,
  with 4 pF on its gate as the dominant pole.
- With the wells of the source switches and cascodes on vdda, body effect
  put vcasp at 0.58 V. Those wells now sit on their own sources, which
  gives 1.06 V.
- Trim legs that were switched off changed the gate leakage that the sink
  bias supplies, which moved the sink by about 0.3% a leg and made the
  trim curve non-monotonic. Each leg now always conducts and is steered to
  the regulated drain or to vdda, and the curve is monotonic.
- Newton fails on the trim operating points, and ngspice's transient
  fallback stops microseconds short of DC (-0.03% read against -0.45%
  settled at code 8). ``.option rshunt=1e12`` in the configuration and
  nodesets near the working point now give DC points by Newton or gmin
  stepping on all 16 mismatch samples at typical, and the trim bench is in
  the configuration. Without the nodesets 11 of 16 samples fell back.
- The first confirmation transient of the trim search started at the
  chosen code, because a transient's initial point takes the ``dc`` value
  of a source and not its waveform at time zero. The ``dc`` values are now
  set to the start code before ``tran``.
- The trim legs were series stacks of 32, 16, 8 and 4 sink units. Their
  inner nodes carry a few nA, and gmin and source stepping failed on the
  core at slow_cold. Each leg is now one device of the unit's width and
  the stack's length, which carries the same current within 5%. The
  refresh and updown benches still find no DC point at slow_cold even with
  the legs removed, so the legs were not the only cause (see Benches).
  That single device made the drawn core about 899 um wide. Stacks of
  112 um units were tried and reverted (see Drawn core).
- With drv in place of the bench window sources the unit step was
  95.1 mV at typical, because the make-before-break overlap of about
  1.4 ns at each end of the window splits the current between the two
  cascodes. iref's set resistor went from 347 kOhm to 330 kOhm, which
  gives 100.0 mV in the updown bench.
- Finding M was seen again with drv. The source drain dips from 1.99 V to
  1.62 V at each window-closing edge, because the cascode sources behind
  the open switches collapse to the bus and to VCM. The updown row is
  missed (-0.83 mV at typical). The fix belongs to the redesign of the
  current cells.

- The regulating amplifiers of the first cut had no room at 3.0 V once
  the drain references moved to 0.68 and 0.32 of VDDA (2.04 V and
  0.96 V) for cascode headroom. Both are now three-mirror amplifiers with
  the opposite input pair, at about 15 uA each.
- With the gate filters (near 31 kHz with the gates behind them) the unit current took 29 us to come within
  2% after a 1 us ramp (startup bench with the cells), because the sink
  filter also charges the trim-leg gates through the iref diode. The
  filter resistors are now shorted while REFRESH is high, which includes
  reset, and the start-up takes 7.0 and 10.3 us at typical (1 us and
  100 us ramps).
- The bypass follows REFRESH, so a reset released early ends it before
  the sink gate has settled. With rst_n released 1 us after VDDA passed
  90% (REFRESH from drv, ending 18 slots later as the decoder ends it),
  the unit current was still moving 30 us later after a 1 us ramp, and
  settled in 19.3 us after a 100 us ramp, at typical. A release at 10 us
  gave 15.3 us. The pin table now asks rst_n to stay low for 15 us after
  VDDA passes 90%. The startup bench releases it there, and the row then
  reads 15.9 to 16.1 us at the three corners, set by the current step
  of the reset switches when REFRESH ends.
- The staircase read 0.94% FS at typical, all of it in the last sample:
  a refresh from -8 left 7 mV on the output. TRACK rose on the clock edge
  that ends REFRESH, and the hold capacitors, still at the last held
  level, pulled the integrator outputs while the follower and reset
  switches were opening. drv now delays the hold by about 4 ns.
- Updown without mismatch (schematic, slow_cold) is over the row. Every
  UP train of 15 is about 0.35 mV larger than a DOWN train. The
  attempts so far, each a run of benches/updown.sp:

  1. Direction flip at a quarter of the idle slot instead of three
     quarters: -0.25 mV at typical.
  2. Keepers holding the window drains at xref while both selects are
     off: -1.28 mV at typical.
  3. Window and dump overlapping 1 ns at both edges: +0.004, +1.34 and
     -0.53 mV at typical, slow_cold and fast_hot.
  4. Dump returned by the same clock edge that closes the window, so the
     switches leave a short break there: -0.96 mV at slow_cold, and
     -0.195 mV at typical with the extracted core.

  5. reltol*trtol cut from 2e-3 to 2e-4 in the updown and direction
     benches: -0.118, -0.163 and -0.181 mV with the schematic core
     (met), but -0.243, -0.179 and -0.396 mV with the extracted core.

  Most of attempts 1 to 4 was step error of the simulator (attempt 5).
  The extracted wiring on the pair's common nodes is only 3.8 fF (cp) and
  1.7 fF (cn), so it did not explain the gap to the schematic either. The
  next runs each read the charge that every cell put on each side in
  every train (extracted core, typical, waveforms of the updown deck):

  6. The source cell gave 0.015% more charge in the DOWN train than in
     the UP train before it, and the gap shrank from cycle to cycle, so the
     cell currents were still settling. The bypass switches of the gate
     filters leave their channel charge on the 10 pF filter capacitors
     when REFRESH ends: the gates stepped by +97 uV (source) and -148 uV
     (sink) and decayed with the filter's 5 to 6.5 us. With the bypass switches
     removed the residual read -0.070 mV at typical (from -0.243 mV).
     Half-size dummy switches on the filtered side, driven in antiphase,
     leave -4 and -38 uV, and the updown residual without mismatch reads
     -0.107, -0.104 and -0.160 mV at typical, slow_cold and fast_hot with
     the extracted core (met). The dummies are in the design.
  7. Under mismatch the dummies moved samples 6 and 5 from +0.26 and
     -0.80 mV to +0.41 and -0.59 mV. Select switches two and four times
     wider gave +0.47 and +0.50 mV on sample 6 and -0.57 and -0.53 mV on
     sample 5, so the select resistance is not what spreads them. Not kept.
  8. 200 fF on each window drain gave +0.34 and -0.57 mV on samples 6 and
     5, and a PMOS window and dump pair of 6 um with selects twice as wide
     -0.40 mV on sample 5 (sample 6 stopped with a time step too small).
     Not kept.
  9. Half-size dummy switches on each window drain, driven by the dump
     gate so that the window's channel charge is taken back where it is
     released, gave +0.38 and -0.74 mV on samples 6 and 5 and -0.146 mV
     without mismatch. Not kept.

  10. The dump switch stayed on for 1.5 to 1.8 ns after the window opened
      (make before break, two long-channel stages in drv). The virtual
      ground still carries about 2 mV of the last pulse at that point, so
      through both switches DUMP passed a charge that follows each
      integrator's tail, and the two integrators differ under mismatch.
      With minimum-length stages the overlap is 0.15 ns (sink) and 0.33 ns
      (source), and samples 6 and 5 read -0.069 and -0.110 mV, the nominal
      run -0.052 mV. The overlap had also taken 5.7% of the unit charge,
      so iref's set resistor grew from 341 to 361 kOhm (unit step 100.36 mV
      at typical). Kept. Over the 16 mismatch samples at typical the
      residual now reads -0.157 to +0.012 mV (``signoff sim`` of the
      updown bench, extracted core), and the row is met. Since this
      change the whole-circuit staircase stops with a time step too small
      on vdda (typical at 32.6 us, and the fast_hot_low crossing), as does
      the decoder-schedule run at typical; the cause is not found yet.

  Attempts 7 to 10 kept the mismatch draws of every device (a resized
  device keeps its draw, and added devices sat in a cell instantiated
  last). Runs that removed devices or set mm_ok=0 on a group draw every
  later device anew in ngspice, so they are other samples and are not
  used here. Adding 90 fF on cn, which cancels most of the nominal
  residual (-0.243 to -0.029 mV before the dummies), moved sample 10 from
  -0.83 to -0.90 mV.
- The direction residual misses 5 uV a change (schematic): 4.7, 8.5 and
  14.5 uV at typical, slow_cold and fast_hot with the overlap, 7.4 uV at
  typical without it, and 3.1 to 33.6 uV over 16 mismatch samples. A
  flip at a quarter slot gave 6.5 uV and window-drain keepers 1.4 uV
  nominal but -30.7 uV on a mismatch sample.
- The pulse noise misses 16 uV (typical): 19.8 uV at gm/I 2.65, 18.3 uV
  at gm/I 2.2, and 18.4 uV with 0.3 V of rppd degeneration under each
  unit (a hand netlist). The four source units carry most of it.

Loops
-----

- The planted inverted input pair of regamp_src latched the source drain
  loop, whose gain then stayed 130 dB below unity, and the loops bench
  stopped without a figure, so signoff saw no row go from pass to fail.
  The bench now counts a loop below unity at 1 kHz as no margin (0 deg).

- With the buffers and the current cells in one deck, Newton, gmin
  stepping and source stepping all failed, and the transient fallback left
  vcm at 58 mV with the cells latched. Each group now has its own supply
  and bias instance, and only one group is powered at a time.
- The iref loop gain has a right-half-plane pole. The dump current of the
  cells moves vcm, which is iref's own reference, so a second, positive
  loop closes through vcmgen. With DUMP on a stiff source the loop is an
  ordinary one with about 49 degrees. iref misses 55 degrees at every
  corner (52.4, 53.9 and 50.8 degrees), and the fix (more compensation and
  a reference apart from DUMP) is not made yet.

- With the gate filters the iref loop has 71.0, 72.8 and 70.6 degrees,
  because the filter resistors isolate the core's gate capacitance from
  iref's dominant pole and the pass device's gm fell with the cells.

Drivers
-------

- The unit window first closed on up and dn as well as on the clock, so
  the end of a train could cut its last window short. up OR dn now passes
  three slow stages before the window gate, and every window closes on a
  copy of the clock.

Benches
-------

- The kit MOS devices are subcircuits, so an instance named with an M
  prefix fails with "could not find a valid modelname". Every kit device
  is an X instance.
- ``{ramp}`` is not substituted inside a ``.control`` block, and ``tran``
  there reported an invalid step. The startup bench puts ``.tran`` in the
  netlist and calls ``run``.
- A scratch load returned to vcm pulled the 165 kOhm divider of vcmgen.
  Bench loads go to a bench mid-supply, and VCM feeds only gates and DUMP.
- No DC point could be found for the whole circuit (every node voltage
  came out as NaN). The staircase bench now ramps both supplies up in
  1 us from zero with ``uic`` and rst_n low, and starts the first sample
  about 6 us later, which is also a power-up of the whole circuit.
- drv, the core and both integrators together needed nodesets (the logic
  states of drv at time zero, the nodes of both ota_int and the reference
  levels) for a DC point at typical and fast_hot. At slow_cold the refresh
  and updown benches find no DC point with or without them, and the
  transient fallback fails as well. Both now power up from zero (below).
- ota_buf in the updown and refresh decks stopped the operating point from
  converging. Each integrator is loaded there by hold and by ota_buf's
  input capacitance (15 fF, measured by AC as a follower with its load).
- The first staircase run had not finished after 30 minutes at typical.
  ngspice caps the step at the print step when no maximum is given, and
  the XSPICE bridges cut trtol to 1. A 10 ns maximum step, ``xtrtol=7``
  and a reltol of 1e-3 bring it to about 14 minutes.
- The staircase measurement first counted rising edges of UP and DN, but
  the decoder holds UP or DN high over a whole train. Pulses are now
  counted as slots of high time.
- An up source with a 32-slot period started a fifth train at the end of
  the updown run and gave -22 mV. It is now a PWL source.
- Readings a quarter slot after a train were about 2.4 mV off, because
  the virtual grounds take about a slot to recover. The updown and refresh
  benches read 0.9 and 1.9 slots after the last window.
- The updown bench found no DC point at slow_cold, and on one of 16
  mismatch samples at typical. With the same power-up from zero as the
  staircase, after 6 us the circuit was still settling, and the residual
  read -2.1 mV at typical (-3.7 mV with a 10 ns supply step and vcm
  preset), against -0.55 mV from a DC point. The power-up now lasts
  1000 slots with the clock held low, which adds little run time, and
  reads -0.44 mV at typical (-0.74 mV after 400 slots). The refresh bench
  subtracts two refreshed readings, which the drift does not reach, and
  keeps 120 slots.
- rshunt's 1 TOhm to ground at the virtual ground halved the DC feedback
  of the integrator bench, whose operating point came from 1 TOhm across
  Cint, and drove the output to the rail. That resistor is now 10 GOhm.
- The updown residual of the first cut moved by 0.1 to 0.8 mV with the
  step settings (gear, reltol=1e-4, trtol=20), so its figures were within
  numerical noise. The updown and direction benches now use trap with
  reltol=1e-5 and trtol=200, which agreed within about 4 uV a cycle with
  a 0.5 ns maximum step and with gear at reltol=1e-5. Looser settings ran
  in 30 to 50 s but were 0.1 to 0.8 mV off, so a run still takes about
  3.5 minutes (listed).
- An updown run takes about 6.5 minutes and a direction run about
  3.7 minutes on one thread, against 90 s. About 85% of the time points
  lie on the four edges of every slot, where the step is set by device
  and wiring charges below chgtol (1e-14 C), and 81% of the time is
  device evaluation. chgtol 2e-14 saved a fifth of the points but moved
  the updown residual by 0.05 mV, chgtol 1e-13 halved them and moved the
  unit step by 0.065 mV, and KLU saved 7% but moved sample 5 by 0.052 mV
  (typical, before the overlap fix). Changing only the linear solver or
  the first time step moved the updown residual by 0.01 to 0.05 mV and
  the direction residual by 0.03 to 0.34 uV, which is the numerical
  spread of one run at these settings. The settings are unchanged.
- With the clock held low through the supply ramp, the staircase and the
  startup bench stopped at 1.4 to 1.5 V of VDDA with a timestep too small,
  which xref alone caused. The staircase keeps the clock running from the
  start, and the startup bench limits the step to 5 ns.
- The updown and direction benches were given TRACK on the decoder's
  schedule (low through every train, high for a slot after it), the board
  supply feed with the decap leaf, logic pads and KLU. Without mismatch
  both stayed inside their rows at every corner once TRACK started high at
  the DC point (with the hold open there, fast_hot fell back to a
  transient operating point and read 7.9 mV on updown and 15.2 uV on
  direction). Over the 16 samples at typical, direction read -5.26 to
  +1.24 uV, with sample 8 over the 5 uV row, and updown sample 9 read
  -14.7 mV where the other samples run read at most 0.12 mV. The change
  was not taken for these two benches, and the cause is listed
  (track_schedule). The refresh bench kept it.
- The -14.7 mV of updown sample 9 was numerical. Under KLU, Newton, gmin
  and source stepping all failed and ngspice started from a transient
  op, which left the sink gate reference 29 mV short of DC. It recovered
  through the run, the unit current grew with it, and each DOWN train
  came out 2.7 to 4.9 mV larger than the UP train before it. The same
  deck on the sparse solver reached DC by gmin stepping and read
  -0.067 mV. The updown bench now runs on the schedule without KLU, and
  fails a run whose gate references move by more than 0.1 mV (a few uV
  from a DC point), so such a start cannot pass unnoticed.
- Direction sample 8 stays over 5 uV with TRACK on the schedule in every
  variant tried: -5.43 uV (TRACK high for one slot, sparse), -5.26 (KLU),
  -5.06 and -5.10 (TRACK high for two and three slots), -5.28 (two idle
  slots between the flip and the pulse). The same sample with DIR and
  TRACK switching and no pulses read -4.29 uV a change, and with TRACK
  alone +0.001 uV, so most of it is the charge of the select flip, the
  effect of the core row direction_charge, and not the bench's timing.
  The direction bench keeps TRACK high (listed).
- The numerical spread of the direction bench is 0.40 uV at typical
  without mismatch (first step of 0.9, 1.0 and 1.1 ns), not 0.35 uV, and
  KLU moved sample 14 by 0.47 uV. It follows reltol: at 2.5e-6 the spread
  was 0.10 uV for 1.66 times the run time. KLU was not taken for either
  bench.
- To save CPU time the direction bench's clock was stopped high in the
  idle slots from slot 5 on, so that it fell only in the pulse slots.
  At typical without mismatch the run took 142 s against 186 s, but the
  residual read 42.7 uV against 1.61 uV. The readings after a DOWN pulse
  moved from -0.48 to -0.53 mV with the clock running to +0.80 to
  +0.82 mV with it stopped, and the last reading from -0.02 to +1.31 mV,
  while the readings after an UP pulse did not move. A clock cycle
  without a window therefore still moves charge after a DOWN pulse, so
  the idle slots must clock as they do in operation, and the change was
  not taken. The updown bench reads in the idle slots after each train,
  so the same gating was not tried there.

Whole circuit
-------------

- Once the dump-off copy of the opening delay in drv became two
  minimum-length stages, the staircase stopped with a time step too small
  at typical (32.63 us) and at the fast_hot_low crossing. A rerun that
  saved every node from 32.60 us shows the stop on the falling edge of the
  opening delay (dly) while the fast stages switch (dlya rising, dly1
  starting to fall). Every later stop fell on the same edge, 0.60 to 0.63
  of a slot after the clock edge: at 2.17 us in reset with a first board
  model (1 Ohm, 2 nH, pad and decoupling), at 0.95 us on the supply ramp at
  fast_hot_low, and at 26 to 44 us at fast_hot, slow_hot and typical with
  other variants. Newton fails there at every step size, and the node
  named in the message (vdda, then the board node) is only the first node
  of the circuit, since ngspice names the first node that fails its test.
  itl4=100 stopped at the same point. 1 fF on either drv's stack nodes or
  its delay nodes let that one stop through, and so did PMOS of 1 um in
  the fast stages, but each of them stopped elsewhere on the same edge
  later, so no single node carries it and neither was kept as a fix.
  The cause is not found (listed). Trapezoidal integration runs through
  that edge at every corner and crossing, so the staircase deck uses it.
  It reads more drift with time than gear where both ran through: 0.161%
  FS at typical where gear gave 0.017%, and 0.109% at slow_cold where gear
  gave 0.120%. At the fast_hot_low crossing it gives 0.640% FS, a drift
  from -5 to +9 mV over the samples between refreshes, which is listed
  with finding T. On the decoder schedule at typical that drift reads as
  -127 uV a change of direction where gear reads +25 uV, so the
  decoder-schedule deck stays on gear.
- The benches fed VDDA through 0.5 Ohm with nothing but device
  capacitance on vdda. The IP now has 506 pF of decoupling on VDDA and
  101 pF on VDDD (``circuits/decap.spice``), every pin has a pad, and the
  supplies come through a board bypass and the bond wire
  (``benches/board.spice``). drv had wire estimates only on its switch-gate
  lines, and every node now has one.
- A supply feed with the bond wire's 2 nH between the 1 pF pad and the
  decoupling made the staircase at typical run past signoff's 40 minutes.
  The pad and the wire resonate near 3.6 GHz with a Q of about 45 through
  the 1 Ohm of routing, and the time step followed it. The bond wire in the
  benches is now its resistance alone, which leaves out a resonance near
  160 MHz with the decoupling, far outside the audio band.
- The gear stop was reduced to a deck that stops in about 15 s: the whole
  circuit at the fast_hot_low crossing for 3 us, with bench sources in
  place of the decoder (with d_cosim it stops at the same time, 0.948 us,
  so neither the decoder nor its bridges take part). With ngspice's debug
  output the Newton solution at the stop is NaN on every node, and the
  last accepted point is clean (no device reads NaN or inf there). After
  a rejected step ngspice starts the next try from the failed solution,
  and the kit's compiled models (PSP103, r3_cmc) take that as their
  starting point, so once one try across the edge leaves NaN behind every
  smaller step starts from NaN. That reading comes from ngspice's source
  and was not confirmed on a device. itl4 of 3, 5 and 100 stop at the
  same point. Backward Euler (maxord=1) runs through at 3 to 4 times the
  run time, and so does the deck with either rppd of drv replaced by an
  ideal resistor. drv alone with the same corner and clock runs through,
  and DC sweeps of the minimum-length HV devices and of the rppd give no
  NaN. With the decoupling and pads, gear at typical runs the whole
  staircase through (0.0170% FS, 100.77 mV, 2.267 mW, 20.6 CPU-minutes)
  but stops at 39.76 us with a 420-slot power-up, so gear is not used.
- The drift of the held staircase with time (finding T) is the
  truncation error of trapezoidal integration in the integrators. On the
  same deck at typical, trap and gear read 0.161% and 0.017% FS, with a
  trend of +0.24 and +0.02 mV a sample. Trap minus gear is flat from
  slot 17 to 31 of every sample, so nothing leaks between trains and the
  hold adds no step. The error enters during the trains: about 0.8 mV on
  the first pulse of a train, with the sign of the train, and 0.1 to
  0.3 mV on each later pulse. The code sequence has nine UP trains and
  six DOWN trains, so it adds up to about +4 mV by sample 14. The
  integrator difference before the hold closes carries the residual of
  the output within 0.1 mV. Hold and ota_buf add only a term that
  follows the code, the same under both methods (up to 1.8 mV at full
  scale). Gear with a 420-slot power-up agreed with 500 slots within
  0.05 mV, so the drift is not settling either.
- The power-up was tried at 420 slots under trap. The sink bias is the
  last reference to settle, within 0.1 mV after 20.8 us at typical and
  24.1 us at slow_cold, and 420 slots left 0.43 mV on its gate at
  slow_cold. The staircase then read 0.277 / 0.082 / 0.100% FS at
  typical / slow_cold / fast_hot for about 8% less run time, so the deck
  keeps 500 slots (25.4 us).
- Three more solver settings were tried on the staircase deck, and none
  is kept. Under trapezoidal integration with KLU the run at typical
  stopped at 42.2 us with a time step too small, after 11.4 minutes. Under
  trapezoidal integration at reltol 1e-4 it stopped at 10.8 us on drv's
  clock node ck. Under gear with KLU the run at fast_hot stopped at
  37.62 us, where gear with the sparse solver stops, so the gear stop does
  not come from the linear solver.
- With the trim legs folded, the staircase at typical stopped under
  trapezoidal integration at 45.50 us, 0.62 of a slot after the clock
  edge, on the same edge as before (11.6 CPU-minutes, first sample at
  500 slots). Each variant that followed was one run of the staircase
  deck; the figures are % FS at typical / slow_cold / fast_hot.

  1. The clock stopped from slot 40 to 470 of the power-up: 0.248 /
     0.160 / 0.079, all through, 8.5 to 9.7 CPU-minutes a corner.
  2. First sample at 1100 slots (below, and Drawn core): 0.080 / 0.138,
     and fast_hot stopped at 78.97 us.
  3. As 2 with ``xmu=0.45``, which damps trapezoidal integration:
     slow_cold read 0.027; typical stopped at 64.93 us and fast_hot at
     77.39 us.
  4. As 2 with a 2 ns maximum step: 0.051 / 0.625; fast_hot stopped at
     66.25 us. At slow_cold the residual ran from -5.7 to +6.8 mV with
     time, over the row, where variant 2 read -1.4 to +1.5 mV.
  5. As 2 under gear: fast_hot stopped at 63.20 us.
  6. As 2 with drv's two rppd delay resistors replaced by ideal 50 kOhm
     resistors, a diagnosis only: fast_hot ran through (0.305), as did
     typical with the first sample at 500 slots (0.138). The ideal
     resistor changes the delay at fast_hot as well, and a DC sweep of
     rppd to +-100 kV and a transient to +-100 kV gave no NaN, nor did DC
     sweeps of the minimum-length HV devices to +-1 kV, so the resistor
     model is not shown to be the cause.
  7. As 2 under backward Euler (gear, ``maxord=1``): 0.010 / 0.019 /
     0.016, all through, with residuals within +-0.15 / +-0.21 /
     +-0.33 mV and no drift with time, in 49 / 46 / 45 CPU-minutes
     against about 10 under trapezoidal integration.

  Every stop fell 0.60 to 0.62 of a slot after a clock edge. Trapezoidal
  integration's figure moves with the step settings by more than the
  row's margin (variant 4), so the staircase now runs under backward
  Euler, and its time-out is 100 minutes.
- The clean-clone CI of 77b4b33 (8 cores, 4855 s wall, 454 CPU-minutes)
  read the staircase under backward Euler at 0.0102 / 0.0193 /
  0.0159% FS, the same figures as the runs above, but the startup bench
  at slow_cold with the 100 us ramp stopped with a time step too small
  on vdda at 58.59 us, so the startup row gave no value there and the
  configuration failed. The startup bench was not changed in that
  commit; the core had been folded in the commit before it, which had
  not been through CI. The stop reproduces in a 49 s run of that case.
  Saving every node shows drv's DIR level shifter flipping when it
  stops, with VDDA near 1.76 V: DIR is low, and its pull-down with the
  gate on VDDD only starts to conduct as VDDD passes its threshold, so
  the latch, undefined until then, regenerates on the ramp (dirl 0.91
  to 1.07 V and dirh 0.94 to 0.83 V over the last 12 ns).
- The same CI run also missed the startup row with the 1 us ramp: 29.0 /
  33.2 / 25.9 us at typical / slow_cold / fast_hot against 20 us, where
  the single long legs had read 15.9 to 16.1 us. The fold is reverted
  (Drawn core). The startup bench now feeds both supplies through the
  board model and the decap leaf (``benches/supply.spice``), as the
  whole-circuit decks do. On the folded core that alone ran the 100 us
  ramp at slow_cold through (15.9 us), and so did a 10 fF capacitor
  from dirl to VDDA on the old feed, which gives the DIR shifter a
  power-up state; the capacitor was not taken, because the supply feed
  is what the bench lacked (finding P). With the single long legs and
  the board feed the row reads 15.9 to 16.1 us at the six cases
  (``signoff sim`` of the startup bench, extracted core).

Model
-----

- The plan's noise budget has no line for flicker noise. The model bench's
  .noise of the held output put 111.5 uV in band at slow_cold below
  9.6 kHz, most of it from the 2 by 2 um input pairs of ota_buf, about as
  much as the pulse charge noise (99.2 uV). A white draw a sample would
  have spread it up to 307 kHz, so the model draws it through a one-pole
  low pass (HOLD_NOISE_LOW). The sndr row holds at 63.45 dB at slow_cold,
  and the stretch target of 66 dB is missed at slow_cold and typical
  (listed).
- The transistor unit step of the model bench read 0.8% high at slow_cold
  at reltol 1e-3, the staircase's setting, against reltol 1e-4, where the
  model agreed within 0.01%. The train deck runs at 1e-4.
- The first circuit slips tried as the planted fault of the model moved
  its SNDR by less than 2 dB: the sink gate-filter bypass left on, a hold
  side without its PMOS switch, and ota_buf's input pairs at the same W/L
  with a sixteenth of the area. The fault that is kept turns off the NMOS
  input pair of ota_buf (doc/design_review.rst, finding AA).

Drawn core
----------

- LVS first failed because the schematic carried the ideal wire-estimate
  capacitors and each 8 pF capacitor as one 73 um square, against eight
  drawn units a side. The schematic now has the eight units and no wire
  estimates.
- Folding the trim legs as stacks of 28 um units (the sink's own unit,
  56 inner nodes) lost the DC point of the updown and direction benches
  at typical and slow_cold even with ``rshunt=1e12``. Updown fell back to
  a transient operating point and read 4.57 mV, and direction stopped.
  Nodesets on the inner nodes let them converge, which put the cause on
  those nodes. Units of 56 um and 112 um reach DC by gmin stepping at
  every corner, and the legs use 112 um units (11 inner nodes). The
  longest leg is then 3.1% short of binary against 0.2% with 28 um
  units, which the trim search takes up.
- The folded legs slowed the settling of the sink bias after power-up.
  A deck of the references, the core and both integrators held in
  REFRESH (schematic core, typical) put the sink gate 4.66 mV short of
  its final value 20 us after the supply ramp with the folded legs,
  against 0.09 mV with the single long legs. With the folded legs it
  settles with a time constant near 6.2 us and comes within 0.1 mV
  (0.02% of the sink current) after 46.4 / 49.8 / 46.6 us at typical /
  slow_cold / fast_hot (``make bias-settle``, extracted core), where
  24.1 us at slow_cold held before. The likely path, not checked
  further, is the stacks' inner nodes: each unit carries a tiny
  current, so its channel is a high resistance through which the gate
  line charges them. In the staircase at
  typical with its first sample 25.4 us in, the gate moved by 2.6 mV
  over the next 500 slots (about 0.6% of the sink current), and the run
  read 0.248% FS against 0.080% FS with the first sample at 55.9 us
  (both with the clock stopped through the power-up). The staircase now
  starts 1100 slots in, with the clock stopped through most of the
  power-up, and prints how far the sink gate moves during the run.
- The fold missed the startup row with the 1 us ramp (29.0 / 33.2 /
  25.9 us at typical / slow_cold / fast_hot against 20 us, clean-clone CI
  of 77b4b33), and is reverted: the legs are single devices 112 to 896 um
  long again (core_area is listed again). Saving the gate lines at
  typical showed the sink gate 8 mV short at 15 us, the stacks' inner
  nodes moving by volts until about 20 us, and the filtered sink gate
  pulled 12 mV further down after REFRESH ended, as the stacks drew their
  channel charge through the filter's 318 kOhm.
- That slow start is the channel charge of the legs, which the single
  long devices hide. The kit's model cards set PSP's non-quasi-static
  switch (swnqs) only with rfmode=1, so every device is simulated
  quasi-static, and the channel of a single 896 um device follows its
  gate at once. With rfmode=1 on the four unfolded legs alone (a
  diagnosis only: rfmode also changes the parasitic terms), the startup
  bench at typical with the 1 us ramp read 30.1 us, as the folded stacks
  did. A silicon core with legs this long would start as slowly, so
  the met startup row rests on the quasi-static model; legs with a small
  gate area (a leg current divided from one unit) would remove it
  (listed, trim_leg_charge).
- Legs divided from one sink unit in an M-2M ladder of fourteen units of
  the sink's size (all gated by the sink bias, termination to vdda, iref's
  sink copy 5.311 um) were tried, with the sink and ladder drawn in rows
  of four (core about 123 by 259 um, DRC clean, LVS match). By hand the
  startup cases read 15.9 to 16.0 us, also with the non-quasi-static
  switch on every sink-sized device, the trim picked code 8 at every
  corner, and the staircase at typical read 0.0110% FS. The clean-clone
  CI of that revision (6951e58 with a note, 884952c) missed two rows met
  before: direction_residual on mismatch sample 13 read -5.59 uV against
  5 uV, and updown sample 9 found no DC point (gmin and source stepping
  failed, transient op). The new devices change every later mismatch
  draw, so these are other samples than before. The ladder was reverted;
  the first CI of that revision, 6951e58, had also lost its slow_cold
  staircase to an abort of ngspice with a heap corruption at the first
  time point (glibc: corrupted size vs. prev_size), which the same deck
  run by hand did not repeat (listed, cosim_crash).
- The row direction_charge (extracted core alone, virtual grounds 5 mV
  apart) misses 0.02 fC a side. With the window and dump overlapping at
  both edges it read 0.51 fC at typical, with break before make at both
  edges 0.077 fC (0.087 fC extracted), and with the timing of drv (make
  before break at the opening, the closing edge shared) 0.25 to 0.37 fC
  over the corners. During an overlap the two switches connect DUMP to
  the selected virtual ground, so every pulse carries charge in
  proportion to their difference. With drv's overlap at the opening cut
  from about 1.6 ns to 0.15 to 0.35 ns (the bench now opens with 0.3 ns)
  the row reads 0.099 to 0.103 fC over the corners, still missed.

