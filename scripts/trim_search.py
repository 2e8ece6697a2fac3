#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# The transient settles to within about 0.01 % of its own DC point (reltol 1e-4 on 20 uA), and a
# tenth of a trim step still catches a reading that would change the kept code.
CONFIRM_TOLERANCE_PCT = 0.02
CONFIRM_SWITCH = ("100n", "102n")
CONFIRM_STOP = "12u"
CONFIRM_WINDOW = ("10u", "12u")

IMBALANCE = "-100*i(vdump)/i(vsupply)"

FAILURES = ("transient op started", "simulation(s) aborted", "timestep too small",
            "failed!", "no such vector", "no such variable")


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
        if not math.isfinite(value):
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


# NGSPICE OUTPUT

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def check_output(text, what):
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or any(failure in lowered for failure in FAILURES):
            raise TrimError(f"{what}: ngspice reported '{line.strip()}'")


def parse_readings(text, names):
    readings = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)} = (\S*)\s*$", text, re.MULTILINE)
        if len(matches) != 1:
            raise TrimError(f"expected one reading for '{name}', found {len(matches)}")
        if not re.fullmatch(NUMBER, matches[0]) or not math.isfinite(float(matches[0])):
            raise TrimError(f"reading for '{name}' is garbled: '{matches[0]}'")
        readings[name] = float(matches[0])
    return readings


# DECK

STIMULUS = """\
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
rvgp vgp vcm 1meg
rvgn vgn vcm 1meg

vtrim0 trimsource0 0 dc 0 pwl(0 0 1 0)
vtrim1 trimsource1 0 dc 0 pwl(0 0 1 0)
vtrim2 trimsource2 0 dc 0 pwl(0 0 1 0)
vtrim3 trimsource3 0 dc 0 pwl(0 0 1 0)
rtrim0 trimsource0 trim0 1k
rtrim1 trimsource1 trim1 1k
rtrim2 trimsource2 trim2 1k
rtrim3 trimsource3 trim3 1k

xvcm vdda 0 vcm vcmgen
xbias vdda 0 vbn vbp bias
xiref vdda 0 vbp vcm irefres irefres vbsrc vbsnk refp refn iref
xregp vdda 0 vbp refp vdp vcasp regamp_src
xregn vdda 0 vbn refn vdn vcasn regamp_snk
xcore coresupply 0 dump vcm vbsrc vbsnk vdp vdn vcasp vcasn wsp dsp wsn dsn selu selub seld seldb rst rstb
+ trim0 trim1 trim2 trim3 vgp vgn intp intn core
"""


# Guesses near the working point let Newton converge at once. Without them source stepping
# fails on most mismatch samples, and ngspice falls back to a transient op.
def nodesets(vdd):
    guesses = {"vcm": vdd / 2, "irefres": vdd / 2, "refp": 0.68 * vdd, "refn": 0.32 * vdd,
               "vdp": 0.68 * vdd, "vdn": 0.32 * vdd, "vbsrc": vdd - 1.4, "vbsnk": 1.36,
               "vcasp": 0.68 * vdd - 1.3, "vcasn": 0.32 * vdd + 1.03, "vgp": vdd / 2, "vgn": vdd / 2}
    return ".nodeset " + " ".join(f"v({node})={value:.4f}" for node, value in guesses.items())


def deck(header, netlist, vdd):
    return "\n".join([
        "trim search",
        f".include {header}",
        f".include {netlist}",
        "",
        STIMULUS,
        nodesets(vdd),
        "",
        ".control",
        "set num_threads=1",
        "save vdump#branch vsupply#branch",
        ".endc",
        ".end",
        "",
    ])


def level(code, bit, vdd):
    return f"{vdd:g}" if code >> bit & 1 else "0"


def operating_point_commands(code, vdd):
    return ["destroy all",
            *[f"alter vtrim{bit} dc = {level(code, bit, vdd)}" for bit in range(4)],
            "op",
            f"let imbalance = {IMBALANCE}",
            'echo "imbalance = $&imbalance"']


def confirm_commands(code, start, vdd):
    # The transient begins at the operating point of the start code and switches the trim
    # pins to the chosen code, so it shows that the circuit settles onto that DC point. The
    # initial point of a transient takes the dc values, not the waveform at time zero, so
    # both are set to the start code.
    lines = ["destroy all"]
    for bit in range(4):
        before, after = level(start, bit, vdd), level(code, bit, vdd)
        lines.append(f"alter vtrim{bit} dc = {before}")
        lines.append(f"alter @vtrim{bit}[pwl] = [ 0 {before} {CONFIRM_SWITCH[0]} {before} "
                     f"{CONFIRM_SWITCH[1]} {after} ]")
    begin, end = CONFIRM_WINDOW
    return lines + [
        f"tran 5n {CONFIRM_STOP} 0 5n",
        f"meas tran dump avg i(vdump) from={begin} to={end}",
        f"meas tran supply avg i(vsupply) from={begin} to={end}",
        "let settled = -100*dump/supply",
        'echo "settled = $&settled"',
    ]


# SESSION

class Session:
    """ngspice in pipe mode, so that every reading of a run shares one mismatch draw."""

    def __init__(self, deck_path, log_path):
        self.log = open(log_path, "w")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", str(deck_path)], cwd=deck_path.parent,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
        check_output(self.ask([]), "loading the deck")

    def ask(self, commands):
        self.count += 1
        marker = f"@@ step {self.count} done"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise TrimError("ngspice stopped before the commands were sent") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                return "".join(lines)
            lines.append(line)
        raise TrimError("ngspice stopped before it answered")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.log.write(self.process.stdout.read())
        self.log.close()
        return self.process.wait()


# MAIN

def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (header and netlist and workdir and vdd):
        raise TrimError("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD must be set")
    workdir = Path(workdir)
    vdd = float(vdd)

    deck_path = workdir / "trim.sp"
    deck_path.write_text(deck(header, netlist, vdd))
    session = Session(deck_path, workdir / "trim.log")
    try:
        def measure(code):
            text = session.ask(operating_point_commands(code, vdd))
            check_output(text, f"operating point at code {code}")
            value = parse_readings(text, ["imbalance"])["imbalance"]
            print(f"# code {code:2d}: {value:+.4f} %")
            return value

        code, value = search(measure)

        start = code - 1 if code > 0 else 1
        text = session.ask(confirm_commands(code, start, vdd))
        check_output(text, f"transient at code {code}")
        settled = parse_readings(text, ["settled"])["settled"]
    finally:
        status = session.close()
    if status != 0:
        raise TrimError(f"ngspice exited with status {status}")

    print(f"# transient from code {start} to code {code}: {settled:+.4f} % settled, "
          f"{value:+.4f} % at the operating point")
    if abs(settled - value) > CONFIRM_TOLERANCE_PCT:
        raise TrimError(f"transient reading {settled:.4f} % at code {code} disagrees with "
                        f"the operating point {value:.4f} % by more than {CONFIRM_TOLERANCE_PCT} %")

    print(f"trim_code = {code}")
    print(f"imbalance_signed_pct = {value:.4f}")
    print(f"imbalance_pct = {abs(value):.4f}")


if __name__ == "__main__":
    try:
        main()
    except TrimError as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        sys.exit(1)
