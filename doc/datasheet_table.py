#!/usr/bin/env python3
# Datasheet results table
#
# Usage: python3 doc/datasheet_table.py RUN/values.csv [signoff/lanepll.toml] [signoff/pending] > table
import csv
import math
import sys
import tomllib
from pathlib import Path

root = Path(__file__).resolve().parent.parent

# Figures that are not a netlist's own reading. The model rows come from the loop model fitted to the block runs of
# the same bench, and the settling run holds a behavioural oscillator and dividers, so values.csv cannot say either.
MODEL_BENCHES = {"model", "logic"}
COMPARISONS = {"loop.step_mismatch_pct", "settle.step_mismatch_pct"}
SETTLING_RUN = {"settle.lock_error_ps", "settle.step_ps"}


def fail(message):
    print(f"datasheet_table: {message}", file=sys.stderr)
    sys.exit(1)


def load_config(path):
    config = tomllib.loads(path.read_text())
    included = config.get("include")
    if included:
        base = load_config(root / included)
        for spec in config.get("spec", []):
            spec["own"] = True
        base["spec"] = base.get("spec", []) + config.get("spec", [])
        base["corner"] = base.get("corner", []) or config.get("corner", [])
        return base
    return config


def load_pending(path):
    reasons = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        reasons[key] = reason.strip()
    return reasons


def load_values(path):
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            fail(f"{path} does not have the columns row, where, value, unit, netlist")
        for record in reader:
            try:
                reading = float(record["value"])
            except (TypeError, ValueError):
                reading = math.nan
            if not math.isfinite(reading):
                fail(f"{path}: value {record['value']!r} of row {record['row']} is not a finite number")
            corner = record["where"].split(" ")[0]
            values.setdefault(record["row"], {}).setdefault(corner, []).append(
                (reading, record["unit"], record["netlist"]))
    if not values:
        fail(f"{path} holds no values")
    return values


def number(value):
    if value == int(value) and abs(value) < 1e4:
        return str(int(value))
    if abs(value) >= 10:
        return f"{value:.1f}"
    if abs(value) >= 1:
        return f"{value:.2f}"
    return f"{value:.3f}"


def unit_text(spec):
    unit = spec.get("unit", "")
    return "°" if unit == "deg" else unit


def with_unit(text, unit):
    if unit in ("°", "%", ""):
        return text + unit
    return f"{text} {unit}"


def limit_text(spec, unit):
    if "max" in spec:
        text = with_unit(f"at most {spec['max']:g}", unit)
    else:
        text = with_unit(f"at least {spec['min']:g}", unit)
    if spec.get("stretch"):
        text += " (stretch)"
    if spec.get("own"):
        text += " (own row)"
    return text


def source_text(spec, netlists):
    bench = spec["figure"].split(".")[0]
    if bench in MODEL_BENCHES:
        return "model"
    netlist = ", ".join(sorted(netlists))
    if spec["figure"] in COMPARISONS:
        return f"model against {netlist}"
    if spec["figure"] in SETTLING_RUN:
        return f"{netlist}, settling run"
    return netlist


def row_text(spec, corners, values, pending):
    name = spec["name"]
    unit = unit_text(spec)
    bench = spec["figure"].split(".")[0]
    judged = spec.get("corners", corners)

    # Write an unmeasured row with its reason
    if name not in values:
        reason = pending.get(f"lanepll:spec:{name}")
        if not reason:
            fail(f"row {name} has no value and no reason in the pending list")
        cells = ["not measured yet"] * len(corners)
        return [spec["about"], limit_text(spec, unit), *cells, "–", f"not measured yet, because {reason}", bench]

    # Take the worst of each corner's runs
    worst_of = max if "max" in spec else min
    cells = []
    worst_values = []
    netlists = set()
    for corner in corners:
        runs = values[name].get(corner)
        if not runs:
            if corner in judged:
                fail(f"row {name} has no value at {corner}")
            cells.append("–")
            continue
        worst = worst_of(run[0] for run in runs)
        worst_values.append(worst)
        netlists.update(run[2] for run in runs)
        cells.append(number(worst) if len(runs) == 1 else f"{number(worst)} ({len(runs)} runs)")

    # Measure the margin from the worst corner
    if "max" in spec:
        margin = spec["max"] - max(worst_values)
    else:
        margin = min(worst_values) - spec["min"]
    margin_text = with_unit(number(margin), unit)
    return [spec["about"], limit_text(spec, unit), *cells, margin_text, source_text(spec, netlists), bench]


def main():
    if len(sys.argv) not in (2, 3, 4):
        fail("usage: datasheet_table.py VALUES_CSV [CONFIG] [PENDING]")
    values_path = Path(sys.argv[1])
    config_path = Path(sys.argv[2]) if len(sys.argv) > 2 else root / "signoff" / "lanepll.toml"
    pending_path = Path(sys.argv[3]) if len(sys.argv) > 3 else root / "signoff" / "pending"
    for path in (values_path, config_path, pending_path):
        if not path.is_file():
            fail(f"{path} is missing")

    # Read the run, its rows and the open items
    values = load_values(values_path)
    config = load_config(config_path)
    pending = load_pending(pending_path)
    corners = [corner["name"] for corner in config["corner"]]
    specs = config["spec"]
    print(f"datasheet_table: {sum(len(v) for v in values.values())} corners of {len(values)} rows "
          f"from {values_path}, {len(specs)} rows in {config_path.name}", file=sys.stderr)

    unknown = sorted(set(values) - {spec["name"] for spec in specs})
    if unknown:
        fail(f"rows in {values_path} that {config_path.name} does not hold: {', '.join(unknown)}")

    # Build every row before printing any
    header = ["Figure", "Limit", *(corner.capitalize() for corner in corners), "Margin", "Source", "Bench"]
    rows = [row_text(spec, corners, values, pending) for spec in specs]

    # Print the table
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for row in rows:
        print("| " + " | ".join(row) + " |")


main()
