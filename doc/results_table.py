#!/usr/bin/env python3
import argparse
import csv
import itertools
import math
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TARGETS = (ROOT / "README.md", ROOT / "doc" / "datasheet.md")
BEGIN = "<!-- results table: written by doc/results_table.py; do not edit by hand -->"
END = "<!-- end of results table -->"
COLUMNS = ("tt", "ss_hot", "ff_cold")
MISSING = "not measured"


# Benches that hold the drawn line, which they simulate as extracted
LINE_BENCHES = {"loop", "tuning", "duty", "line", "kick"}


# Crossings that signoff reaches from a corner with `at`
CROSSINGS = {"ss_hot temp=-40 vdd=1.71": "ss_cold", "ff_cold temp=125 vdd=1.71": "ff_hot"}


# RUN FOLDER
def number(text, what):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SystemExit(f"{what}: {text!r} is not a finite number")
    return value


def read_values(run_dir):
    path = Path(run_dir) / "values.csv"
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    values = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise SystemExit(f"{path} has no row, where and value columns")
        for line in reader:
            if line["value"] != "":
                value = number(line["value"], f"{path}, row {line['row']} at {line['where']}")
                values.setdefault(line["row"], []).append((line["where"], value, line.get("netlist") or ""))
    return values


def printed(text, quantity, what):
    """Every value that a log prints as 'quantity = number', as signoff reads it. ngspice's failed
    measure and nan are no value, and anything else that is not a number fails."""
    found = []
    for line in text.splitlines():
        match = re.match(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)", line)
        if match and match[1].lower() == quantity.lower():
            word = re.sub(r",-?0\.0*e\+00$", "", match[2])
            if word.lower() not in ("failed", "nan", "-nan"):
                found.append(number(word, what))
    return found


def from_logs(run_dir, row, place):
    """The row's figure as its bench printed it at one place. signoff writes no line of values.csv
    for a row that some run left without a value, so the runs that did print one are read here."""
    bench, _, quantity = row.get("figure", "").partition(".")
    if not quantity:
        return []
    folder = Path(run_dir) / bench / re.sub(r"[^\w.+-]", "_", place)
    if row.get("samples"):
        if row.get("statistic", "worst") != "worst":
            return []
        folders = sorted(folder.parent.glob(folder.name + "_sample_*"))
    else:
        folders = [folder]
    found = []
    for one in folders:
        for log in ("command.log", "run.log", "post.log"):
            if (one / log).is_file():
                found += printed((one / log).read_text(errors="replace"), quantity, f"{one / log}, {quantity}")
    return list(dict.fromkeys(found))


# ROWS
def places(row, corners):
    """Where signoff runs a row: each of its corners, crossed with its conditions, in signoff's words."""
    names = row.get("corners") or (corners[:1] if row.get("samples") else corners)
    at = {name.lower(): value if isinstance(value, list) else [value] for name, value in sorted(row.get("at", {}).items())}
    return [" ".join([name, *(f"{key}={value}" for key, value in zip(at, values))])
            for name in names for values in itertools.product(*at.values())]


def measured(row, corners, values, run_dir):
    """{place: values} at each place of the row, an empty list where it printed none, and the netlists."""
    got, netlists = {place: [] for place in places(row, corners)}, set()
    for where, value, netlist in values.get(row["name"], []):
        got.setdefault(re.split(r",| sample ", where)[0], []).append(value)
        netlists.add(netlist)
    for place in got:
        got[place] = got[place] or from_logs(run_dir, row, place)
    return got, netlists - {""}


def read_config(signoff_dir, config):
    with open(Path(signoff_dir) / config, "rb") as f:
        settings = tomllib.load(f)
    return settings.get("corner", []), settings.get("spec", [])


def read_rows(signoff_dir, config, run_dir, values):
    """Rows of one configuration, each with its figures and netlists from the run."""
    corners, limit_rows = read_config(signoff_dir, config.replace(".toml", ".limits.toml"))
    _, own_rows = read_config(signoff_dir, config)
    if not corners:
        raise SystemExit(f"{config} and its limits name no corner")
    typical = sorted(corners, key=lambda corner: corner.get("process") != "tt")
    names = [corner["name"] for corner in typical]
    measure = [(row, *measured(row, names, values, run_dir)) for row in limit_rows + own_rows]
    return measure[:len(limit_rows)], measure[len(limit_rows):]


# TEXT
def limit_text(row):
    limit = " to ".join(str(row[k]) for k in ("min", "max") if k in row)
    if "min" in row and "max" not in row:
        limit = f"at least {row['min']}"
    elif "max" in row and "min" not in row:
        limit = f"at most {row['max']}"
    if row.get("stretch"):
        limit += " (stretch)"
    return limit


def value_text(row, found):
    if not found:
        return MISSING
    if len(found) == 1:
        return f"{found[0]:.4g}"
    count = f"{len(found)} samples" if row.get("samples") else f"{len(found)} values"
    return f"{min(found):.4g} to {max(found):.4g} ({count})"


def source_text(row, netlists):
    bench, _, quantity = row.get("figure", "").partition(".")
    if bench in LINE_BENCHES and (row["name"] == "model_agreement" or quantity.startswith("model_")):
        return "model against transistors, extracted line"
    if bench in ("model", "rates"):
        return "model fitted on the extracted line"
    if bench == "dummy":
        return "pump step decks on the schematic pumps, at the committed fit's lock point"
    if bench == "logic":
        return "logic bench around the model"
    if bench == "flow":
        return "routed controller, OpenROAD on sky130hd"
    if bench == "line":
        return "extracted line"
    if bench in LINE_BENCHES:
        return "extracted line, other blocks schematic"
    return ", ".join(sorted(netlists)) or "schematic"


def table(run_dir, run_name, line_dir=None, signoff_dir=ROOT / "signoff"):
    rows, own = read_rows(signoff_dir, "sirdll.toml", run_dir, read_values(run_dir))
    if line_dir:
        line_rows, line_own = read_rows(signoff_dir, "vcdl.toml", line_dir, read_values(line_dir))
        rows += line_rows
        own += line_own

    lines = [f"Figures of {run_name}. Where a row's bench printed no figure at a corner, the cell reads "
             f"\"{MISSING}\", and a blank cell is a corner at which the row is not run.",
             "",
             "| Row | Limit | " + " | ".join(COLUMNS) + " | Unit | Source |",
             "|---|---|---|---|---|---|---|"]
    for row, got, netlists in rows:
        cells = [value_text(row, got[corner]) if corner in got else "" for corner in COLUMNS]
        lines.append(f"| {row['about']} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {row.get('unit', '')} | {source_text(row, netlists)} |")

    if own:
        lines += ["", "Rows of the project's own configurations, in the same run (crossings reached with `at`).", "",
                  "| Row | Limit | Where: figure | Unit | Source |", "|---|---|---|---|---|"]
    for row, got, netlists in own:
        where = ", ".join(f"{CROSSINGS.get(place, place)}: {value_text(row, found)}" for place, found in got.items())
        lines.append(f"| {row['about']} | {limit_text(row)} | {where} | {row.get('unit', '')} | "
                     f"{source_text(row, netlists)} |")
    return "\n".join(lines)


def write(result):
    texts = {target: target.read_text() for target in TARGETS}
    for target, text in texts.items():
        if BEGIN not in text or END not in text:
            raise SystemExit(f"{target.name} has no results markers")
    for target, text in texts.items():
        target.write_text(re.sub(re.escape(BEGIN) + ".*?" + re.escape(END),
                                 lambda _: f"{BEGIN}\n{result}\n{END}", text, flags=re.S))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Write the results tables of README.md and doc/datasheet.md "
                                                 "from a sign-off run.")
    parser.add_argument("run_dir", help="spec folder of the sirdll run (build/signoff/sirdll/spec)")
    parser.add_argument("run_name", help="words for the run, after 'Figures of'")
    parser.add_argument("line_dir", nargs="?", help="spec folder of the vcdl run (build/signoff/vcdl/spec)")
    parser.add_argument("--print", action="store_true", help="print the table and leave the documents alone")
    args = parser.parse_args()
    result = table(args.run_dir, args.run_name, args.line_dir)
    if args.print:
        print(result)
    else:
        write(result)
