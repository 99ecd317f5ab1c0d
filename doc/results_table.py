#!/usr/bin/env python3
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TARGETS = (ROOT / "README.md", ROOT / "doc" / "datasheet.md")
BEGIN = "<!-- results table: written by doc/results_table.py; do not edit by hand -->"
END = "<!-- end of results table -->"


# Benches that hold the drawn line, which they simulate as extracted
LINE_BENCHES = {"loop", "tuning", "duty", "line", "kick"}


# Crossings that signoff reaches from a corner with `at`
CROSSINGS = {"ss_hot temp=-40 vdd=1.71": "ss_cold", "ff_cold temp=125 vdd=1.71": "ff_hot"}


def read_rows(limits, run_dir):
    with open(ROOT / "signoff" / limits, "rb") as f:
        rows = tomllib.load(f).get("spec", [])
    values = {}
    with open(Path(run_dir) / "values.csv") as f:
        for v in csv.DictReader(f):
            values.setdefault(v["row"], []).append(v)
    return rows, values


def limit_text(row):
    limit = " to ".join(str(row[k]) for k in ("min", "max") if k in row)
    if "min" in row and "max" not in row:
        limit = f"at least {row['min']}"
    elif "max" in row and "min" not in row:
        limit = f"at most {row['max']}"
    if row.get("stretch"):
        limit += " (stretch)"
    return limit


def measured(values, row):
    got = {}
    for v in values.get(row["name"], []):
        if v["value"] != "":
            got.setdefault(v["where"].split(" sample ")[0], []).append(float(v["value"]))
    return got


def source_text(row, values, got):
    bench = row["figure"].split(".")[0]
    sources = {v["netlist"] for v in values.get(row["name"], []) if v.get("netlist") and v["value"] != ""}
    if not got:
        return "-"
    if bench in ("model", "rates"):
        return "model fitted on the extracted line"
    if bench == "logic":
        return "logic bench around the model"
    if bench == "flow":
        return "routed controller, OpenROAD on sky130hd"
    if row["name"] == "model_agreement" or row["name"].startswith("kick_model"):
        return "model against transistors, extracted line"
    if bench == "line":
        return "extracted line"
    if bench in LINE_BENCHES:
        return "extracted line, other blocks schematic"
    return ", ".join(sorted(sources))


def table(run_dir, run_name, line_dir=None):
    rows, values = read_rows("sirdll.limits.toml", run_dir)
    if line_dir:
        line_rows, line_values = read_rows("vcdl.limits.toml", line_dir)
        rows += line_rows
        values |= line_values

    lines = [f"Figures of {run_name}. A corner column of '-' means the row was not measured in that run.",
             "",
             "| Row | Limit | tt | ss_hot | ff_cold | Unit | Source |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        got = measured(values, row)
        cells = []
        for corner in ("tt", "ss_hot", "ff_cold"):
            found = got.get(corner)
            if not found:
                cells.append("-")
            elif len(found) == 1:
                cells.append(f"{found[0]:.4g}")
            else:
                cells.append(f"{min(found):.4g} to {max(found):.4g} ({len(found)} samples)")
        lines.append(f"| {row['about']} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {row.get('unit', '')} | {source_text(row, values, got)} |")

    own, own_values = read_rows("sirdll.toml", run_dir)
    if line_dir:
        line_own, line_own_values = read_rows("vcdl.toml", line_dir)
        own += line_own
        own_values |= line_own_values
    if own:
        lines += ["", "Rows of the project's own configurations, in the same run (crossings reached with `at`).", "",
                  "| Row | Limit | Where: figure | Unit | Source |", "|---|---|---|---|---|"]
    for row in own:
        got = measured(values | own_values, row)
        where = ", ".join(f"{CROSSINGS.get(place, place)}: {found[0]:.4g}" if len(found) == 1
                          else f"{CROSSINGS.get(place, place)}: {min(found):.4g} to {max(found):.4g}"
                          for place, found in got.items()) or "-"
        lines.append(f"| {row['about']} | {limit_text(row)} | {where} | {row.get('unit', '')} | "
                     f"{source_text(row, values | own_values, got)} |")
    return "\n".join(lines)


def main(run_dir, run_name, line_dir=None):
    result = table(run_dir, run_name, line_dir)
    texts = {target: target.read_text() for target in TARGETS}
    for target, text in texts.items():
        if BEGIN not in text or END not in text:
            raise SystemExit(f"{target.name} has no results markers")
    for target, text in texts.items():
        target.write_text(re.sub(re.escape(BEGIN) + ".*?" + re.escape(END),
                                 lambda _: f"{BEGIN}\n{result}\n{END}", text, flags=re.S))


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: results_table.py SIRDLL_SPEC_DIR RUN_NAME [VCDL_SPEC_DIR]")
    main(*sys.argv[1:])
