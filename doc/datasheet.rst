ishcidac datasheet
==================

ishcidac is the audio DAC back end of a hearing and wearable chip on IHP SG13G2. It takes the
4-bit output of a second-order noise-shaping coder at OSR 32 (614.4 kHz samples) and turns
each code change into unit current pulses, which two integrators accumulate as a
differential staircase. A unit moves the differential output by 100 mV at typical, 1.5 V for
the 15-unit span, and the in-band SNDR over 9.6 kHz is at least 60 dB at every corner.

Block diagram
-------------

::

   code[3:0] -> pulse_decoder -> drv ----------> core (drawn) ----------> ota_int x2 ---> hold -> ota_buf x2 -> outp/outn
   clk, rst_n   (SV, VDDD)      level shift,    source, sink, trim,      2 pF Cs, offset   2 pF     followers
                                RZ window,      cascode, window/dump     cancelled in      TG on
                                direction       pair, P/N select,        REFRESH           TRACK
                                select          reset to xref, 2 x 8 pF
     decap, bias, vcmgen, iref (unit current, VCM/R), gatefilt, regamp_src, regamp_snk, xref

The pulse decoder issues k UP or DOWN pulses for a code change of k, right-aligned so that
they end in slot 15 of the 32-slot sample, REFRESH on code 0 and in every 256th sample without
one, and OUT in slot 16. The hold tracks from slot 16 to 31, so the output changes at a fixed
time in every sample.

Pins
----

=========== ========== ============ ==========================================================
pin         direction  domain       meaning
=========== ========== ============ ==========================================================
vdda, vssa  supply     3.0-3.6 V    analog supply
vddd, vssd  supply     1.08-1.32 V  decoder and level shifter inputs
clk         input      VDDD         19.6608 MHz slot clock, running while rst_n is high
rst_n       input      VDDD         asynchronous reset, active low
code[3:0]   input      VDDD         two's complement code, registered at the start of slot 0
take        output     VDDD         high in slot 31, next code wanted
trim[3:0]   input      VDDA         sink trim, static, 8 is the middle
outp, outn  output     analog       held differential output around VCM
vcm         output     analog       common-mode reference, for gates only
=========== ========== ============ ==========================================================

Operating conditions
--------------------

=============================== ==========================================================
condition                       value
=============================== ==========================================================
VDDA                            3.0 to 3.6 V
VDDD                            1.08 to 1.32 V
temperature                     0 to 85 C
clk                             19.6608 MHz, duty cycle 48 to 52% (the unit step follows
                                the low-phase width), jitter of the low-phase width at most
                                2 ps rms
rst_n at power-up               low for at least 15 us after VDDA passes 90% of its value
gain after power-up             the sink current comes within 0.02% of its final value
                                20.6 / 24.1 / 18.8 us after a 1 us supply ramp starts
                                at typical / slow_cold / fast_hot (``make bias-settle``:
                                references, core and integrators held in REFRESH,
                                extracted core, quasi-static devices); the trim legs'
                                own channel charge may take about 50 us (trim_leg_charge
                                in signoff/pending)
trim                            set before rst_n is released, static afterwards
load                            40 kOhm between outp and outn, 10 pF on each side
supply decoupling               on chip, 506 pF on VDDA and 101 pF on VDDD
=============================== ==========================================================

Rows
----

Every row of the specification and of the project is run at typical (tt, 3.3 V, 27 C),
slow_cold (ss, 3.0 V, 0 C) and fast_hot (ff, 3.6 V, 85 C), each figure the worst at that
corner. The table is made by ``scripts/datasheet.py`` from ``spec/values.csv`` of the clean-clone CI run of commit 696507f and
the run logs of its mismatch samples. Sampled rows give the worst of 16 fixed-seed mismatch
samples at typical, with the mean, sigma and 3 sigma of the signed figure. signoff labels every
figure of this configuration as schematic. Where a bench simulates the core, the core is its
extracted layout (capacitance only), and the source column says so. The model rows come from
the real-number model with its parameters from those simulations at the same corner.

.. include:: datasheet_rows.rst

The core's own row, the charge moved per change of direction with the virtual grounds 5 mV
apart, is judged by ``signoff/core.toml`` on the extracted core alone: 0.101, 0.099 and 0.103 fC at typical, slow_cold and fast_hot against 0.02 fC, missed and listed.

Full scale
----------

The unit step follows VDDA/(R C) over the corners, and the coder's full scale is set in codes,
so the output full scale (15 units) moves with it. The figures are the staircase's unit steps
in the clean-clone CI run of commit 696507f (schematic, core extracted).

========== ============ ============ ====================
corner     unit step    of typical   full scale, 15 units
========== ============ ============ ====================
typical    101.04 mV    1.000        1.516 V
slow_cold  72.41 mV     0.717        1.086 V
fast_hot   140.93 mV    1.395        2.114 V
========== ============ ============ ====================

Trim
----

The documented search (doc/trim.rst) picks code 8 without mismatch at every corner. A code found
at 27 C holds over temperature: on the 16 mismatch samples at typical, the imbalance at the
code found at 27 C reads at most 0.097% at 0 C and 0.159% at 85 C, against 0.2% (doc/trim.rst,
Temperature, extracted core). The search reads currents inside the IP, which no pin gives, and
a code chosen on a chip from the drift of the output common mode balances the charge delivered
per pulse instead, which is not the figure of the imbalance row (Sink trim, Search).

Power
-----

``make power-blocks`` runs three samples on the decoder's schedule at typical (1.3 pulses a
sample) with each block on a supply probe of its own (``benches/power_blocks.sp``, schematic
with the core extracted, on the revision that added it). The decoder's own power is not
simulated.

================================ ==========
block                            uW
================================ ==========
drv                              72
references (vcmgen, bias, iref,  493
gate filters, xref)
regulating amplifiers            109
core                             62
integrator amplifiers (2)        764
hold and output buffers (2)      754
total                            2253
================================ ==========

The whole-circuit staircase gives 2.27 mW in the clean-clone CI run of commit 696507f, against 2.5 mW.

Curves
------

``scripts/plots.py`` draws the held staircase at the three corners against the ideal from the
staircase runs of the clean-clone CI run of commit 696507f. The spectrum is the model's at slow_cold, the worst corner, from
``scripts/model_plot.py`` (doc/model.rst). The layouts are rendered by ``layout/snapshot.py``. The drawn core is about 899 by 223 um,
set by the longest trim leg (core_area in signoff/pending).

.. image:: staircase.png
   :width: 80%

.. image:: model_spectrum.png
   :width: 80%

.. image:: core_layout.png
   :width: 100%

.. image:: decoder_layout.png
   :width: 50%

Open items
----------

Rows that are not met and parts not yet built are listed in ``signoff/pending``, which CI
prints. At this revision they include the pulse charge noise estimate (16.8 to 20.5 uV against
16 uV), the core's charge per change of direction (0.099 to 0.103 fC against 0.02 fC), the
stretch SNDR of 66 dB (met at fast_hot only), the staircase at the fast_hot_low crossing, and
TRACK on the decoder's schedule in the direction bench.
