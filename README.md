# ishcidac

ishcidac is the audio DAC back end of a hearing and wearable chip on IHP SG13G2. It converts the 4-bit output of a second-order noise-shaping coder (OSR 32, 614.4 kHz) into a differential staircase by integrating unit current pulses. A pulse decoder turns each code change of k into k unit UP or DOWN pulses. One current source and one sink, both with drain-regulating amplifiers, steer those pulses onto two 8 pF integrating capacitors around class-AB amplifiers, and a held differential buffer drives the output. A unit moves the differential output by 100 mV (1.5 V full scale), and the target is 60 dB SNDR in a 9.6 kHz band.

```
 code[3:0] -> pulse_decoder -> drv ----------> core ------------------> ota_int x2 -> hold -> ota_buf x2 -> outp/outn
 clk, rst_n   (SV, VDDD)      level shift,    source, sink, trim,      with Cint      2 pF     followers
                              RZ window,      window/dump switches     reset sw.      TG on
                              direction       under two cascodes,                     TRACK
                              select          P/N select, 2 x 8 pF
                bias (amplifiers), iref (unit current, VCM/R), vcmgen, regamp_src, regamp_snk
```

## Status and results

This is the first cut. The amplifier chain (ota_int, hold, ota_buf) and the references (bias, vcmgen) are built and simulated on the schematic. First cuts of the core, iref and the two drain-regulating amplifiers are in `circuits/`, with the trim search in `scripts/trim_search.py` (see `doc/trim.rst`), but none of them is in the sign-off configuration yet, because their operating points do not converge. drv and the pulse decoder are not built, so the whole circuit does not run yet and the unit step is not measured. Every row that is not met, and every part not built, is listed in `signoff/pending`, which CI prints.

All figures below come from the CI run `signoff run signoff/ishcidac.toml` on the schematic (no layout is drawn yet). Corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C) and fast_hot (ff, 3.6 V, 85 C).

| row | limit | typical | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| integrator_gain | >= 60 dB | 94.8 | 96.2 | 91.4 | met, schematic |
| integrator_ugb | >= 10 MHz | 18.3 | 14.9 | 22.3 | met, schematic |
| integrator_pm | >= 55 deg | 72.2 | 73.6 | 70.7 | met, schematic |
| loop_pm (output buffers only) | >= 55 deg | 84.3 to 85.8 | 84.9 to 86.8 | 83.9 to 85.0 | met for the buffers, schematic; the other loops are not built |
| startup, ramp 1 us | <= 20 us | 5.95 | 7.20 | 4.80 | met, schematic |
| startup, ramp 100 us | <= 20 us | 6.33 | 6.02 | 6.65 | met, schematic |
| updown_residual | <= 0.2 mV | not run | not run | not run | pending, core not built |
| imbalance_trimmed | <= 0.2 % | not run | not run | not run | pending, core not built |
| refresh_residual | <= 1 mV | not run | not run | not run | pending, core not built |
| staircase_error | <= 0.5 % FS | not run | not run | not run | pending, whole circuit not assembled |
| unit_step_typical | 97 to 103 mV | not run | | | pending, whole circuit not assembled |
| power | <= 2.5 mW | not run | | | pending, whole circuit not assembled |
| sndr | >= 60 dB | not run | not run | not run | pending, model not built |
| sndr_stretch | >= 66 dB | not run | not run | not run | stretch, model not built |
| model_unit_step | <= 2 % | not run | not run | not run | pending, model not built |
| logic_bench, logic_reset | 0 | not run | | | pending, decoder not built |
| flow_setup, flow_hold, flow_violations | >= 0 ns, 0 | not run | | | pending, decoder not built |

The loop phase margin of each buffer is computed from its closed-loop response as T = H/(1 - H), because the follower closes its loop inside ota_buf. The integrator loop gain is measured by series voltage injection at the amplifier input.

## Running it

Two commands set up and run everything on a fresh machine from the project's root:

```
bash .ci/run      # installs what the project uses, then runs the tests and sign-off (make test)
make main         # runs every built bench at the typical corner and prints its figures
```

`make test` runs the unit tests (pytest), `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. The CI run on 8 cores took about 10 s of simulation in this state.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and judges every row of the specification at each corner. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. `signoff/ishcidac.limits.toml` is the committed copy of the locked limits.

## Files

| path | contents |
|---|---|
| `circuits/` | one leaf subcircuit a file |
| `benches/` | ngspice decks run by `signoff` |
| `scripts/trim_search.py` | the documented trim search and its simulation (first cut, not yet in the configuration) |
| `scripts/staircase.py` | figures of the whole-circuit staircase run (for the staircase bench, not built yet) |
| `tests/` | pytest tests of the measurement scripts, and their cases |
| `doc/design_review.rst` | review findings of the plan and what covers each |
| `doc/failures.rst` | design failures met, with cause and fix |
