#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sndr  # noqa: E402
import wrdata  # noqa: E402

SLOT = 50.86e-9
SAMPLE_SLOTS = 32
EDGE = 0.5e-9
LOGIC_DELAY = 1e-9

JITTER = 2e-12              # pin table, rms of the low-phase width
LOW_CORNER = 1e3            # Hz, pole of the model's low-passed output noise
TRAIN_CODES = (0, -8, 7, -8, 0)
PARALLEL_DECKS = 3

# Steps deck: sample 0 refreshes, sample 1 holds 8 UP pulses, sample 2 holds 8 DOWN pulses,
# then one change of direction a sample (the select flips in slot 0, a single pulse in slot
# 15), then idle samples for the drift.
TRAIN_PULSES = 8
CHANGES = 8
IDLE_SAMPLES = 4
PEDESTAL_CODES = np.linspace(-8.5, 8.5, 9)    # held levels in units of the corner's step

FAILURES = ("transient op started", "timestep too small", "simulation(s) aborted",
            "no such vector", "no such variable", "failed!", "singular matrix",
            "could not find", "unknown subckt", "error:", "fatal")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


# READINGS

def check_log(text, deck):
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or any(failure in lowered for failure in FAILURES):
            raise BenchError(f"{deck}: ngspice reported '{line.strip()}'")


def parse_readings(text, names, deck):
    readings = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)} = (\S*)\s*$", text, re.MULTILINE)
        if len(matches) != 1:
            raise BenchError(f"{deck}: expected one reading of '{name}', found {len(matches)}")
        if not re.fullmatch(NUMBER, matches[0]) or not math.isfinite(float(matches[0])):
            raise BenchError(f"{deck}: reading of '{name}' is garbled: '{matches[0]}'")
        readings[name] = float(matches[0])
    return readings


def read_waveforms(path, columns, stop):
    try:
        return wrdata.read(path, columns, stop)
    except wrdata.WrdataError as error:
        raise BenchError(str(error)) from None


def at(waves, name, slot):
    return float(np.interp(slot * SLOT, waves["time"], waves[name]))


# FIGURES

def unit_step(held):
    """Mean unit step of the train: held values after the codes -8, 7, -8."""
    held = [float(value) for value in held]
    if len(held) != 3 or not all(math.isfinite(value) for value in held):
        raise BenchError(f"unit step needs three held values, got {held}")
    up = (held[1] - held[0]) / 15
    down = (held[1] - held[2]) / 15
    if up <= 0 or down <= 0:
        raise BenchError(f"the train did not step up and back down: {held}")
    return (up + down) / 2


def step_error_pct(model, transistor):
    if not transistor > 0 or not model > 0:
        raise BenchError(f"unit steps must be positive: model {model}, transistors {transistor}")
    return 100 * abs(model - transistor) / transistor


def solve_steps(readings, pulses=TRAIN_PULSES, changes=CHANGES):
    """Model steps from the readings of one side or of the difference.

    refreshed, up and down are read after the refresh, after the UP train and after the
    DOWN train, which follows one change of direction. changed is read after the changes,
    half of them UP pulses and half DOWN. The change term is solved with the two trains.
    """
    up = (readings["up"] - readings["refreshed"]) / pulses
    down_with_change = readings["down"] - readings["up"]
    after = readings["changed"] - readings["down"]
    change = (after - changes / 2 * (up + down_with_change / pulses)) / (changes - changes / (2 * pulses))
    down = (down_with_change - change) / pulses
    return up, down, change


def fit_pedestal(levels, held):
    levels = np.asarray(levels, dtype=float)
    held = np.asarray(held, dtype=float)
    if levels.shape != held.shape or len(levels) < 5 or not np.all(np.isfinite(held)):
        raise BenchError("pedestal needs at least five finite levels")
    if np.ptp(levels) <= 0:
        raise BenchError("pedestal levels do not span a range")
    coefficients = np.polynomial.polynomial.polyfit(levels, held - levels, 3)
    residual = held - levels - np.polynomial.polynomial.polyval(levels, coefficients)
    return [float(value) for value in coefficients], float(np.max(np.abs(residual)))


def window_width(times, gate, threshold):
    """Time between the first rising and the next falling crossing of threshold."""
    above = np.asarray(gate) > threshold
    crossings = np.nonzero(above[1:] != above[:-1])[0]
    if len(crossings) < 2 or above[crossings[0]] or not above[crossings[0] + 1]:
        raise BenchError("no whole window in the span read")

    def crossing(index):
        t0, t1 = times[index], times[index + 1]
        v0, v1 = gate[index], gate[index + 1]
        return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)

    return float(crossing(crossings[1]) - crossing(crossings[0]))


def drift_rate(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) < 3 or np.ptp(times) <= 0:
        raise BenchError("the drift needs three readings or more")
    slope, _ = np.polyfit(times, values, 1)
    return float(slope)


# STIMULUS

def level_wave(name, node, changes, initial, high="{vddd}", resistance=100):
    """Logic input from a bench source: (slot, level) pairs, each edge 1 ns after its slot starts."""
    points = [f"0 {high if initial else 0}"]
    level = initial
    for slot, value in sorted(changes):
        if value == level:
            continue
        start = slot * SLOT + LOGIC_DELAY
        points.append(f"{start:.6e} {high if level else 0} {start + EDGE:.6e} {high if value else 0}")
        level = value
    return (f"v{name} {name}_source 0 pwl({' '.join(points)})\n"
            f"r{name} {name}_source {node} {resistance}\n")


def clock_wave(running):
    """Clock that runs in the given slots and stays high elsewhere, so no window can open."""
    points = ["0 {vddd}"]
    high = True
    for slot in sorted(set(running)):
        start = slot * SLOT
        if not high:
            points.append(f"{start - EDGE / 2:.6e} 0 {start + EDGE / 2:.6e} {{vddd}}")
        fall = start + SLOT / 2
        points.append(f"{fall - EDGE / 2:.6e} {{vddd}} {fall + EDGE / 2:.6e} 0")
        high = False
        if slot + 1 not in running:
            rise = start + SLOT
            points.append(f"{rise - EDGE / 2:.6e} 0 {rise + EDGE / 2:.6e} {{vddd}}")
            high = True
    return f"vclk clk_source 0 pwl({' '.join(points)})\nrclk clk_source clk 50\n"


def track_changes(samples):
    """TRACK low in slots 0 to 15 and high in 16 to 31 of every sample."""
    changes = []
    for sample in range(samples):
        changes += [(sample * SAMPLE_SLOTS, 0), (sample * SAMPLE_SLOTS + 16, 1)]
    return changes


SUPPLY = """\
* SUPPLY FEEDS
* Regulator and board trace into a 100 nF bypass, then the bond wire and a pad, as in the
* whole-circuit decks
vvdda supa 0 {vdd}
rboarda supa boarda 0.1
cbypassa boarda 0 100n
rbonda boarda vdda 1
cpadvdda vdda 0 1p
vvddd supd 0 {vddd}
rboardd supd boardd 0.1
cbypassd boardd 0 100n
rbondd boardd vddd 1
cpadvddd vddd 0 1p
xdecap vdda 0 vddd 0 decap
"""

REFERENCES = """\
* REFERENCES
vtrim trim_source 0 {vdd}
rtrim trim_source trim3 10k
xvcm vdda 0 vcm vcmgen
xbias vdda 0 vbn vbp bias
xiref vdda 0 vbp vcm irefres irefres vbsrc vbsnk refp refn iref
xfilt vdda 0 rst rstb vbsrc vbsnk vbsrcf vbsnkf gatefilt
xxref vdda 0 vbn vbp vcm xref xref ota_buf
xregp vdda 0 vbp refp vdp vcasp regamp_src
xregn vdda 0 vbn refn vdn vcasn regamp_snk
"""

CORE = """\
xcore vdda 0 xref xref vbsrcf vbsnkf vdp vdn vcasp vcasn wsp dsp wsn dsn selu selub seld seldb rst rstb
+ 0 0 0 trim3 vgp vgn intp intn core
"""

INTEGRATORS = """\
* INTEGRATORS, HOLD AND OUTPUT WITH ITS LOAD
xintp vdda 0 vbn vbp vgp vcm intp rst rstb ota_int
xintn vdda 0 vbn vbp vgn vcm intn rst rstb ota_int
xhold vdda 0 trk trkb intp intn hp hn hold
xbufp vdda 0 vbn vbp hp outp outp ota_buf
xbufn vdda 0 vbn vbp hn outn outn ota_buf
rload outp outn 40k
cloadp outp 0 10p
cloadn outn 0 10p
cpadoutp outp 0 1p
cpadoutn outn 0 1p
"""

GUESSES = """\
.nodeset v(vcm)={vdd/2} v(xref)={vdd/2} v(vgp)={vdd/2} v(vgn)={vdd/2} v(intp)={vdd/2}
+ v(intn)={vdd/2} v(hp)={vdd/2} v(hn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
+ v(irefres)={vdd/2} v(refp)={0.68*vdd} v(refn)={0.32*vdd} v(vdp)={0.68*vdd}
+ v(vdn)={0.32*vdd} v(vbsrc)={vdd-1.56} v(vbsrcf)={vdd-1.56} v(vbsnk)=1.54 v(vbsnkf)=1.54
+ v(vcasp)={0.68*vdd-1.30} v(vcasn)={0.32*vdd+1.03}
"""

DRIVER_GUESSES = """\
.nodeset v(xdrv.clkl)=0 v(xdrv.clkh)={vdd} v(xdrv.upl)={vdd} v(xdrv.uph)=0 v(xdrv.dnl)={vdd}
+ v(xdrv.dnh)=0 v(xdrv.refl)=0 v(xdrv.refh)={vdd} v(xdrv.trkl)=0 v(xdrv.trkh)={vdd}
"""

DRIVER = ("xdrv vdda 0 vddd clk up dn dir refresh track wsp dsp wsn dsn selu selub seld seldb "
          "rst rstb trk trkb drv\n")


def transient_control(name, vectors):
    return f"""\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
if length(time) < 10
  echo "{name} transient did not run"
  quit 1
end
wrdata {name}.dat {' '.join(vectors)}
.endc
.end
"""


def header(paths, title):
    return f"{title}\n.include {paths['header']}\n.include {paths['netlist']}\n\n"


# PARAMETER DECK
# Integration is trapezoidal with reltol*trtol at 2e-4 where charge must be kept (see the
# direction testbench). The clock runs only around the pulses and stays high elsewhere, which
# keeps every window shut and cut the time a slot by about seven against a free-running clock.

def steps_plan():
    refresh_end = 16
    up_start = SAMPLE_SLOTS + 16 - TRAIN_PULSES
    down_start = 2 * SAMPLE_SLOTS + 16 - TRAIN_PULSES
    first_change = 3
    idle_start = first_change + CHANGES
    samples = idle_start + IDLE_SAMPLES
    up = [(up_start, 1), (up_start + TRAIN_PULSES, 0)]
    down = [(down_start, 1), (down_start + TRAIN_PULSES, 0)]
    direction = [(2 * SAMPLE_SLOTS, 0)]
    running = list(range(up_start - 2, up_start + TRAIN_PULSES + 1))
    running += list(range(down_start - 2, down_start + TRAIN_PULSES + 1))
    level = 0
    for change in range(CHANGES):
        sample = first_change + change
        level = 1 - level
        direction.append((sample * SAMPLE_SLOTS, level))
        pulse = sample * SAMPLE_SLOTS + 15
        (up if level else down).extend([(pulse, 1), (pulse + 1, 0)])
        running += list(range(pulse - 2, pulse + 2))
    return {"refresh": [(refresh_end, 0)], "up": up, "down": down, "direction": direction,
            "running": running, "samples": samples, "first_change": first_change,
            "idle_start": idle_start, "window_slot": up_start}


def steps_deck(paths):
    plan = steps_plan()
    stop = plan["samples"] * SAMPLE_SLOTS * SLOT
    return header(paths, "model parameters: refresh, unit steps, direction change and drift") + "".join([
        SUPPLY, "\n* BENCH PATTERN ON THE DECODER'S SCHEDULE\n",
        clock_wave(plan["running"]),
        level_wave("ref", "refresh", plan["refresh"], 1),
        level_wave("trk", "track", [(0.0, 0)] + track_changes(plan["samples"])[1:], 1),
        level_wave("up", "up", plan["up"], 0),
        level_wave("dn", "dn", plan["down"], 0),
        level_wave("dir", "dir", plan["direction"], 1),
        "\n", REFERENCES, "\n* DRIVER AND CELLS\n", DRIVER, CORE, "\n", INTEGRATORS, "\n",
        GUESSES, DRIVER_GUESSES, "\n",
        ".option method=trap reltol=1e-5 trtol=20\n",
        f".tran 1n {stop:.6e} 0 2n\n",
        ".save v(intp) v(intn) v(outp) v(outn) v(wsn)\n",
        transient_control("steps", ["v(intp)", "v(intn)", "v(outp)", "v(outn)", "v(wsn)"]),
    ])


# TRANSISTOR UNIT STEP
# The codes 0, -8, 7, -8 as the decoder schedules them: a refresh, 8 DOWN pulses, 15 UP and
# 15 DOWN, read at slot 8 of the next sample as the staircase is. It runs at reltol 1e-4 with
# the default trtol, about four times looser than the parameter decks. At reltol 1e-3, as in
# the staircase deck, the unit step at slow_cold read 0.8 % above the 1e-4 figure.

def train_plan():
    up, down, direction, running = [], [], [(SAMPLE_SLOTS, 0)], []
    codes = TRAIN_CODES[:4]
    for sample in range(1, 4):
        step = codes[sample] - codes[sample - 1]
        count = abs(step)
        first = sample * SAMPLE_SLOTS + 16 - count
        direction.append((sample * SAMPLE_SLOTS, 1 if step > 0 else 0))
        (up if step > 0 else down).extend([(first, 1), (sample * SAMPLE_SLOTS + 16, 0)])
        running += list(range(first - 2, sample * SAMPLE_SLOTS + 17))
    reads = [(sample + 1) * SAMPLE_SLOTS + 8 for sample in range(1, 4)]
    return {"up": up, "down": down, "direction": direction, "running": running,
            "reads": reads, "stop_slot": reads[-1] + 0.5}


def train_deck(paths):
    plan = train_plan()
    stop = plan["stop_slot"] * SLOT
    return header(paths, "transistor unit step on the train 0, -8, 7, -8") + "".join([
        SUPPLY, "\n* BENCH PATTERN ON THE DECODER'S SCHEDULE\n",
        clock_wave(plan["running"]),
        level_wave("ref", "refresh", [(16, 0)], 1),
        level_wave("trk", "track", [(0.0, 0)] + track_changes(5)[1:], 1),
        level_wave("up", "up", plan["up"], 0),
        level_wave("dn", "dn", plan["down"], 0),
        level_wave("dir", "dir", plan["direction"], 1),
        "\n", REFERENCES, "\n* DRIVER AND CELLS\n", DRIVER, CORE, "\n", INTEGRATORS, "\n",
        GUESSES, DRIVER_GUESSES, "\n",
        ".option method=trap reltol=1e-4\n",
        f".tran 1n {stop:.6e} 0 5n\n",
        ".save v(outp) v(outn)\n",
        transient_control("train", ["v(outp)", "v(outn)"]),
    ])


# PEDESTAL
# The hold input steps to a new differential level in slot 10 of each sample, the hold tracks
# in slots 16 to 31, and the held output is read in slot 8 of the next sample. The levels come
# from bench sources behind 100 Ohm.

def pedestal_levels(unit):
    return PEDESTAL_CODES * unit


def pedestal_deck(paths, unit):
    levels = pedestal_levels(unit)
    samples = len(levels) + 1
    stop = (samples * SAMPLE_SLOTS + 8.5) * SLOT

    def side(sign):
        points = ["0 {vdd/2}"]
        for index, level in enumerate(levels):
            start = (index * SAMPLE_SLOTS + 10) * SLOT
            previous = levels[index - 1] if index else 0.0
            points.append(f"{start:.6e} {{vdd/2+({sign * previous / 2:.5f})}} "
                          f"{start + 20e-9:.6e} {{vdd/2+({sign * level / 2:.5f})}}")
        return " ".join(points)

    return header(paths, "held pedestal against the differential level") + "".join([
        SUPPLY, "\n* BENCH PATTERN\n* The clock stays high, so drv opens no window.\n",
        "vclk clk_source 0 {vddd}\nrclk clk_source clk 50\n",
        level_wave("ref", "refresh", [], 0),
        level_wave("trk", "track", [(0.0, 0)] + track_changes(samples + 1)[1:], 1),
        level_wave("up", "up", [], 0),
        level_wave("dn", "dn", [], 0),
        level_wave("dir", "dir", [], 1),
        "\n* HOLD INPUTS\n",
        f"vinp inp_source 0 pwl({side(1)})\nrinp inp_source intp 100\n",
        f"vinn inn_source 0 pwl({side(-1)})\nrinn inn_source intn 100\n",
        "\n* DRIVER, HOLD AND OUTPUT\n",
        "xbias vdda 0 vbn vbp bias\n", DRIVER,
        "xhold vdda 0 trk trkb intp intn hp hn hold\n",
        "xbufp vdda 0 vbn vbp hp outp outp ota_buf\nxbufn vdda 0 vbn vbp hn outn outn ota_buf\n",
        "rload outp outn 40k\ncloadp outp 0 10p\ncloadn outn 0 10p\ncpadoutp outp 0 1p\ncpadoutn outn 0 1p\n",
        ".nodeset v(hp)={vdd/2} v(hn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}\n",
        DRIVER_GUESSES, "\n",
        ".option method=trap reltol=1e-5 trtol=20\n",
        f".tran 1n {stop:.6e} 0 5n\n",
        ".save v(intp) v(intn) v(outp) v(outn)\n",
        transient_control("pedestal", ["v(intp)", "v(intn)", "v(outp)", "v(outn)"]),
    ])


# DIRECTION SENSITIVITY
# Two copies of the core, as the core's own direction testbench drives it, with their virtual
# grounds held 5 mV apart in opposite senses. Each copy has its own drain-regulating
# amplifiers, and both take their bias lines from the references at this corner.

SENSITIVITY_VOLTS = 5e-3
CORE_PULSES = 8             # half the core testbench's 16, which reads 0.1 fC a change here


def core_deck(paths):
    pulses = CORE_PULSES
    t0 = 2 * SLOT
    flip = t0 + 1.5 * SLOT
    settled = 2 * pulses + 2
    stop = t0 + (settled + 1.6) * SLOT
    window = f"pulse(0 {{vdd}} {t0 + 27e-9:.6e} {EDGE} {EDGE} {21e-9 - EDGE:.6e} {2 * SLOT:.6e} {pulses})"
    window_low = f"pulse({{vdd}} 0 {t0 + 27e-9:.6e} {EDGE} {EDGE} {21e-9 - EDGE:.6e} {2 * SLOT:.6e} {pulses})"
    dump = f"pulse(0 {{vdd}} {t0 + 27.3e-9:.6e} {EDGE} {EDGE} {20.7e-9 - EDGE:.6e} {2 * SLOT:.6e} {pulses})"
    dump_low = f"pulse({{vdd}} 0 {t0 + 27.3e-9:.6e} {EDGE} {EDGE} {20.7e-9 - EDGE:.6e} {2 * SLOT:.6e} {pulses})"
    select = f"{EDGE} {EDGE} {2 * SLOT - EDGE:.6e} {4 * SLOT:.6e} {pulses // 2}"
    select_late = f"{EDGE} {EDGE} {2 * SLOT - 4e-9 - EDGE:.6e} {4 * SLOT:.6e} {pulses // 2}"
    copies = []
    for copy, sign in (("a", "+"), ("b", "-")):
        other = "-" if sign == "+" else "+"
        copies.append(f"""\
* COPY {copy.upper()}, positive virtual ground {sign}2.5 mV
xregp{copy} vdda 0 vbp refp vdp{copy} vcasp{copy} regamp_src
xregn{copy} vdda 0 vbn refn vdn{copy} vcasn{copy} regamp_snk
vhp{copy} hp{copy} 0 {{vdd/2{sign}2.5m}}
rhp{copy} hp{copy} vgp{copy} 10
vhn{copy} hn{copy} 0 {{vdd/2{other}2.5m}}
rhn{copy} hn{copy} vgn{copy} 10
vip{copy} ip{copy} 0 {{vdd/2}}
rip{copy} ip{copy} intp{copy} 10
vin{copy} in{copy} 0 {{vdd/2}}
rin{copy} in{copy} intn{copy} 10
xcore{copy} vdda 0 xref xref vbsrcf vbsnkf vdp{copy} vdn{copy} vcasp{copy} vcasn{copy} wsp dsp wsn dsn
+ selu selub seld seldb 0 rstb 0 0 0 trim3 vgp{copy} vgn{copy} intp{copy} intn{copy} core
""")
    measures = []
    for copy in ("a", "b"):
        measures.append(f"""\
let qp{copy} = -1
let qn{copy} = -1
let lp0{copy} = -1
let ln0{copy} = -1
let lp1{copy} = -1
let ln1{copy} = -1
let qu{copy} = -1
meas tran qp{copy} integ i(vhp{copy}) from=$&ta to=$&tb
meas tran qn{copy} integ i(vhn{copy}) from=$&ta to=$&tb
meas tran lp0{copy} avg i(vhp{copy}) from=$&tz to=$&tw
meas tran ln0{copy} avg i(vhn{copy}) from=$&tz to=$&tw
meas tran lp1{copy} avg i(vhp{copy}) from=$&tb to=$&tc
meas tran ln1{copy} avg i(vhn{copy}) from=$&tb to=$&tc
meas tran qu{copy} integ i(vhn{copy}) from=$&ta to=$&tu
if qp{copy} = -1 or qn{copy} = -1 or lp0{copy} = -1 or ln0{copy} = -1 or lp1{copy} = -1 or ln1{copy} = -1 or qu{copy} = -1
  echo "core: a measurement of copy {copy} failed"
  quit 1
end
let unit_{copy} = (qu{copy} - ln0{copy}*tslot)*1e12
let leak_{copy} = ((lp0{copy} + lp1{copy}) - (ln0{copy} + ln1{copy}))/2
let moved_{copy} = ((qp{copy} - qn{copy}) - leak_{copy}*(tb - ta))/{2 * pulses}*1e15
echo "unit_charge_{copy}_pc = $&unit_{copy}"
echo "charge_per_change_{copy}_fc = $&moved_{copy}"
""")
    return header(paths, "core charge per change of direction against the virtual-ground difference") + "".join([
        "vsup supply 0 {vdd}\nrsup supply vdda 1\n\n",
        "* REFERENCES\n",
        "vtrim trim_source 0 {vdd}\nrtrim trim_source trim3 1k\n",
        "vrst rst_source 0 0\nrrst rst_source rst 1k\nvrstb rstb_source 0 {vdd}\nrrstb rstb_source rstb 1k\n",
        "xvcm vdda 0 vcm vcmgen\nxbias vdda 0 vbn vbp bias\n",
        "xiref vdda 0 vbp vcm irefres irefres vbsrc vbsnk refp refn iref\n",
        "xfilt vdda 0 rst rstb vbsrc vbsnk vbsrcf vbsnkf gatefilt\n",
        "xxref vdda 0 vbn vbp vcm xref xref ota_buf\n\n",
        "* WINDOW, DUMP AND SELECT GATES, as drv drives them\n",
        f"vwsn wsn_source 0 {window}\nrwsn wsn_source wsn 200\n",
        f"vwsp wsp_source 0 {window_low}\nrwsp wsp_source wsp 200\n",
        f"vdsp dsp_source 0 {dump}\nrdsp dsp_source dsp 200\n",
        f"vdsn dsn_source 0 {dump_low}\nrdsn dsn_source dsn 200\n",
        f"vselu selu_source 0 pulse({{vdd}} 0 {flip:.6e} {select})\nrselu selu_source selu 200\n",
        f"vselub selub_source 0 pulse(0 {{vdd}} {flip:.6e} {select})\nrselub selub_source selub 200\n",
        f"vseld seld_source 0 pulse(0 {{vdd}} {flip + 2e-9:.6e} {select_late})\nrseld seld_source seld 200\n",
        f"vseldb seldb_source 0 pulse({{vdd}} 0 {flip + 2e-9:.6e} {select_late})\nrseldb seldb_source seldb 200\n\n",
        *copies,
        "\n.nodeset v(vcm)={vdd/2} v(xref)={vdd/2} v(irefres)={vdd/2} v(refp)={0.68*vdd} v(refn)={0.32*vdd}\n",
        "+ v(vbsrc)={vdd-1.56} v(vbsrcf)={vdd-1.56} v(vbsnk)=1.54 v(vbsnkf)=1.54\n",
        "+ v(vdpa)={0.68*vdd} v(vdna)={0.32*vdd} v(vdpb)={0.68*vdd} v(vdnb)={0.32*vdd}\n",
        "\n* The 0.02 ns step holds the numerical floor near 0.002 fC a change, as in the core's own testbench.\n",
        f".tran 0.02n {stop:.6e} 0 0.02n\n",
        ".save i(vhpa) i(vhna) i(vhpb) i(vhnb)\n",
        ".control\nset num_threads=1\nrun\n",
        "if length(time) < 10\n  echo \"core transient did not run\"\n  quit 1\nend\n",
        f"let tslot = {SLOT}\nlet t0 = 2*tslot\n",
        f"if time[length(time)-1] < {t0 + (settled + 1.55) * SLOT:.6e}\n  echo \"core transient stopped early\"\n  quit 1\nend\n",
        f"let ta = t0\nlet tb = t0 + {settled}*tslot\nlet tc = t0 + {settled + 1.5}*tslot\nlet tz = 0.5*tslot\n",
        "let tw = t0 - 0.05*tslot\nlet tu = t0 + tslot\n",
        *measures,
        "* CINT\n* Current into each held virtual ground of copy a for 1 V at 1 MHz on its integrator node\n",
        "alter @vipa[acmag] = 1\nac lin 1 1meg 1meg\nlet cint_p = mag(i(vhpa))/(2*pi*1e6)\n",
        'echo "cint_p = $&cint_p"\n',
        "alter @vipa[acmag] = 0\nalter @vina[acmag] = 1\nac lin 1 1meg 1meg\nlet cint_n = mag(i(vhna))/(2*pi*1e6)\n",
        'echo "cint_n = $&cint_n"\n',
        ".endc\n.end\n",
    ])


# NOISE DECKS
# Static gate levels through 1 kOhm, as from a driver. Each .noise run is integrated from
# 100 Hz to 10 GHz. .option sparse keeps KLU, which breaks .noise, out of these decks.

def static_gates(levels):
    lines = []
    for node, value in levels.items():
        lines.append(f"v{node} {node}_source 0 {value}\nr{node} {node}_source {node} 1k\n")
    return "".join(lines)


PULSE_GATES = {"wsp": "0", "dsp": "{vdd}", "wsn": "{vdd}", "dsn": "0", "selu": "{vdd}",
               "selub": "0", "seld": "0", "seldb": "{vdd}", "rst": "0", "rstb": "{vdd}"}
REFRESH_GATES = {"wsp": "{vdd}", "dsp": "0", "wsn": "0", "dsn": "{vdd}", "selu": "{vdd}",
                 "selub": "0", "seld": "0", "seldb": "{vdd}", "rst": "{vdd}", "rstb": "0",
                 "trk": "0", "trkb": "{vdd}"}
# The integrators stay in their REFRESH state, as followers, because with the reset switches
# open nothing sets the DC level of their inputs. Their noise gain is near that of integration.
TRACK_GATES = dict(REFRESH_GATES, trk="{vdd}", trkb="0")


def noise_integral(name, low="100", high="10g", split=None):
    """Control lines that integrate the last noise run's output density into name (V rms)."""
    lines = ["let frequency = real(frequency)",
             "let density = onoise_spectrum",
             "let total = integ(density^2)",
             "let last = length(total) - 1",
             "if last < 10 or total[last] <= 0",
             f'  echo "{name}: the noise integral failed"',
             "  quit 1",
             "end",
             f"let {name} = sqrt(total[last])",
             f'echo "{name} = $&{name}"']
    if split:
        lines += [f"let below = integ(density^2*(frequency lt {split}))",
                  f"let {name}_below = sqrt(below[last])",
                  f'echo "{name}_below = $&{name}_below"']
    return "\n".join(lines) + "\n"


def pulse_noise_deck(paths):
    return header(paths, "pulse charge noise of the current cells from .noise") + "".join([
        "vsup supply 0 {vdd}\nrsup supply vdda 1\n\n",
        "* STATE OF AN UP PULSE\n", static_gates(PULSE_GATES),
        "vtrim trim_source 0 {vdd}\nrtrim trim_source trim3 1k\n\n",
        "xvcm vdda 0 vcm vcmgen\nxbias vdda 0 vbn vbp bias\n",
        "xiref vdda 0 vbp vcm irefres irefres vbsrc vbsnk refp refn iref\n",
        "xfilt vdda 0 rst rstb vbsrc vbsnk vbsrcf vbsnkf gatefilt\n",
        "xxref vdda 0 vbn vbp vcm xref xref ota_buf\n",
        "xregp vdda 0 vbp refp vdp vcasp regamp_src\nxregn vdda 0 vbn refn vdn vcasn regamp_snk\n",
        CORE, "\n",
        "* VIRTUAL GROUNDS\n"
        "* Ideal virtual grounds, each with an ammeter, and each Cint shorted on its own virtual\n"
        "* ground. The sensing source gives the difference of the two cell currents at 1 V per A.\n",
        "vgref vgref 0 {vdd/2}\nvprobep vgp vgref 0\nvproben vgn vgref 0\nvintp intp vgp 0\nvintn intn vgn 0\n",
        "hsensen sensea 0 vproben 1\nhsensep sense sensea vprobep -1\n",
        "vnin nin 0 dc 0 ac 1\nrnin nin 0 1k\n.option sparse\n\n",
        ".control\nset num_threads=1\nnoise v(sense) vnin dec 20 100 10g\nsetplot noise1\n",
        "let frequency = real(frequency)\nlet density = onoise_spectrum\n",
        "* The charge of a pulse is the current integrated over the window, |sin(pi f T)/(pi f)|^2.\n",
        "let window = 21e-9\nlet weight = (sin(pi*frequency*window)/(pi*frequency))^2\n",
        "let total = integ(density^2*weight)\nlet low = integ(density^2*weight*(frequency lt 614.4e3))\n",
        "let last = length(total) - 1\n",
        "if last < 10 or total[last] <= 0 or low[last] <= 0\n  echo \"pulse noise: the integral failed\"\n  quit 1\nend\n",
        "let own = sqrt(total[last] - low[last])\nlet common = sqrt(low[last])\n",
        'echo "pulse_charge_own_c = $&own"\necho "pulse_charge_common_c = $&common"\n',
        ".endc\n.end\n",
    ])


def integrator_noise_deck(paths, title, gates, runs):
    """Core, both integrators, hold and output in a static state, with one .noise run for
    each (output, name) in runs."""
    # In hold the held nodes float, and on six of the 16 mismatch samples at typical the DC point
    # then fell back to a transient op. 1 TOhm from each to its integrator gives them a level and
    # left the typical figures unchanged to six digits.
    held_ties = "\n* HELD NODES\nrheldp hp intp 1e12\nrheldn hn intn 1e12\n"
    control = [".control", "set num_threads=1"]
    for number, (output, name) in enumerate(runs, start=1):
        control.append(f"noise {output} vnin dec 20 100 10g")
        control.append(f"setplot noise{2 * number - 1}")
        control.append(noise_integral(name, split=9.6e3))
    control += [".endc", ".end", ""]
    return header(paths, title) + "".join([
        "vsup supply 0 {vdd}\nrsup supply vdda 1\n\n",
        "* STATIC STATE\n", static_gates(gates), "\n",
        REFERENCES.replace("rtrim trim_source trim3 10k", "rtrim trim_source trim3 1k"),
        CORE, "\n", INTEGRATORS,
        "\n* DIFFERENCES\n",
        "* Each side's follower switch (out to inm) and X against the amplifier input\n",
        "efollowp followp 0 intp xintp.inm 1\n",
        "efollown follown 0 intn xintn.inm 1\n",
        "exdiff xdiff 0 vol='(v(vgp) - v(xintp.inm)) - (v(vgn) - v(xintn.inm))'\n",
        "vnin nin 0 dc 0 ac 1\nrnin nin 0 1k\n.option sparse\n",
        held_ties if gates["trk"] == "0" else "",
        GUESSES, "\n",
        "\n".join(control),
    ])


def refresh_noise_deck(paths):
    return integrator_noise_deck(
        paths, "noise trapped at the end of REFRESH, from .noise of the REFRESH state",
        REFRESH_GATES,
        [("v(followp)", "follow_p"), ("v(follown)", "follow_n"), ("v(xdiff)", "x_difference")])


def hold_noise_deck(paths):
    return integrator_noise_deck(
        paths, "noise of the held output while the hold tracks, from .noise", TRACK_GATES,
        [("v(outp,outn)", "held")])


DECKS = {
    "steps": steps_deck,
    "train": train_deck,
    "core": core_deck,
    "pedestal": pedestal_deck,
    "pulse_noise": pulse_noise_deck,
    "refresh_noise": refresh_noise_deck,
    "hold_noise": hold_noise_deck,
}
ESTIMATES = ("PULSE_NOISE", "PULSE_NOISE_COMMON", "REFRESH_NOISE", "X_NOISE", "HOLD_NOISE", "HOLD_NOISE_LOW")


# RUNS

def run_deck(name, paths, *options):
    deck = paths["dir"] / f"{name}.sp"
    log = paths["dir"] / f"{name}.log"
    deck.write_text(DECKS[name](paths, *options))
    started = time.time()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=paths["dir"], stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        tail = " / ".join(text.strip().splitlines()[-3:])
        raise BenchError(f"{name}: ngspice exited with status {result.returncode}: {tail}")
    check_log(text, name)
    print(f"# deck {name}: {time.time() - started:.0f} s", flush=True)
    return text


def run_decks(paths):
    """Every deck, at most three at once. The pedestal deck spans the held range of this
    corner, so it waits for the unit step of the steps deck."""
    order = ["steps", "core", "train", "pulse_noise", "refresh_noise", "hold_noise"]
    with ThreadPoolExecutor(max_workers=PARALLEL_DECKS) as pool:
        running = {name: pool.submit(run_deck, name, paths) for name in order}
        texts = {"steps": running["steps"].result()}
        steps = steps_parameters(paths)
        unit = (steps["STEP_UP_P"] - steps["STEP_UP_N"] - steps["STEP_DOWN_P"] + steps["STEP_DOWN_N"]) / 2
        running["pedestal"] = pool.submit(run_deck, "pedestal", paths, unit)
        for name, future in running.items():
            texts[name] = future.result()
    return texts, steps


# PARAMETERS FROM THE RUNS

def steps_parameters(paths):
    plan = steps_plan()
    stop = plan["samples"] * SAMPLE_SLOTS * SLOT
    waves = read_waveforms(paths["dir"] / "steps.dat", ["v(intp)", "v(intn)", "v(wsn)"], stop)
    before = {side: at(waves, f"v(int{side})", 15.5) for side in "pn"}
    marks = {"refreshed": 31.5, "up": 63.5, "down": 95.5,
             "changed": (plan["first_change"] + CHANGES) * SAMPLE_SLOTS - 0.5}
    parameters = {}
    for side in "pn":
        readings = {key: at(waves, f"v(int{side})", slot) for key, slot in marks.items()}
        up, down, change = solve_steps(readings)
        parameters[f"STEP_UP_{side.upper()}"] = up
        parameters[f"STEP_DOWN_{side.upper()}"] = down
        parameters[f"REFRESH_{side.upper()}"] = readings["refreshed"] - before[side]
        parameters[f"change_{side}"] = change
    parameters["DIRECTION_STEP"] = parameters.pop("change_p") - parameters.pop("change_n")
    if not (parameters["STEP_UP_P"] > 0 > parameters["STEP_UP_N"]
            and parameters["STEP_DOWN_P"] < 0 < parameters["STEP_DOWN_N"]):
        raise BenchError(f"unit steps of the wrong sign: {parameters}")

    # drift over the idle samples, read at the same phase of each sample
    slots = [(sample + 1) * SAMPLE_SLOTS - 0.5 for sample in range(plan["idle_start"] + 1, plan["samples"])]
    for side in "pn":
        values = [at(waves, f"v(int{side})", slot) for slot in slots]
        parameters[f"LEAK_{side.upper()}"] = drift_rate(np.array(slots) * SLOT, values)

    # window width of the first UP pulse, at half swing of the sink's window gate
    # The window closes on the next clock rise, so the span reaches into the next slot.
    window_gate = waves["v(wsn)"]
    threshold = (np.max(window_gate) + np.min(window_gate)) / 2
    start, end = plan["window_slot"] * SLOT, (plan["window_slot"] + 1.3) * SLOT
    span = (waves["time"] >= start) & (waves["time"] <= end)
    parameters["WINDOW"] = window_width(waves["time"][span], window_gate[span], threshold)
    return parameters


def train_unit_step(paths):
    plan = train_plan()
    waves = read_waveforms(paths["dir"] / "train.dat", ["v(outp)", "v(outn)"], plan["stop_slot"] * SLOT)
    held = [at(waves, "v(outp)", slot) - at(waves, "v(outn)", slot) for slot in plan["reads"]]
    return unit_step(held), held


def pedestal_parameters(paths):
    samples = len(PEDESTAL_CODES) + 1
    waves = read_waveforms(paths["dir"] / "pedestal.dat", ["v(intp)", "v(intn)", "v(outp)", "v(outn)"],
                           (samples * SAMPLE_SLOTS + 8.5) * SLOT)
    levels, held = [], []
    for index in range(len(PEDESTAL_CODES)):
        end_of_track = index * SAMPLE_SLOTS + 31.9
        read = (index + 1) * SAMPLE_SLOTS + 8
        levels.append(at(waves, "v(intp)", end_of_track) - at(waves, "v(intn)", end_of_track))
        held.append(at(waves, "v(outp)", read) - at(waves, "v(outn)", read))
    coefficients, residual = fit_pedestal(levels, held)
    parameters = {f"PEDESTAL_{order}": value for order, value in enumerate(coefficients)}
    return parameters, residual


def core_sensitivity(text):
    readings = parse_readings(text, ["unit_charge_a_pc", "unit_charge_b_pc", "charge_per_change_a_fc",
                                     "charge_per_change_b_fc", "cint_p", "cint_n"], "core")
    capacitance = (readings["cint_p"] + readings["cint_n"]) / 2
    if not 1e-12 < capacitance < 20e-12:
        raise BenchError(f"core: Cint of {capacitance} F")
    # Charge into a virtual ground moves its integrator output by -q/Cint.
    per_volt = (readings["charge_per_change_a_fc"] - readings["charge_per_change_b_fc"]) * 1e-15 \
        / (2 * SENSITIVITY_VOLTS)
    unit_charge = (readings["unit_charge_a_pc"] + readings["unit_charge_b_pc"]) / 2 * 1e-12
    return -2 * per_volt / capacitance, capacitance, unit_charge


def noise_parameters(texts, capacitance):
    pulse = parse_readings(texts["pulse_noise"], ["pulse_charge_own_c", "pulse_charge_common_c"], "pulse_noise")
    refresh = parse_readings(texts["refresh_noise"], ["follow_p", "follow_n", "x_difference"], "refresh_noise")
    hold = parse_readings(texts["hold_noise"], ["held", "held_below"], "hold_noise")
    return {
        "PULSE_NOISE": pulse["pulse_charge_own_c"] / capacitance,
        "PULSE_NOISE_COMMON": pulse["pulse_charge_common_c"] / capacitance,
        "REFRESH_NOISE": math.sqrt((refresh["follow_p"] ** 2 + refresh["follow_n"] ** 2) / 2),
        "X_NOISE": refresh["x_difference"],
        **split_held_noise(hold["held"], hold["held_below"]),
    }


def split_held_noise(total, below, band=sndr.BAND, corner=LOW_CORNER):
    """White and low-passed parts of the held output's noise.

    The part below the band edge (mostly flicker of the amplifiers) goes to the one-pole draw,
    scaled so that its own share below the band edge is that part, and the rest is white.
    """
    if not 0 < below < total:
        raise BenchError(f"held noise of {total} V with {below} V below the band edge")
    share = 2 / math.pi * math.atan(band / corner)
    return {"HOLD_NOISE": math.sqrt(total ** 2 - below ** 2), "HOLD_NOISE_LOW": below / math.sqrt(share),
            "LOW_CORNER": corner}


# MODEL IN ICARUS

def compile_model(paths, parameters, train, binary):
    overrides = [f"-Ptone_tb.{name}={value:.9e}" for name, value in sorted(parameters.items())]
    command = ["iverilog", "-g2012", "-o", str(binary), *overrides, f"-Ptone_tb.TRAIN={int(train)}",
               str(ROOT / "rtl" / "pulse_decoder.sv"), str(ROOT / "model" / "ishcidac_model.sv"),
               str(ROOT / "model" / "ishcidac_coder.sv"), str(ROOT / "model" / "tone_tb.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(paths, parameters, train, record):
    binary = compile_model(paths, parameters, train, paths["dir"] / (Path(record).stem + ".vvp"))
    result = subprocess.run(["vvp", "-n", str(binary), f"+record={record}"], cwd=paths["dir"],
                            capture_output=True, text=True)
    if result.returncode != 0 or "samples written" not in result.stdout:
        raise BenchError(f"the model run did not finish: {result.stdout.strip()} {result.stderr.strip()}")
    return sndr.read_record(paths["dir"] / record)


def write_parameters(path, parameters):
    path.write_text("".join(f"{name} = {value:.9e}\n" for name, value in sorted(parameters.items())))


def read_parameters(path):
    parameters = {}
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition(" = ")
        if not re.fullmatch(r"[A-Z_0-9]+", name) or not re.fullmatch(NUMBER, value.strip()):
            raise BenchError(f"{path}: unreadable parameter line '{line}'")
        parameters[name] = float(value)
    return parameters


def tone_sndr(paths, record):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "sndr.py"), str(paths["dir"] / record)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"sndr.py failed: {result.stderr.strip()}")
    return parse_readings(result.stdout, ["sndr_db", "noise_rms_uv", "signal_rms_mv"], "sndr.py")


# MAIN

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} must be set")
    paths = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
             "dir": Path(os.environ["SIGNOFF_DIR"])}
    paths["dir"].mkdir(parents=True, exist_ok=True)
    return paths


def main():
    started = time.time()
    paths = environment()
    corner = os.environ["SIGNOFF_CORNER"]
    print(f"# corner {corner}: {os.environ.get('SIGNOFF_PROCESS', '?')}, "
          f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C")

    texts, parameters = run_decks(paths)
    pedestal, pedestal_residual = pedestal_parameters(paths)
    parameters.update(pedestal)
    sensitivity, capacitance, unit_charge = core_sensitivity(texts["core"])
    parameters["DIRECTION_SENSITIVITY"] = sensitivity
    parameters.update(noise_parameters(texts, capacitance))
    parameters["JITTER"] = JITTER
    parameters["SLOT"] = SLOT
    write_parameters(paths["dir"] / "model_parameters.txt", parameters)

    for name, value in sorted(parameters.items()):
        note = " (estimate from .noise)" if name in ESTIMATES else ""
        if name == "JITTER":
            note = " (pin table)"
        print(f"# {name} = {value:.6e}{note}")
    print(f"# Cint by AC = {capacitance * 1e12:.4f} pF; unit charge of the core with its virtual "
          f"grounds held = {unit_charge * 1e12:.4f} pC, {unit_charge / capacitance * 1e3:.2f} mV on Cint")
    print(f"# pedestal fit residual = {pedestal_residual * 1e6:.2f} uV")

    transistor, transistor_held = train_unit_step(paths)
    model_held = run_model(paths, parameters, True, "model_train.txt")
    if len(model_held) != 4:
        raise BenchError(f"the model train wrote {len(model_held)} values, 4 expected")
    model = unit_step(model_held[1:4])
    print(f"# held after -8, 7, -8: transistors " + ", ".join(f"{value:.6f}" for value in transistor_held)
          + " V, model " + ", ".join(f"{value:.6f}" for value in model_held[1:4]) + " V")
    print(f"# unit step: transistors {transistor * 1e3:.4f} mV, model {model * 1e3:.4f} mV")

    run_model(paths, parameters, False, "model_tone.txt")
    figures = tone_sndr(paths, "model_tone.txt")
    print(f"# signal {figures['signal_rms_mv']:.2f} mV rms, in-band noise and distortion "
          f"{figures['noise_rms_uv']:.2f} uV rms")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# wall {time.time() - started:.0f} s, CPU of the simulations "
          f"{(usage.ru_utime + usage.ru_stime) / 60:.2f} min")
    print(f"sndr_db = {figures['sndr_db']:.4f}")
    print(f"unit_step_error_pct = {step_error_pct(model, transistor):.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
