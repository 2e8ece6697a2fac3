Pulse decoder
=============

The pulse decoder (``rtl/pulse_decoder.sv``) turns the code stream of the coder into unit pulses
for drv. Each sample has 32 slots of the 19.6608 MHz clock. The code is registered on the rising
edge that starts slot 0, and the difference k from the code of the sample before is issued as
k unit pulses that end in slot 15, so OUT always falls in slot 16. Every output comes from a
flop clocked on the rising edge that starts its slot and holds for the whole slot, because drv
forms each window as clock-low AND (up OR dn).

Ports
-----

======== ========= =====================================================================
port     direction meaning
======== ========= =====================================================================
clk      input     slot clock, 19.6608 MHz, must run while rst_n is high
rst_n    input     asynchronous reset, active low
code     input     4 bits, two's complement from -8 to +7, registered at the start of slot 0
up       output    high in each UP pulse slot
dn       output    high in each DOWN pulse slot
dir      output    direction of the sample's pulses (1 = UP), set at the start of slot 0
refresh  output    high while the integrators are reset
out      output    high in slot 16
track    output    high from slot 16 to 31, the hold switches follow it
take     output    high in slot 31, the next code is wanted
======== ========= =====================================================================

All ports are at VDDD levels.

Schedule
--------

In the table, m is the magnitude of the code. A forced refresh is the first sample after reset, or the 256th
sample since the last refresh, when its code is not 0.

============== ============ ========== =============== ===
sample         dir          refresh    pulses          out
============== ============ ========== =============== ===
step k         sign of k    none       16-abs(k) to 15 16
step 0         kept         none       none            16
code 0         kept         1 to 15    none            16
forced refresh sign of code 1 to 15-m  16-m to 15      16
============== ============ ========== =============== ===

In every sample TRACK is high from slot 16 to 31 and TAKE in slot 31. Slot 0 carries only the new
DIR, and DIR then holds for the whole sample, so it never moves in a slot with a pulse. A sample
without pulses keeps the DIR of the sample before. A forced refresh with code 0 is the same as
the code 0 row. At most 8 pulses follow a forced refresh, so REFRESH lasts at least 7 slots.

UP and DN are never high together. A train of n pulses is one high level on up or dn from slot
16-n to the end of slot 15, which drv splits into n windows with the clock.

Refresh counter
---------------

An 8-bit counter holds the number of samples since the last refresh, of either kind. A sample
with code 0 or a forced refresh clears it, and every other sample adds one. A sample that starts
with the counter at 255 is a forced refresh. The first sample after reset is always one, so
forced refreshes come every 256 samples while code 0 stays away. The 256th sample after a code 0
sample is the first that can be forced.

Reset
-----

While rst_n is low REFRESH and TRACK are high, UP, DN, DIR, OUT and TAKE are low, and the
integrators are held at zero. rst_n clears every flop at once but is released through a
two-flop synchroniser, so the flops leave reset on a clock edge.

- Slot 0 of the first sample starts on the third rising clk edge after rst_n rises. rst_n must
  rise at least a flop's recovery time before a rising edge, or slot 0 comes one edge later. We
  release it on a falling edge in the benches.
- The outputs keep their reset levels until that edge. Slot 0 then brings REFRESH and TRACK low
  for one slot, as in every sample.
- The first sample is a forced refresh, so its OUT is valid.

Verification
------------

``tests/logic/pulse_decoder_tb.sv`` is a self-checking Icarus testbench around the real-number
model (``model/ishcidac_model.sv``), which instantiates the decoder unchanged. The model runs at
its defaults, with every error and noise term zero and a unit of 0.1 V.

- The held output must equal the sample's code times the unit from OUT to the next OUT. It is
  read in the middle of every slot and compared within 1 uV, because a sum of real steps misses
  the product by rounding.
- Beside it the bench rebuilds the schedule from a plain reference for every sample and checks
  REFRESH, UP, DN, DIR, OUT, TRACK and TAKE just after the edge that starts each slot, in the
  middle of the slot and just before the next edge. With the error terms off, a forced refresh
  one sample early still rebuilds the right level, so only this reference sees a wrong refresh
  count.
- It fails when an output or the held level moves between clock edges, when DIR moves anywhere
  but at the start of slot 0, when up and dn are high together, or when REFRESH or a pulse falls
  in slot 16 or later, and it counts every output bit that is X or Z.

The stimulus covers every step from -15 to +15, code 0, forced rebuilds of 0 to 8 units, more
than 256 samples without code 0 (two refreshes forced by the counter), code 0 in the 255th and in
the 256th sample without one, 1500 random codes from a fixed seed and resets asserted in the
middle of pulse trains and of REFRESH.

::

    tests/logic/run.sh             # exits non-zero on any failure
    tests/logic/run.sh --figures   # for signoff, which judges failures and unknown_outputs

Run on the revision that brought the model, it ends with ``failures = 0``,
``unknown_outputs = 0`` and ``1846072 passed, 0 failed`` (2630 samples, 2616 OUT slots compared,
about 4 s). With ``tests/faults/refresh_counter.patch`` applied to a copy it printed 357
failures, all from the slot-by-slot reference and none from the held level.

Flow
----

``flow/decoder.sh`` runs the kit's stock OpenROAD flow from ``$FLOW_HOME`` on
``rtl/pulse_decoder.sv`` with its results in ``build/flow``. It is the command bench ``flow``
(``no_corners``), so CI runs it.

- The clock is 50.86 ns with 0.2 ns of uncertainty and 5 ns of input and output delay. The SDC
  derates late paths by 1.05 and early ones by 0.95.
- The flow times and repairs the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries
  together, with 0.2 ns of hold margin.
- The ihp-sg13g2 settings of the flow are a clock-tree cluster of 8 (the fanout limit of the
  library), 0.48 um and 0.42 um routing tracks with a layer adjustment of 0.3, and filler cells
  without decaps placed before detailed routing.
- ``flow/figures.py`` prints ``setup_slack_ns`` and ``hold_slack_ns`` (the worse corner of
  each) and ``violations`` (routing DRC, antenna nets and the slew, capacitance and fanout
  counts). It fails when a report or key is missing or garbled, or when the worse corner does
  not match the flow's own worst slack.
- LVS is left out, because the flow's ``make lvs`` fails as installed. The kit's KLayout DRC
  (``make drc``) is left out too. Run once by hand, it reported only the chip-level density
  rules of Activ, GatPoly and the metals (15 items), which the chip's fill settles. The router
  also skips the kit's LEF58 via-enclosure rules (warning DRT-0349), so its DRC count does not
  cover them.

A run took 1 minute 45 s on 2 threads, about 2.1 CPU-minutes. The routed decoder had 42.59 ns of
setup slack (slow corner), 0.188 ns of hold slack (fast corner) and no violation.

.. image:: decoder_layout.png
   :width: 50%

Co-simulation in ngspice
------------------------

``circuits/decoder_cosim.spice`` runs the compiled RTL inside ngspice through a d_cosim instance
of Icarus (``simulation="ivlng"``). The RTL is compiled first::

    iverilog -g2012 -o build/rtl/pulse_decoder.vvp rtl/pulse_decoder.sv

- Each input passes an adc_bridge with one threshold at VDDD/2. Two thresholds would put out X
  between them, and Icarus counts both 0 to X and X to 1 as a rising edge.
- d_cosim adds 0.4 ns to every output, the clock-to-output of a kit flop at the slow corner.
  This part of the delay does not follow the corner.
- dac_bridges drive the outputs to VDDD with 0.2 ns edges, and each output then passes an
  sg13g2_buf_2 of the kit at transistor level, so drv sees real CMOS edges. clkd is clk through
  the same buffer. The bridges are referred to ground, so vssd must be at 0 V.
- The model card names the compiled file as ``$ROOT/build/rtl/pulse_decoder.vvp``. signoff
  replaces ``$ROOT`` in the deck and in every file that the deck includes, but not in the
  schematics of ``[library]`` cells. The wrapper is therefore included by the deck (or by the
  top netlist that the deck includes) and is not listed as a library cell. signoff supplies the
  kit's buffer netlist itself.

``benches/decoder.sp`` drives the wrapper with clk through 100 ohm with 1 ns edges, releases
rst_n on a falling edge and plays the codes 3, -5, 0 and 7. Each output carries 20 fF and the
input inverter of a level shifter (sg13_hv at VDDD). The bench checks the levels in reset and
the number of slots that up, dn, refresh, out and take are high in each sample, and prints the
delay from the rising clk edge to each output.

No row judges this bench, so signoff does not run it in CI. ``make decoder`` runs it at the
three corners. The figures below are from the schematic of the buffers (``signoff sim`` on the
decoder bench).
The worst output is listed, and all seven lie within 15 ps of it.

============================= ======= ========= ========
figure                        typical slow_cold fast_hot
============================= ======= ========= ========
clk to slowest output (ns)    0.667   0.717     0.625
clk to clkd, rising (ns)      0.243   0.381     0.167
run time, one thread (s)      30      26        36
============================= ======= ========= ========

Of the clock-to-output delay, about 0.5 ns is the fixed delay of the bridges and d_cosim, so the
figure stays far below the 10 ns that the slot timing allows.
