#!/usr/bin/env python3
"""README results table from the values.csv of one signoff run."""
import argparse
import os
import statistics
import sys
import tomllib

import datasheet_table as sheet

# what each bench simulates
VIEWS = {
    "buffer_loop": "schematic (cm_buffer alone)",
    "model": "model against the transistors",
    "seq": "RTL around the model",
    "seq_flow": "routed block",
}
CORE = "schematic, output stage and floor amplifiers extracted"


def load_rows(paths):
    """Every [[spec]] row of the given configuration files, in file order."""
    rows = []
    for path in paths:
        if not os.path.isfile(path):
            raise sheet.TableError(f"missing configuration {path}")
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    if not rows:
        raise sheet.TableError("no rows in " + ", ".join(paths))
    return rows


def spread(values):
    """Mean and three standard deviations of the samples."""
    if len(values) < 2:
        raise sheet.TableError("a spread needs at least two samples")
    return statistics.fmean(values), 3 * statistics.stdev(values)


def build(rows, values, run):
    figures = {}
    for row, corner, where, value, unit in values:
        figures.setdefault((row, corner), []).append(value)

    lines = ["| Row | Specification's limit | tt | slow | fast | View | Run |", "|---|---|---|---|---|---|---|"]
    for spec in rows:
        name = spec["name"]
        unit = sheet.UNITS.get(spec.get("unit", ""), spec.get("unit", ""))
        about = spec.get("about", "").replace("|", "\\|")
        cells = [f"{name}, {about}".rstrip(", ") + (f" ({unit})" if unit else ""),
                 sheet.limit_text(spec)]
        found = False
        for corner in sheet.CORNERS:
            if corner not in spec.get("corners", sheet.CORNERS):
                cells.append("")
                continue
            got = figures.get((name, corner))
            if got is None:
                cells.append("not run")
                continue
            found = True
            text = " to ".join(sheet.number(v) for v in sheet.worst(spec, got))
            if name == "iq_mismatch":
                mean, sigma3 = spread(got)
                text += f" (mean {sheet.number(mean)} ± {sheet.number(sigma3)} at 3σ)"
            cells.append(text)
        bench = spec.get("figure", "").split(".")[0]
        cells.append(VIEWS.get(bench, CORE) if found else "")
        cells.append(run if found else "")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the run that made the values, as the table names it")
    parser.add_argument("--config", action="append", default=None,
                        help="configuration files whose rows are listed (default: the driver's lock and own rows)")
    parser.add_argument("values", help="a values.csv or signoff run folder")
    args = parser.parse_args(argv[1:])
    configs = args.config or ["signoff/pocalm.limits.toml", "signoff/pocalm.toml"]
    try:
        rows = load_rows(configs)
        path = sheet.values_path(args.values)
        print(f"read {path}", file=sys.stderr)
        print(build(rows, sheet.read_values(path), args.run))
    except sheet.TableError as error:
        print(f"results_table.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
