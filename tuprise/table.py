"""The datasheet's results table, from the configuration's rows and a sign-off run's values.csv and report.json."""

import argparse
import collections
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")


def number(value):
    size = abs(value)
    if size == 0:
        return "0"
    if size < 10:
        return f"{value:.3g}"
    return f"{value:.1f}" if size < 1000 else f"{value:.0f}"


def cell(values):
    if not values:
        return ""
    if len(values) > 2:
        return f"{number(min(values))} to {number(max(values))}"
    return ", ".join(number(value) for value in values)


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']} to {row['max']}{unit}"
    elif "min" in row:
        text = f"at least {row['min']}{unit}"
    else:
        text = f"at most {row['max']}{unit}"
    every = sorted(row.get("corners", [])) == sorted(CORNERS)
    if row.get("corners") and not every:
        text += ", " + " and ".join(row["corners"])
    if row.get("samples"):
        text += f", {row['samples']} samples" + (" a corner" if every else "")
    return text + (", stretch" if row.get("stretch") else "")


def read_rows(config):
    """Every [[spec]] row of a configuration and the files it includes, with the deck or command of its bench."""
    settings = tomllib.loads(Path(config).read_text())
    rows, benches = [], {}
    for included in [settings.get("include")] if settings.get("include") else []:
        more, more_benches = read_rows(included)
        rows += more
        benches |= more_benches
    for bench in settings.get("bench", []):
        benches[bench["name"]] = bench
    return rows + settings.get("spec", []), benches


def netlist(bench, root):
    """What a bench simulates: a deck that reaches the bang-bang block runs its extraction."""
    if bench is None:
        return "not built"
    if "command" in bench:
        return "model, and schematic with the bang-bang block extracted"
    deck = (root / bench["deck"]).read_text()
    return "schematic, bang-bang block extracted" if re.search(r"modulator\.sp|bangbang\.sp", deck) else "schematic"


def read_values(path):
    rows = collections.OrderedDict()
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if not row["value"]:
                raise ValueError(f"{path}: row {row['row']} at {row['where']} has no value")
            corner = row["where"].split()[0]
            rows.setdefault(row["row"], collections.defaultdict(list))[corner].append(float(row["value"]))
    return rows


def read_status(path, pending):
    """signoff's verdict on each row, from its items and, for stretch rows, its notes."""
    spec = json.loads(Path(path).read_text())["checks"]["spec"]
    words = {"pass": "met", "fail": "missed"}
    status = {item["name"]: words.get(item["status"], item["status"]) for item in spec["items"]}
    for name in status:
        if status[name] == "missed" and re.search(rf"(?m)^\S+:spec:{name}\s", pending):
            status[name] = "missed, open"
    for note in spec.get("notes", []):
        stretch = re.match(r"stretch row (\w+), (\w+)", note)
        if stretch:
            status[stretch[1]] = "stretch, " + stretch[2].replace("not", "not measured")
    return status


def table(config, spec, report, root, markdown=False):
    rows, benches = read_rows(config)
    values = read_values(Path(spec) / "values.csv")
    status = read_status(report, (root / "signoff" / "pending").read_text())
    cells = [["row", "limit", *CORNERS, "netlist, verdict"]]
    for row in rows:
        corners = values.get(row["name"], {})
        bench = benches.get(row["figure"].split(".")[0])
        cells.append([row["name"], limit(row), *[cell(corners.get(corner, [])) for corner in CORNERS],
                      f"{netlist(bench, root)}, {status.get(row['name'], 'not judged')}"])
    if markdown:
        lines = [f"| {' | '.join(line)} |" for line in cells]
        return "\n".join([lines[0], "|" + "---|" * len(cells[0]), *lines[1:]])
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for line in cells:
        lines.append(f"   * - {line[0]}")
        lines.extend(f"     - {entry}".rstrip() for entry in line[1:])
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="the configuration, such as signoff/tuprise.toml")
    parser.add_argument("run", help="the run's folder, such as build/signoff/tuprise")
    parser.add_argument("--markdown", action="store_true", help="a Markdown table, for the README")
    args = parser.parse_args(argv)
    run = Path(args.run)
    try:
        print(table(args.config, run / "spec", run / "report.json", Path(args.config).resolve().parent.parent,
                    args.markdown))
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"tuprise.table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
