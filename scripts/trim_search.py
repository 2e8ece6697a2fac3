#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

CODES = range(16)
MIDDLE_CODE = 8
CONFIRM_TOLERANCE_PCT = 0.05


class TrimError(Exception):
    pass


# SEARCH

def search(measure):
    """Pick trim[3:0] from imbalance readings in percent, source minus sink.

    A positive reading means the sink is short, so the bit under test is kept.
    After the four sign decisions the code and the next one up bracket the zero
    crossing, and the one of smaller magnitude is returned with its reading.
    """
    def reading(code):
        value = measure(code)
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TrimError(f"no imbalance reading for code {code}")
        value = float(value)
        if value != value or value in (float("inf"), float("-inf")):
            raise TrimError(f"imbalance reading for code {code} is not a number")
        return value

    code = 0
    for bit in (8, 4, 2, 1):
        if reading(code | bit) > 0:
            code |= bit

    candidates = [code] if code == 15 else [code, code + 1]
    readings = {c: reading(c) for c in candidates}
    best = min(candidates, key=lambda c: (abs(readings[c]), c))
    return best, readings[best]


# DECKS

# Newton fails on the operating point from a cold start and ngspice then falls back to a
# transient op that stops microseconds short of DC. These nodesets let Newton converge.
STIMULUS = """\
.option method=gear reltol=1e-4
{nodesets}
vdd vdda 0 {vdd}
vsupply vdda coresupply 0
vdump vcm dump 0
vwsp wsp 0 {vdd}
vdsp dsp 0 0
vwsn wsn 0 0
vdsn dsn 0 {vdd}
vselu selu 0 {vdd}
vselub selub 0 0
vseld seld 0 0
vseldb seldb 0 {vdd}
vrst rst 0 {vdd}
vrstb rstb 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
rvgp vgp vcm 1meg
rvgn vgn vcm 1meg

xvcm vdda 0 vcm vcmgen
xbias vdda 0 vbn vbp bias
xiref vdda 0 vbp vcm irefres irefres vbsrc vbsnk refp refn iref
xregp vdda 0 vbp refp vdp vcasp regamp_src
xregn vdda 0 vbn refn vdn vcasn regamp_snk
xcore coresupply 0 dump vbsrc vbsnk vdp vdn vcasp vcasn wsp dsp wsn dsn selu selub seld seldb rst rstb
+ trim0 trim1 trim2 trim3 vgp vgn intp intn core
"""

IMBALANCE = "-100*i(vdump)/i(vsupply)"


def nodesets(vdd):
    guesses = {"vcm": vdd / 2, "irefres": vdd / 2, "refp": 0.6 * vdd, "refn": 0.4 * vdd,
               "vdp": 0.6 * vdd, "vdn": 0.4 * vdd, "vbsrc": vdd - 1.04, "vbsnk": 1.0,
               "vcasp": 0.6 * vdd - 0.92, "vcasn": 0.4 * vdd + 1.1, "vgp": vdd / 2, "vgn": vdd / 2}
    return ".nodeset " + " ".join(f"v({node})={value:.4f}" for node, value in guesses.items())


def alter_lines(code):
    return [f"alter vtrim{bit} dc = {'$&vdd' if code >> bit & 1 else '0'}" for bit in range(4)]


def deck(header, netlist, control):
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    return "\n".join([
        "trim search",
        f".include {header}",
        f".include {netlist}",
        STIMULUS.replace("{nodesets}", nodesets(vdd)),
        ".control",
        "set num_threads=1",
        "let vdd = " + os.environ.get("SIGNOFF_VDD", "3.3"),
        *control,
        ".endc",
        ".end",
        "",
    ])


def sweep_control():
    lines = []
    for code in CODES:
        lines += alter_lines(code)
        lines += ["op", f"let reading = {IMBALANCE}", f"echo \"code {code} = $&reading\""]
    return lines


def confirm_control(code):
    # The transient averages the dump current after the loops settle from the operating point.
    return alter_lines(code) + [
        "op",
        f"let reading = {IMBALANCE}",
        "echo \"op = $&reading\"",
        "tran 1n 3u 0 2n",
        "meas tran sink avg i(vdump) from=2.5u to=3u",
        "meas tran source avg i(vsupply) from=2.5u to=3u",
        "meas tran sinkearly avg i(vdump) from=1u to=1.5u",
        "meas tran sourceearly avg i(vsupply) from=1u to=1.5u",
        "let early = -100*sinkearly/sourceearly",
        "echo \"early = $&early\"",
        "let confirm = -100*sink/source",
        "echo \"tran = $&confirm\"",
    ]


# SIMULATION

def run_ngspice(text, name, workdir):
    path = workdir / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise TrimError(f"ngspice failed on {name}.sp (exit {result.returncode})")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered \
                or "transient op started" in lowered:
            raise TrimError(f"ngspice reported '{line.strip()}' on {name}.sp")
    return log


NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def parse_readings(log, names):
    readings = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(str(name))} = (\S+)\s*$", log, re.MULTILINE)
        if len(matches) != 1:
            raise TrimError(f"expected one reading for '{name}', found {len(matches)}")
        if not re.fullmatch(NUMBER, matches[0]):
            raise TrimError(f"reading for '{name}' is garbled: {matches[0]}")
        readings[name] = float(matches[0])
    return readings


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and workdir):
        raise TrimError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    workdir = Path(workdir)

    # Every code is read in one session, so all readings share one mismatch draw.
    log = run_ngspice(deck(header, netlist, sweep_control()), "trim_sweep", workdir)
    curve = parse_readings(log, [f"code {code}" for code in CODES])
    for code in CODES:
        print(f"# code {code:2d}: {curve[f'code {code}']:+.4f} %")

    code, value = search(lambda c: curve[f"code {c}"])

    log = run_ngspice(deck(header, netlist, confirm_control(code)), "trim_confirm", workdir)
    check = parse_readings(log, ["op", "tran", "early"])
    print(f"# confirm at code {code}: op {check['op']:+.4f} %, tran 1-1.5 us {check['early']:+.4f} %, "
          f"tran 2.5-3 us {check['tran']:+.4f} %")
    for name in ("op", "tran"):
        if abs(check[name] - value) > CONFIRM_TOLERANCE_PCT:
            raise TrimError(f"{name} reading {check[name]:.4f} % at code {code} "
                            f"disagrees with the search reading {value:.4f} %")

    print(f"# signed imbalance at code {code}: {value:+.4f} %, at code {MIDDLE_CODE}: "
          f"{curve[f'code {MIDDLE_CODE}']:+.4f} %")
    print(f"trim_code = {code}")
    print(f"imbalance_pct = {abs(value):.4f}")


if __name__ == "__main__":
    try:
        main()
    except TrimError as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        sys.exit(1)
