# ishcidac

ishcidac is the audio DAC back end of a hearing and wearable chip on IHP SG13G2. It converts the 4-bit output of a second-order noise-shaping coder (OSR 32, 614.4 kHz) into a differential staircase by integrating unit current pulses. A pulse decoder turns each code change of k into k unit UP or DOWN pulses. One current source and one sink, both with drain-regulating amplifiers, steer those pulses onto two 8 pF integrating capacitors around class-AB amplifiers, and a held differential buffer drives the output. A unit moves the differential output by 100 mV at typical (1.5 V full scale), and the datasheet gives it at each corner (`doc/datasheet.rst`, Full scale). The target is 60 dB SNDR in a 9.6 kHz band.

```
 code[3:0] -> pulse_decoder -> drv ----------> core (drawn) ----------> ota_int x2 ---> hold -> ota_buf x2 -> outp/outn
 clk, rst_n   (SV, VDDD)      level shift,    source, sink, trim,      2 pF Cs, offset   2 pF     followers
                              RZ window,      cascode, window/dump     cancelled in      TG on
                              direction       pair, P/N select,        REFRESH           TRACK
                              select          reset to xref, 2 x 8 pF
   decap (506 pF on VDDA, 101 pF on VDDD), bias, vcmgen, iref (unit current, VCM/R), gatefilt, regamp_src, regamp_snk,
   xref (ota_buf follower of VCM: DUMP and the virtual grounds during REFRESH)
```

The main devices of the source and sink run at gm/I near 2.2, fed through rppd and cap_cmim filters near 31 kHz that are bypassed while REFRESH is high. A cascode sits between each regulated drain and its window and dump pair, so no cell node floats. During REFRESH each integrator amplifier is a follower and its virtual ground is held from xref, so its storage capacitor and Cint keep the same offset sample, and both virtual grounds come out of REFRESH at the same level.

## Results

The whole circuit runs on transistors with the decoder in Icarus through d_cosim. The figures below come from the CI run (`bash .ci/run`) on a clean clone of commit 696507f (8 cores, empty HOME). `doc/datasheet.rst` gives every row with its margin, source and the statistics of the sampled rows. The core is simulated from its extracted layout (capacitance only) and every other block from its schematic, so the updown, trim, refresh, direction and staircase figures are on the extracted core. Corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C) and fast_hot (ff, 3.6 V, 85 C). Rows that are not met, and parts that are not built, are listed in `signoff/pending`, which CI prints.

| row | limit | typical | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| updown_residual | <= 0.2 mV, 16 samples | -0.116 to +0.060 | | | met (CI of fad6207) |
| updown_residual_nominal | <= 0.2 mV | 0.007 | 0.000 | 0.043 | met (CI of fad6207) |
| imbalance_trimmed | <= 0.2 %, 16 samples | 0.014 to 0.095 | | | met |
| imbalance_trimmed_nominal | <= 0.2 % | 0.011 (code 8) | 0.038 (code 8) | 0.026 (code 8) | met |
| integrator_gain | >= 60 dB | 94.1 | 94.7 | 91.3 | met (schematic) |
| integrator_ugb | >= 10 MHz | 17.8 | 14.5 | 21.6 | met (schematic) |
| integrator_pm | >= 55 deg | 72.3 | 73.5 | 71.1 | met (schematic) |
| refresh_residual | <= 1 mV | 0.0001 | 0.0008 | 0.0001 | met |
| staircase_error | <= 0.5 % FS | 0.0187 | 0.0278 | 0.0183 | met (backward Euler, CI of fad6207) |
| unit_step_typical | 97 to 103 mV | 100.90 | | | met (CI of fad6207) |
| power | <= 2.5 mW | 2.27 | | | met (CI of fad6207) |
| loop_pm, worst loop (iref) | >= 55 deg | 66.0 | 68.0 | 65.6 | met |
| startup, ramp 1 us / 100 us, rst_n released at 15 us | <= 20 us | 15.9 / 15.9 | 16.1 / 15.9 | 15.9 / 15.9 | met in the CI of fad6207 (board feed and decap leaf); the figures rest on quasi-static device models (trim_leg_charge) |
| direction_residual | <= 5 uV, 16 samples | -4.38 to +0.99 | | | met |
| direction_residual_nominal | <= 5 uV | 1.06 | 0.61 | 1.75 | met |
| pulse_charge_noise | <= 16 uV, estimate from .noise | 18.3 | 16.8 | 20.5 | missed, pending (schematic) |
| core direction_charge (signoff/core.toml) | <= 0.02 fC | 0.099 to 0.103 over the corners | | | missed, pending (extracted core alone) |
| logic_bench, logic_reset | 0 | 0, 0 | | | met |
| sndr | >= 60 dB | 65.10 | 63.45 | 66.18 | met (model) |
| sndr_stretch | >= 66 dB, stretch | 65.10 | 63.45 | 66.18 | missed at typical and slow_cold, listed (model) |
| model_unit_step | <= 2 % | 0.038 | 0.008 | 0.016 | met (model against transistors) |
| flow_setup, flow_hold, flow_violations | >= 0 ns, >= 0 ns, 0 | 42.59, 0.188, 0 | | | met (routed decoder, slow and fast corners) |

Samples are fixed-seed mismatch draws at the typical corner. The nominal rows are the project's own, and run the sampled benches without mismatch at every corner. The staircase figures of the CI run are identical to those of `signoff sim` runs of the same deck before it. The whole-circuit decks feed every pin through a pad and the supplies through a board bypass and the bond wire (`benches/board.spice`). The staircase runs under backward Euler (gear of order 1). Under gear of order 2 and under trapezoidal integration it stops with a time step too small on the opening edge of drv's dump-off stages at some corners, where the Newton solution turns NaN after a rejected step, and trapezoidal integration adds a drift with time that moves with the step settings by more than the row's margin (listed as gear_stop, Design failures, Whole circuit). Backward Euler takes about four times as long. The first sample comes 1100 slots (55.9 us) after the supply ramp, with the clock stopped through most of the power-up: the sink bias comes within 0.1 mV (0.02% of the sink current) of its final value 20.6 / 24.1 / 18.8 us after a 1 us supply ramp starts at typical / slow_cold / fast_hot (`make bias-settle`, extracted core), but these devices are simulated quasi-static, and the trim legs' own channel charge may take about 50 us, as it did when the legs were drawn as stacks (trim_leg_charge, Design failures, Drawn core), and the run prints how far it moves during the samples (sink_move_mv). The direction and pulse-noise runs and the decoder-schedule run are described in `doc/direction.rst`. `tests/faults/refresh_counter.patch` is caught by the logic bench, `tests/faults/regamp_inverted_pair.patch` by the loops bench, `tests/faults/buffer_nmos_tail.patch` by the model's SNDR and `tests/faults/capacitor_via.patch` by LVS of the drawn core. The updown bench drives TRACK on the decoder's schedule and feeds the supplies through the board model and the decap leaf, and it fails a run whose gate references drift, which would mean that it did not start from a DC point. The direction bench still holds TRACK high (listed). The model rows come from the real-number model (`doc/model.rst`), whose parameters the model bench simulates at the same corner on the extracted core. The startup row releases rst_n 15 us after VDDA passes 90%, the minimum that the pin table states, feeds the supplies through the board model and the decap leaf, and reads the current step of the reset switches when REFRESH ends.

## Running it

Two commands set up and run everything on a fresh machine from the project's root:

```
bash .ci/run      # installs what the project uses, then runs the tests and sign-off (make test)
make main         # the whole circuit at the typical corner, printing its figures
```

Longer runs are make targets outside CI: `make crossings` (each block's shortest bench at the crossings of the ranges, `doc/crossings.rst`), `make direction-schedule` (codes 1 and 2 alternating for 32 samples on the decoder's schedule), `make model-mismatch` (the model bench on the 16 mismatch samples at typical), `make offset-sweep` (the updown residual against a forced ota_int offset) and `make power-blocks` (supply power of each block at typical). `make flow` runs the decoder through the stock OpenROAD flow in `$FLOW_HOME`, which CI also does as the bench `flow`. `make layout` draws the core into `build/layout/core.gds`. The datasheet's row tables and curves come from the outputs of a run by `scripts/datasheet.py`, `scripts/plots.py` and `scripts/model_plot.py`; the last two need matplotlib, which CI does not install.

`make test` runs the unit tests (pytest), the Icarus logic bench around the model, `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. The CI run on a clean clone of commit 77b4b33 (8 cores, empty HOME) took 81 minutes and 454 CPU-minutes, caught all four planted faults and ended with SIGNOFF OPEN on the core configuration and SIGNOFF FAIL on ishcidac.toml, because the startup run at slow_cold with the 100 us ramp stopped; the last passing CI is that of 696507f (58 minutes, 305 CPU-minutes). The three staircase runs under backward Euler take 45 to 49 CPU-minutes each. Most of it is the three staircase runs, the 19 updown runs, the 19 direction runs, the model bench at three corners (about 8.5 CPU-minutes each) and its fault, which reruns it at three corners.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and judges every row of the specification at each corner. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. `signoff/ishcidac.limits.toml` is the committed copy of the locked limits.

`.option rshunt=1e12` in the configuration puts 1 TOhm from every node to ground (1.65 pA at mid-supply). It lets gmin stepping reach a DC point on the current cells. The whole circuit has no DC point in ngspice, so the staircase, decoder-schedule and refresh benches ramp the supplies up from zero with `uic` and rst_n or REFRESH held, which is also a power-up of the circuit. The trim, loops, pulse_noise, updown and direction benches start from DC points, the last two with guesses for the mismatch samples.

`signoff/core.toml` checks the drawn core alone (DRC, LVS, capacitance extraction and one row), and `signoff/ishcidac.toml` simulates that extracted core in every bench, so the figures of updown, trim, refresh and the staircase come from the extracted core with every other block on its schematic.

## Pins

| pin | direction | domain | meaning |
|---|---|---|---|
| vdda, vssa | supply | 3.0 to 3.6 V | analog supply |
| vddd, vssd | supply | 1.08 to 1.32 V | decoder and level shifter inputs |
| clk | input | VDDD | 19.6608 MHz slot clock, must run while rst_n is high; duty cycle 48 to 52%; jitter of the low-phase width at most 2 ps rms |
| rst_n | input | VDDD | asynchronous reset, active low; at power-up held low for at least 15 us after VDDA passes 90% |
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
| `model/` | the real-number model (`ishcidac_model.sv`, with the decoder inside), the coder and the tone testbench (`doc/model.rst`) |
| `flow/decoder.sh` | the decoder through the stock OpenROAD flow, a command bench (`doc/decoder.rst`) |
| `layout/core.py` | the drawn core, a klayout.db script (`doc/core.rst`); `layout/snapshot.py` renders its picture |
| `benches/` | ngspice decks run by `signoff`; `board.spice` holds the pads, supply feeds and load of the whole-circuit decks |
| `scripts/trim_search.py` | the documented trim search, a command bench (`doc/trim.rst`) |
| `scripts/staircase.py`, `scripts/direction_schedule.py` | figures of the whole-circuit runs |
| `scripts/model_bench.py`, `scripts/sndr.py` | the model bench and its SNDR measurement |
| `scripts/datasheet.py`, `scripts/plots.py`, `scripts/model_plot.py` | the row tables and curves of the datasheet, from the outputs of a run |
| `signoff/` | the configurations (`ishcidac.toml` of kind models, `core.toml` of kind analog), the locked limits, the pending list and the crossing corners |
| `tests/` | pytest tests of the measurement scripts, the Icarus decoder bench and the planted faults |
| `doc/datasheet.rst` | the datasheet: pins, conditions, every row at each corner with its source |
| `doc/design_review.rst` | review findings of the plan and what covers each |
| `doc/failures.rst` | design failures met, with cause and fix |
| `doc/crossings.rst` | the crossing runs |
| `doc/direction.rst` | direction changes, the decoder-schedule run and pulse noise |
