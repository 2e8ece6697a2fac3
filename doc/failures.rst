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
  settled at code 8). The cause is still open. The trim script treats the
  fallback as a failure, so the trim bench is not in the configuration.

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
