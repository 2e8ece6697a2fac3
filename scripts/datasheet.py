#!/usr/bin/env python3
"""Row tables of the datasheet from the values of a signoff run."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("typical", "slow_cold", "fast_hot")

# Rows whose benches simulate the drawn core take it from its extracted layout; signoff labels
# every figure of a models configuration as schematic, so the source is stated here.
SOURCES = {
    "integrator": "schematic",
    "loops": "schematic",
    "startup": "schematic, core extracted",
    "trim": "schematic, core extracted",
    "updown": "schematic, core extracted",
    "refresh": "schematic, core extracted",
    "staircase": "schematic, core extracted",
    "direction": "schematic, core extracted",
    "pulse_noise": "schematic, core extracted, estimate from .noise",
    "model": "model, parameters from the schematic with the core extracted",
    "logic": "Icarus",
    "flow": "OpenROAD, routed",
    "core_direction": "extracted",
}

# Signed companions of the sampled rows, printed by the same benches.
SIGNED = {
    "updown": "residual_signed_mv",
    "direction": "residual_signed_uv",
    "trim": "imbalance_signed_pct",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DatasheetError(Exception):
    pass


# INPUTS

def read_rows(*paths):
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    if not rows:
        raise DatasheetError("no [[spec]] rows in " + ", ".join(map(str, paths)))
    return {row["name"]: row for row in rows}


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values file {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a values file of signoff")
        for number, line in enumerate(reader, start=2):
            text = (line["value"] or "").strip()
            if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
                raise DatasheetError(f"{path}:{number}: garbled value '{text}'")
            values.setdefault(line["row"], []).append((line["where"], float(text)))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def signed_values(spec_folder, bench, name):
    """Signed figure of every mismatch sample at typical, from each run's log."""
    found = []
    for folder in sorted(Path(spec_folder, bench).glob("typical_sample_*")):
        logs = [log for log in (folder / "run.log", folder / "command.log") if log.is_file()]
        matches = [m for log in logs
                   for m in re.findall(rf"^{name} = ({NUMBER})\s*$", log.read_text(), re.MULTILINE)]
        if len(matches) != 1:
            raise DatasheetError(f"{folder}: expected one '{name}', found {len(matches)}")
        found.append(float(matches[0]))
    return found


# FIGURES

def worst(row, entries):
    """The entry nearest to failing the row: least margin to its bound."""
    if not entries:
        return None
    return min(entries, key=lambda entry: margin(row, entry[1]))


def margin(row, value):
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    if not margins:
        raise DatasheetError(f"row {row['name']} has no bound")
    return min(margins)


def statistics(values):
    if len(values) < 2:
        raise DatasheetError("a sampled row needs at least two samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, max(abs(mean + 3 * sigma), abs(mean - 3 * sigma))


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f">= {row['min']:g} {unit}".strip()
    return f"<= {row['max']:g} {unit}".strip()


def corner_of(where):
    name = where.split()[0] if where else ""
    if name not in CORNERS:
        raise DatasheetError(f"unknown corner in '{where}'")
    return name


def figure_text(value):
    return "--" if value is None else f"{value:.4g}"


def table(rows, values, spec_folder=None):
    lines = []
    for name, row in rows.items():
        bench = row["figure"].split(".")[0]
        entries = values.get(name, [])
        sampled = bool(row.get("samples"))
        per_corner = {}
        for corner in CORNERS:
            at_corner = [entry for entry in entries if corner_of(entry[0]) == corner
                         and ("sample" in entry[0]) == sampled]
            per_corner[corner] = worst(row, at_corner)
        measured = [entry for entry in per_corner.values() if entry is not None]
        if measured:
            least = min(margin(row, entry[1]) for entry in measured)
            status = "met" if least >= 0 else "missed"
            margin_text = f"{least:.3g}"
        else:
            status, margin_text = "not run", "--"
        if row.get("stretch"):
            status += " (stretch)"
        cells = [name, limit_text(row)]
        cells += [figure_text(per_corner[corner][1] if per_corner[corner] else None)
                  for corner in CORNERS]
        cells += [margin_text, status, SOURCES.get(bench, "schematic")]
        if sampled and spec_folder and bench in SIGNED:
            mean, sigma, tail = statistics(signed_values(spec_folder, bench, SIGNED[bench]))
            cells[-2] += f"; signed mean {mean:.3g}, sigma {sigma:.3g}, 3 sigma {tail:.3g}"
        lines.append(cells)
    return lines


def rst(lines):
    header = ["row", "limit", "typical", "slow_cold", "fast_hot", "margin", "status", "source"]
    out = [".. Generated by scripts/datasheet.py from spec/values.csv of a signoff run.", "",
           ".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        out.append("   * - " + cells[0])
        out += ["     - " + cell for cell in cells[1:]]
    return "\n".join(out) + "\n"


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("limits", nargs="+", help="configuration files holding the rows")
    parser.add_argument("--out", help="rst file to write, default standard output")
    args = parser.parse_args(argv)
    try:
        rows = read_rows(*args.limits)
        values = read_values(args.values)
        text = rst(table(rows, values, Path(args.values).parent))
    except (DatasheetError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    if args.out:
        Path(args.out).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
