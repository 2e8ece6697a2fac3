Real-number model
=================

The model carries the coder and the long records that no transistor run can reach. It runs the
pulse decoder (``rtl/pulse_decoder.sv``) unchanged and moves the analog path once a slot, at
the clock edge that ends the slot, with the decoder outputs that held during it. Every error
and noise term comes from a short simulation of the blocks at the same corner, made by the
command bench ``model`` (``scripts/model_bench.py``). The bench writes the parameters into the
model, runs a 2^16-sample tone in Icarus and compares the model's unit step with a separate
transistor run.

Files
-----

======================================= ====================================================
file                                    contents
======================================= ====================================================
``model/ishcidac_model.sv``             decoder and analog path (module ``ishcidac_model``)
``model/ishcidac_coder.sv``             second-order 4-bit coder (module ``ishcidac_coder``)
``model/tone_tb.sv``                    tone record, or the unit-step train with ``TRAIN=1``
``scripts/model_bench.py``              command bench, decks and parameter extraction
``scripts/sndr.py``                     in-band SNDR of a held record
``scripts/model_plot.py``               spectrum picture and in-band noise by term
======================================= ====================================================

Ports
-----

============ ========= ============================================================
port         direction meaning
============ ========= ============================================================
clk          input     slot clock
rst_n        input     asynchronous reset, active low
code[3:0]    input     two's complement, registered by the decoder at slot 0
up ... take  output    the decoder's outputs (up, dn, dir, refresh, out, track, take)
intp, intn   output    each integrator output about its reset level, V
held         output    differential held output, V
============ ========= ============================================================

With every parameter at its default the model is ideal. ``held`` is then the code times
0.1 V within real rounding. It changes on the clock edge that starts slot 16, where OUT rises,
and is stable until the next one. While rst_n is low both integrators and ``held`` are 0.

Equations
---------

Each g below is a unit normal draw, ``$dist_normal`` with a standard deviation of 1000
divided by 1000, from a seeded stream of its own (``SEED_PULSE`` 11, ``SEED_COMMON`` 13,
``SEED_JITTER`` 17, ``SEED_REFRESH`` 19, ``SEED_X`` 23, ``SEED_HOLD`` 29, ``SEED_LOW`` 31).
p and n are the two integrator outputs and x is the frozen difference of the two X nodes.

- At the edge that starts a sample, the part of the pulse noise common to that sample is drawn:
  c = PULSE_NOISE_COMMON g.
- In a REFRESH slot, p = REFRESH_P + REFRESH_NOISE g, n = REFRESH_N + REFRESH_NOISE g and
  x = X_NOISE g. Each REFRESH slot draws again, so the values left are those of the edge that
  ends the last REFRESH slot.
- In any other slot, p += LEAK_P SLOT and n += LEAK_N SLOT.
- When DIR differs from its value in the slot before, d = DIRECTION_STEP +
  DIRECTION_SENSITIVITY x, p += d/2 and n -= d/2. The charge per change therefore takes a
  new sign at each refresh.
- In a slot with UP high, with w = JITTER g / WINDOW and q = PULSE_NOISE g + c,
  p += STEP_UP_P (1 + w) + q/2 and n += STEP_UP_N (1 + w) - q/2. DOWN uses STEP_DOWN_P and
  STEP_DOWN_N in the same way.
- At the edge that starts slot 16, with v = p - n and a = exp(-2 pi LOW_CORNER 32 SLOT),
  l = a l + sqrt(1 - a^2) HOLD_NOISE_LOW g and held = v + PEDESTAL_0 + PEDESTAL_1 v +
  PEDESTAL_2 v^2 + PEDESTAL_3 v^3 + HOLD_NOISE g + l.

The four simulated steps carry the path error of each side and the source-to-sink imbalance.
The low-passed draw l carries the flicker noise of the amplifiers, which a white draw a sample
would spread up to 307 kHz instead of keeping in the band.

Coder
-----

``ishcidac_coder`` shapes its quantization error by (1 - 1/z)^2 (error feedback), rounds to
the nearest code and clamps to -8 and +7. It registers its code on the falling clock edge
inside slot 31 while TAKE is high, half a slot ahead of the decoder's register at the start of
slot 0. Its input is a real in codes, so full scale is set in codes at every corner: -3 dBFS is
5.30 codes peak. The quantizer then sees at most 6.8 codes and never clips. The ideal model
gives 84.4 dB with this tone, 22.6 uV in band at 0.1 V a unit.

Testbench
---------

``model/tone_tb.sv`` drives the coder with a 5.30-code sine in bin 257 of 2^16 samples
(2409.4 Hz), lets 1024 samples settle and writes ``held`` 65536 times with ``"%.9e"``, on the
falling clock edge inside slot 16. With ``TRAIN=1`` it applies the codes 0, -8, 7, -8 from
reset instead (a refresh, 8 DOWN pulses, 15 UP and 15 DOWN) and writes the four held values.
Every model parameter is a parameter of the testbench, overridden with ``iverilog -P``.

``scripts/sndr.py`` takes one held value a line at 614.4 kHz and applies a periodic Hann
window. Bins 255 to 259 are the signal, bins 0 to 2 are DC, and bins 3 to 1024 (9.6 kHz) are
noise and distortion. A record whose largest in-band bin is not within one bin of 257 fails,
so a tone in the wrong bin is an error and never a low reading. A record that is not 65536
finite numbers also fails.

Model bench
-----------

The bench writes its decks into ``$SIGNOFF_DIR``, includes ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST`` (the core from its extracted layout, every other block from its
schematic), and runs each deck with one thread, at most three at once. Nothing is read from
another bench or from committed figures. The steps, train and pedestal decks feed both supplies through the
board, bond wire and pad of the whole-circuit decks, with decap, and load the output with
40 kOhm between outp and outn and 10 pF and a 1 pF pad on each side. The bench stops with a
non-zero exit when ngspice exits with an error, a log shows a time step too small, a
transient operating point, a failed measurement or a missing vector, a transient ends early,
or a reading is missing or garbled.

============== ========================================================== =====================
deck           what it runs                                               parameters
============== ========================================================== =====================
steps          drv, core, both ota_int, hold, both ota_buf with the       STEP_*, REFRESH_P/N,
               references, from a DC point with REFRESH high              DIRECTION_STEP,
                                                                          LEAK_P/N, WINDOW
core           two copies of the core with their virtual grounds held     DIRECTION_SENSITIVITY
               5 mV apart in opposite senses, gates as the core's own
               direction testbench drives them, 8 changes each
pulse_noise    .noise of both cells in an open UP window, weighted by     PULSE_NOISE,
               the window, as ``benches/pulse_noise.sp`` does              PULSE_NOISE_COMMON
refresh_noise  .noise of the REFRESH state                                REFRESH_NOISE, X_NOISE
hold_noise     .noise of the held output with the hold tracking           HOLD_NOISE,
                                                                          HOLD_NOISE_LOW
pedestal       drv, hold and both ota_buf, nine levels at the hold input  PEDESTAL_0 to 3
train          the transistor unit step (below)                           none
============== ========================================================== =====================

The steps deck drives REFRESH, UP, DN, DIR and TRACK from bench sources through 100 Ohm on the
decoder's schedule, with TRACK low in slots 0 to 15 and high in 16 to 31. Sample 0 ends
REFRESH after slot 15, sample 1 has 8 UP pulses in slots 8 to 15 and sample 2 has 8 DOWN
pulses there. Samples 3 to 10 hold one change of direction each, with DIR flipped in slot 0
and a single pulse in slot 15, alternating UP and DOWN, and samples 11 to 14 are idle. Each
integrator output is read at slot 31.5, after 16 tracking slots. The steps per side come from
the trains, the change term from the alternating samples with the two trains taken out, the
refresh residual against the level during REFRESH, and the drift from a straight line through
the idle readings. The window width is read at half swing of the sink's window gate.

The steps deck runs under trapezoidal integration with reltol 1e-5 and trtol 20, as the
direction testbench does to keep charge. The clock runs from two slots before each pulse train
to one slot after it and stays high elsewhere, so no window opens. That cut the time a slot by
about seven against a free-running clock (224 slots with a free-running clock took 10.5
minutes at typical).

The .noise decks hold every gate at a static level through 1 kOhm and integrate from 100 Hz
to 10 GHz. These five parameters are estimates from .noise at an operating point, not
periodic noise analyses, and the bench says so in its output.

- REFRESH_NOISE. During REFRESH each ota_int is a follower and X is held from xref. When the
  switches open, Cs keeps the amplifier's own noise and offset on X, and the output keeps the
  difference of its output and inverting input at that instant. The noise of v(out) - v(inm) is
  integrated on each side, and the rms of the two is taken.
- X_NOISE. The difference of v(X) - v(inm) between the two sides in the same state, which is
  what X keeps after REFRESH.
- HOLD_NOISE and HOLD_NOISE_LOW. The differential output noise with the hold tracking. The
  integrators stay in their REFRESH state as followers in this deck, because with the reset
  switches open nothing sets the DC level of their inputs. The part below 9.6 kHz goes to the
  one-pole draw (LOW_CORNER 1 kHz, scaled so that its own share below 9.6 kHz is that part) and
  the rest to the white draw. This is the kT/C of the hold switches together with the noise of
  both amplifiers, not the kT/C of the hold capacitor value.
- PULSE_NOISE and PULSE_NOISE_COMMON. The charge noise of one pulse above and below the sample
  rate, over Cint.

Cint is read by AC in the core deck (the current into a held virtual ground for 1 V at 1 MHz on
its integrator node), and converts the pulse charge noise and the core's charge per change into
volts. JITTER is the 2 ps of the pin table.

Unit step
---------

The train deck is a separate transistor run of the same blocks as the steps deck on the codes
0, -8, 7, -8 as the decoder schedules them: REFRESH to the end of slot 15, 8 DOWN pulses in
slots 8 to 15 of sample 1, 15 UP in slots 1 to 15 of sample 2 and 15 DOWN in sample 3. The
differential output outp - outn is read at slot 8 of the next sample, as the staircase is. The
model runs the same codes with ``TRAIN=1``. Both unit steps are the mean of the UP train and
the DOWN train, each over 15 units, and unit_step_error_pct is
``100*abs(model - transistors)/transistors``.

The train deck runs at reltol 1e-4 with the default trtol, about four times looser than the
steps deck. At reltol 1e-3, as in the staircase deck, the transistor step at slow_cold read
0.8% above the figure at 1e-4, where the model then agreed within 0.01%.

Results
-------

The runs are ``signoff sim signoff/ishcidac.toml model --corner CORNER --samples 0 --out
build/work/model/CORNER`` for typical, slow_cold and fast_hot, one at a time, at revision
294b020 with uncommitted changes. The figures are the model's, with parameters from the
extracted core and every other block on its schematic, without mismatch.

========================================= ========== ========== ==========
figure                                    typical    slow_cold  fast_hot
========================================= ========== ========== ==========
sndr_db (row sndr, at least 60)           65.10      63.45      66.18
signal, mV rms                            377.4      273.6      522.3
in-band noise and distortion, uV rms      209.7      183.9      256.4
unit step, transistors, mV                100.679    72.960     139.355
unit step, model, mV                      100.641    72.966     139.334
unit_step_error_pct (at most 2)           0.038      0.008      0.016
CPU of the simulations, minutes           8.77       8.59       8.09
wall time with three decks at once, s     264        254        234
========================================= ========== ========== ==========

The sndr row is met at every corner. The stretch target of 66 dB is met at fast_hot only.
Nearly all the CPU time is in three decks (at typical: steps 232 s, core 136 s, train 117 s,
pedestal 18 s, the .noise decks 9 s together, and the Icarus runs under half a minute).

The spectrum of the worst corner, slow_cold, is below (``scripts/model_plot.py
build/work/model/slow_cold/spec/model/slow_cold --picture doc/model_spectrum.png``).

.. image:: model_spectrum.png

Parameters
----------

========================= ================ =========== =========== ===========
parameter                 deck             typical     slow_cold   fast_hot
========================= ================ =========== =========== ===========
STEP_UP_P, mV             steps            50.252      36.531      69.403
STEP_UP_N, mV             steps            -50.214     -36.348     -69.617
STEP_DOWN_P, mV           steps            -50.216     -36.350     -69.619
STEP_DOWN_N, mV           steps            50.253      36.531      69.405
REFRESH_P, mV             steps            -0.145      0.366       -1.043
REFRESH_N, mV             steps            -0.171      0.344       -1.073
DIRECTION_STEP, uV        steps            0.40        0.91        0.28
LEAK_P, V/s               steps            4.399       3.607       2.306
LEAK_N, V/s               steps            4.397       3.605       2.631
WINDOW, ns                steps            21.97       21.21       22.79
DIRECTION_SENSITIVITY     core             0.00503     0.00458     0.00563
PULSE_NOISE, uV           pulse_noise      17.2        14.4        21.3
PULSE_NOISE_COMMON, uV    pulse_noise      5.65        4.47        7.32
REFRESH_NOISE, uV         refresh_noise    53.2        48.8        61.3
X_NOISE, uV               refresh_noise    193.7       168.7       224.6
HOLD_NOISE, uV            hold_noise       206.0       189.3       236.6
HOLD_NOISE_LOW, uV        hold_noise       125.0       120.2       138.1
PEDESTAL_0, uV            pedestal         -42.7       11.8        -19.8
PEDESTAL_1, 1e-3          pedestal         2.513       2.073       2.724
PEDESTAL_2, 1e-3/V        pedestal         0.159       -0.292      0.121
PEDESTAL_3, 1e-3/V^2      pedestal         -1.265      -2.890      -0.385
JITTER, ps                pin table        2           2           2
LOW_CORNER, kHz           chosen           1           1           1
Cint, pF                  core (AC)        8.096       8.895       7.298
========================= ================ =========== =========== ===========

DIRECTION_SENSITIVITY is the differential change per change of direction per volt of X
difference (5.03 uV a change per mV at typical). The bench writes all parameters to
``model_parameters.txt`` in its run folder and prints them as comment lines.

In-band noise by term
---------------------

Each term below is the model run with that term alone on top of the ideal model (the same
coder, seeds and mean unit step), with the quantization noise of the ideal run taken out in
power (``scripts/model_plot.py RUN --terms``). The terms add in power to within 2% (slow_cold)
to 8% (fast_hot) of the run with all of them, and the rest comes from terms that interact.

=========================================== ======== ========= ========= =========
in-band rms, uV                             budget   typical   slow_cold fast_hot
=========================================== ======== ========= ========= =========
quantization                                22       22.7      16.5      31.4
noise trapped at REFRESH                    40       67.5      61.9      77.8
held output, white (hold kT/C, amplifiers)  11       35.0      32.2      40.2
held output, low-passed (amplifier flicker) 20       116.0     111.5     128.2
pulse charge noise                          100      119.4     99.2      148.5
window jitter                               60       60.0      45.1      80.0
direction change                            100      36.9      33.4      47.1
unit steps (path error and imbalance)       150      38.7      37.2      58.8
held pedestal                               (above)  36.8      33.0      35.2
refresh residual                            (above)  0.0       0.0       0.0
drift between pulses                        (above)  0.2       0.2       14.7
all terms                                   220      209.7     183.9     256.4
=========================================== ======== ========= ========= =========

The budget's distortion line (150 uV) covers the steps, the pedestal, the refresh residual and
the drift together. At slow_cold the smaller signal allows 274 uV for 60 dB, against 183.9 uV
in the run. The two largest terms at every corner are the low-frequency noise of the
held output and the pulse charge noise. A .noise run of the integrator outputs alone in the
same state gives 46 uV below 9.6 kHz at typical against 121 uV at the output, so most of the
low-frequency term is flicker noise of ota_buf, whose input pairs are 2 by 2 um devices. That
comparison was an extra .noise run of the hold_noise deck with the integrator outputs as its
output, made by hand at typical. The budget has no line for flicker noise.

Notes
-----

- The held pedestal is a cubic fitted to nine levels over +/-8.5 units of the corner's step.
  At typical the held output bends between +0.43 and +0.64 V differential, and the cubic
  misses the levels by up to 0.14 mV (0.12 mV at slow_cold, 0.13 mV at fast_hot). Interpolating
  the fit residual over the typical tone record puts 28 uV of it in band, which the model
  leaves out.
- LEAK_P and LEAK_N are nearly equal (about 36 pA on Cint at typical, common mode). Their
  difference is 0.002 V/s at typical and slow_cold and -0.32 V/s at fast_hot, over an idle
  stretch of three samples.
- DIRECTION_STEP is read on the decoder's schedule, with DIR flipped 16 slots after the last
  pulse. The direction testbench flips it 0.75 slot after the pulse, and its figures are in
  ``doc/direction.rst``.
- The clock of the steps and train decks stops high in idle slots, which keeps every window
  shut. No clock edge then reaches the core between pulses.
- The model carries no mismatch of its own. ``make model-mismatch`` runs the bench on the 16
  fixed-seed mismatch samples at typical (about 8 CPU-minutes a sample), which gives each sample
  its own parameters. The table below has its results.

Mismatch samples
----------------

From ``signoff sim signoff/ishcidac.toml model --corner typical --samples 16`` on revision
11aae90 (extracted core before the trim legs were folded). In that run the refresh_noise deck
found no DC point on samples 2, 4, 5, 7, 12, 13 and 14 and the bench stopped, as it must. The
deck now ties each held node to its integrator through 1 TOhm (the held nodes float in hold),
and those seven samples were rerun by hand with it in their own run folders. The tie leaves
every .noise figure of the nominal run unchanged to six digits.

====== ========== ==================== ====== ========== ====================
sample SNDR, dB   model_unit_step, %   sample SNDR, dB   model_unit_step, %
====== ========== ==================== ====== ========== ====================
1      64.45      0.012                9      65.30      0.033
2      65.09      0.028                10     64.73      0.082
3      65.04      0.045                11     65.21      0.021
4      64.21      0.107                12     65.11      0.020
5      65.10      0.088                13     63.67      0.022
6      62.28      0.024                14     63.71      0.122
7      64.07      0.051                15     65.23      0.037
8      63.29      0.113                16     64.08      0.066
====== ========== ==================== ====== ========== ====================

Without mismatch the same run gave 65.10 dB. Over the samples the SNDR is 64.41 dB on average
with a sigma of 0.86 dB, and the lowest is 62.28 dB (sample 6). That sample has a quadratic
pedestal term of -1.7e-3 per V against 0.16e-3 without mismatch (unequal halves of hold and
ota_buf), which puts a second harmonic near -67 dBc on the tone, and a direction step of
-1.6 uV against 0.4 uV. Every sample keeps the 60 dB of the sndr row at typical. The other
corners were not run with mismatch.
