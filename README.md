# ishcidac

ishcidac is the audio DAC back end of a hearing and wearable chip on IHP SG13G2. It converts the 4-bit output of a second-order noise-shaping coder (OSR 32, 614.4 kHz) into a differential staircase by integrating unit current pulses. A pulse decoder turns each code change of k into k unit UP or DOWN pulses. One current source and one sink, both with drain-regulating amplifiers, steer those pulses onto two 8 pF integrating capacitors around class-AB amplifiers, and a held differential buffer drives the output. A unit moves the differential output by 100 mV (1.5 V full scale), and the target is 60 dB SNDR in a 9.6 kHz band.

```
 code[3:0] -> pulse_decoder -> drv ----------> core (drawn) ----------> ota_int x2 ---> hold -> ota_buf x2 -> outp/outn
 clk, rst_n   (SV, VDDD)      level shift,    source, sink, trim,      2 pF Cs, offset   2 pF     followers
                              RZ window,      cascode, window/dump     cancelled in      TG on
                              direction       pair, P/N select,        REFRESH           TRACK
                              select          reset to xref, 2 x 8 pF
   bias, vcmgen, iref (unit current, VCM/R), gatefilt (50 kHz on the main gates), regamp_src, regamp_snk,
   xref (ota_buf follower of VCM: DUMP and the virtual grounds during REFRESH)
```

The main devices of the source and sink run at gm/I near 2.2, fed through 50 kHz rppd and cap_cmim filters that are bypassed while REFRESH is high. A cascode sits between each regulated drain and its window and dump pair, so no cell node floats. During REFRESH each integrator amplifier is a follower and its virtual ground is held from xref, so its storage capacitor and Cint keep the same offset sample, and both virtual grounds come out of REFRESH at the same level.

## Results

The whole circuit runs on transistors with the decoder in Icarus through d_cosim. Every figure below comes from the CI run `signoff run signoff/ishcidac.toml` on the schematic (no layout is drawn yet). Corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C) and fast_hot (ff, 3.6 V, 85 C). Rows that are not met, and parts that are not built, are listed in `signoff/pending`, which CI prints.

| row | limit | typical | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| updown_residual | <= 0.2 mV, 16 samples | -0.44 (nominal); -5.27 to +4.32 signed, 0.25 to 5.27 in magnitude (samples) | -0.11 (nominal) | -0.28 (nominal) | missed, pending (first-cut cells, finding M) |
| imbalance_trimmed | <= 0.2 % , 16 samples | 0.002 to 0.087 (samples); 0.002 at code 6 (nominal) | 0.089 at code 6 (nominal) | 0.055 at code 6 (nominal) | met on the schematic; nominal sits at code 6, not 8 (pending trim_centre) |
| integrator_gain | >= 60 dB | 95.0 | 96.2 | 91.9 | met |
| integrator_ugb | >= 10 MHz | 18.3 | 14.9 | 22.3 | met |
| integrator_pm | >= 55 deg | 72.1 | 73.5 | 70.8 | met |
| refresh_residual | <= 1 mV | 0.00004 | 0.00002 | 0.00003 | met (no mismatch, schematic) |
| staircase_error | <= 0.5 % FS | 0.023 | 0.038 | 0.022 | met |
| unit_step_typical | 97 to 103 mV | 100.39 | (71.8) | (149.6) | met; the other corners are shown, not judged |
| power | <= 2.5 mW | 1.81 | (1.26) | (2.74) | met at typical, the only corner of the row |
| loop_pm, iref loop | >= 55 deg | 55.1 | 56.6 | 53.3 | missed at fast_hot, pending (finding F) |
| loop_pm, drain-regulating loops | >= 55 deg | 82.8 to 83.4 | 83.8 to 84.0 | 81.7 to 82.8 | met |
| loop_pm, output buffers | >= 55 deg | 84.3 to 85.8 | 84.9 to 86.8 | 83.9 to 85.0 | met (from the closed-loop gain, finding G) |
| startup, ramp 1 us / 100 us | <= 20 us | 5.95 / 6.34 | 7.20 / 6.01 | 4.80 / 6.63 | met |
| logic_bench | 0 failures | 0 | | | met by the Icarus decoder bench against its own reference (the model is not built) |
| logic_reset | 0 unknown bits | 0 | | | met |
| sndr, sndr_stretch, model_unit_step | >= 60 dB, >= 66 dB, <= 2 % | not run | not run | not run | pending, model not built |
| flow_setup, flow_hold, flow_violations | >= 0 ns, 0 | not run | | | pending, flow script not built |

Samples are fixed-seed mismatch draws, which signoff runs at the typical corner. The updown bench prints the signed residual, and its magnitude is judged. The figures in brackets are printed by the staircase bench but not judged, because the row names the typical corner only. The nominal figures of the two sampled rows come from the project's rows updown_residual_nominal and imbalance_trimmed_nominal, which run the same benches without mismatch at every corner. The fault of `tests/faults/refresh_counter.patch` (an off-by-one in the 256-sample refresh counter) is caught by the logic bench.

## Running it

Two commands set up and run everything on a fresh machine from the project's root:

```
bash .ci/run      # installs what the project uses, then runs the tests and sign-off (make test)
make main         # the whole circuit at the typical corner, printing its figures
```

Longer runs are make targets outside CI: `make crossings` (each block's shortest bench at the crossings of the ranges, `doc/crossings.rst`) and `make direction-schedule` (codes 1 and 2 alternating for 32 samples on the decoder's schedule). `make layout` draws the core into `build/layout/core.gds`.

`make test` runs the unit tests (pytest), the Icarus decoder bench, `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. The CI run on a clean clone (8 cores, empty HOME) took 1269 s, most of it the three staircase runs (11 to 14 minutes each) and the 16 updown samples (about 4 minutes each).

## Sign-off

The project needs the `signoff` command, which is installed on the machine and judges every row of the specification at each corner. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. `signoff/ishcidac.limits.toml` is the committed copy of the locked limits.

`.option rshunt=1e12` in the configuration puts 1 TOhm from every node to ground (1.65 pA at mid-supply). It lets gmin stepping reach a DC point on the current cells. The whole circuit has no DC point in ngspice, so the staircase and refresh benches ramp the supplies up from zero with `uic` and rst_n or REFRESH held, which is also a power-up of the circuit. The trim, loops, pulse_noise, updown and direction benches start from DC points, the last two with guesses for the mismatch samples.

`signoff/core.toml` checks the drawn core alone (DRC, LVS, capacitance extraction and one row), and `signoff/ishcidac.toml` simulates that extracted core in every bench, so the figures of updown, trim, refresh and the staircase come from the extracted core with every other block on its schematic.

## Pins

| pin | direction | domain | meaning |
|---|---|---|---|
| vdda, vssa | supply | 3.0 to 3.6 V | analog supply |
| vddd, vssd | supply | 1.08 to 1.32 V | decoder and level shifter inputs |
| clk | input | VDDD | 19.6608 MHz slot clock, must run while rst_n is high; duty cycle 48 to 52%; jitter of the low-phase width at most 2 ps rms |
| rst_n | input | VDDD | asynchronous reset, active low |
| code[3:0] | input | VDDD | two's complement code, registered at the start of slot 0 |
| take | output | VDDD | high in slot 31, next code wanted |
| trim[3:0] | input | VDDA, static | sink trim, 8 is the middle |
| outp, outn | output | analog | held differential output around VCM |
| vcm | output | analog | common-mode reference, for gates only |

## Files

| path | contents |
|---|---|
| `circuits/` | one leaf subcircuit a file; `ishcidac.spice` is the top netlist, `decoder_cosim.spice` runs the decoder in d_cosim behind the kit's buffers |
| `rtl/pulse_decoder.sv` | the pulse decoder (`doc/decoder.rst`) |
| `layout/core.py` | the drawn core, a klayout.db script (`doc/core.rst`); `layout/snapshot.py` renders its picture |
| `benches/` | ngspice decks run by `signoff` |
| `scripts/trim_search.py` | the documented trim search, a command bench (`doc/trim.rst`) |
| `scripts/staircase.py`, `scripts/direction_schedule.py` | figures of the whole-circuit runs |
| `signoff/` | the configurations (`ishcidac.toml` of kind models, `core.toml` of kind analog), the locked limits, the pending list and the crossing corners |
| `tests/` | pytest tests of the measurement scripts, the Icarus decoder bench and the planted faults |
| `doc/design_review.rst` | review findings of the plan and what covers each |
| `doc/failures.rst` | design failures met, with cause and fix |
| `doc/crossings.rst` | the crossing runs |
