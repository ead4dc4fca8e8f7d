#!/usr/bin/env python3
"""Electrical characteristics table from signoff values.csv files."""
import argparse
import csv
import glob
import math
import os
import sys
import tomllib

import numpy as np

CORNERS = ("tt", "slow", "fast")
VIEWS = ("schematic", "extracted", "model")
DRAWN = ("output_stage", "floor_p", "floor_n")

# datasheet rows in order, with the name each is given there
ROWS = (
    ("function", "Closed-loop gain error at 1093.75 Hz after wake"),
    ("thd", "THD at 1 Vpp, every resolved harmonic"),
    ("thd_stretch_typ", "THD at 1 Vpp, stretch"),
    ("thd_stretch_1v4", "THD at 1.4 Vpp, stretch"),
    ("pm_load", "Phase margin, 16 Ω ∥ 100 pF"),
    ("pm_cap", "Phase margin, 100 pF alone"),
    ("pm_floor_p", "Phase margin, PMOS floor loop"),
    ("pm_floor_n", "Phase margin, NMOS floor loop"),
    ("pm_buffer", "Phase margin, common buffer"),
    ("floor_p_start", "PMOS floor loop starts from power-down"),
    ("floor_n_start", "NMOS floor loop starts from power-down"),
    ("noise", "Input noise, 20 Hz to 24 kHz, 85 °C"),
    ("iq", "Output-stage quiescent current"),
    ("iq_mismatch", "Quiescent current, 30 mismatch samples"),
    ("power", "Quiescent power at 1.8 V"),
    ("offset", "Output offset, mean ± 3σ of 30 samples"),
    ("pd_current", "Power-down supply current"),
    ("wake_settle", "Settling from EN to within 5 mV"),
    ("pop", "Largest output change in any 20 µs"),
    ("lv_pair", "Largest voltage on the sg13_lv pair"),
    ("model_ugf", "Model against transistors, open-loop UGF"),
)

UNITS = {"deg": "°", "uVrms": "µVrms", "uA": "µA"}


class TableError(Exception):
    pass


def load_limits(path):
    if not os.path.isfile(path):
        raise TableError(f"missing limits file {path}")
    with open(path, "rb") as handle:
        specs = tomllib.load(handle).get("spec", [])
    limits = {spec["name"]: spec for spec in specs}
    for row, _ in ROWS:
        if row not in limits:
            raise TableError(f"{path} has no row {row}")
    return limits


def values_path(source):
    """The values.csv of a source given as a file, a kept run or a signoff build folder."""
    if os.path.isfile(source):
        return source
    for path in (os.path.join(source, "values.csv"), os.path.join(source, "spec", "values.csv")):
        if os.path.isfile(path):
            return path
    raise TableError(f"no values.csv in {source}")


def read_values(path):
    """Rows of a values.csv as (row, corner, where, value, unit). Lines starting with # are notes."""
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise TableError(f"{path}: unexpected header {header}")
    rows = []
    for number, fields in enumerate(reader, 2):
        if not fields:
            continue
        if len(fields) != 5:
            raise TableError(f"{path}: line {number} has {len(fields)} fields")
        row, where, text, unit, _ = fields
        corner = where.replace(",", " ").split()[0] if where.strip() else ""
        if corner not in CORNERS:
            raise TableError(f"{path}: line {number}: unknown corner in '{where}'")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}: line {number}: unparsed value '{text}'")
        if not math.isfinite(value):
            raise TableError(f"{path}: line {number}: value is not finite")
        rows.append((row, corner, where, value, unit))
    if not rows:
        raise TableError(f"{path} holds no values")
    return rows


def simulated_view(folder):
    """extracted, schematic or None (no drawn cell), from the cells.spice files of a run."""
    files = glob.glob(os.path.join(folder, "**", "cells.spice"), recursive=True)
    if not files:
        return "unknown"
    seen = set()
    for path in files:
        for line in open(path):
            if line.startswith(".subckt "):
                name = line.split()[1]
                if name in DRAWN:
                    seen.add((name, "schematic"))
            elif line.startswith("* ") and line.rstrip().endswith(", extracted by Magic"):
                seen.add((line[2:].split(",")[0], "extracted"))
    views = {view for name, view in seen if view == "extracted"}
    extracted = {name for name, view in seen if view == "extracted"}
    drawn = {name for name, _ in seen}
    if not drawn:
        return None
    if extracted == drawn:
        return "extracted"
    if not views:
        return "schematic"
    raise TableError(f"{folder}: drawn cells partly extracted ({', '.join(sorted(extracted))} of "
                     f"{', '.join(sorted(drawn))})")


def check_view(source, view):
    if os.path.isfile(source):
        print(f"note: {source} is taken as {view} as given", file=sys.stderr)
        return
    found = simulated_view(source)
    if found == "unknown":
        raise TableError(f"{source} holds no cells.spice, so its view cannot be checked")
    if found is not None and found != view:
        raise TableError(f"{source} was simulated as {found}, not {view}")


def worst(spec, values):
    """The figure that the row's limit judges, or the span where the limit has two sides."""
    if "min" in spec and "max" in spec:
        low, high = min(values), max(values)
        return (low, high) if len(values) > 1 and low != high else (low,)
    if "max" in spec:
        return (max(values),)
    if "min" in spec:
        return (min(values),)
    raise TableError(f"row {spec['name']} has no limit")


def number(value):
    """One decimal from 10 up, else three significant digits, with a true minus sign."""
    if abs(value) >= 10:
        text = f"{value:.1f}"
    else:
        text = np.format_float_positional(value, precision=3, unique=False, fractional=False, trim="-")
    return text.replace("-", "−")


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    bound = lambda value: f"{value:g}".replace("-", "−")  # noqa: E731
    if low is not None and high is not None:
        text = f"within ±{bound(high)}" if low == -high else f"{bound(low)} to {bound(high)}"
    elif high is not None:
        text = f"at most {bound(high)}"
    else:
        text = f"at least {bound(low)}"
    return text + (", stretch" if spec.get("stretch") else "")


def build_table(limits, sources):
    """Markdown table of every datasheet row from (view, path) sources."""
    figures = {}
    for view, path in sources:
        for row, corner, where, value, unit in read_values(values_path(path)):
            figures.setdefault((row, corner, view), []).append(value)

    views = [v for v in VIEWS]
    header = ["Parameter", "Unit", "Specification's limit"]
    header += [f"{corner} {view}" for corner in CORNERS for view in views]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row, name in ROWS:
        spec = limits[row]
        unit = UNITS.get(spec.get("unit", ""), spec.get("unit", ""))
        cells = [name, unit, limit_text(spec)]
        for corner in CORNERS:
            for view in views:
                if corner not in spec.get("corners", CORNERS):
                    cells.append("")
                    continue
                values = figures.get((row, corner, view))
                cells.append("not run" if values is None else " to ".join(number(v) for v in worst(spec, values)))
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", default="signoff/pocalm.limits.toml")
    parser.add_argument("runs", nargs="+", metavar="VIEW=PATH",
                        help="a view (schematic, extracted, model) and a values.csv or run folder")
    args = parser.parse_args(argv[1:])
    try:
        limits = load_limits(args.limits)
        sources = []
        for item in args.runs:
            view, _, path = item.partition("=")
            if view not in VIEWS or not path:
                raise TableError(f"'{item}' is not VIEW=PATH with a view of {', '.join(VIEWS)}")
            check_view(path, view)
            sources.append((view, path))
            print(f"read {values_path(path)} as {view}", file=sys.stderr)
        print(build_table(limits, sources))
    except TableError as error:
        print(f"datasheet_table.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
