# ---------------------------------------------------------------------------
# results.py  results tables from a sign-off run
# ---------------------------------------------------------------------------

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from moorgainstage.simcli import netlists  # noqa: E402

MARK_BEGIN = "<!-- results: written by doc/results.py, do not edit -->"
MARK_END = "<!-- end of results -->"
CONFIGS = ["moorgainstage", "ota", "cmfb", "caparray", "clkgen", "switches", "topplate"]

NETLIST = {
    "model": "model",
    "logic": "logic (Icarus)",
    "flow":  "routed trim_sar",
}
BLOCK = "extracted block"


def macro_netlist(config=ROOT / "signoff" / "moorgainstage.toml"):
    """How many of the macro's leaf blocks its rows simulate from their layouts."""
    drawn, schematic = netlists(config)
    return f"{len(drawn)} of {len(drawn) + len(schematic)} leaves extracted"

FIGURE = re.compile(r"^(?P<value>-?[0-9.]+(?:e[-+]?\d+)?) (?:(?P<unit>[^\s(]+) )?\((?P<limit>[^)]*)\) at (?P<where>[^;]+)")


class ReportError(ValueError):
    pass


def parse_item(text):
    """Worst figure with unit, limit and place from one row of the report."""
    match = FIGURE.match(text)
    if not match:
        raise ReportError(f"unreadable row text: {text!r}")
    value = float(match["value"])
    unit = match["unit"] or ""
    where = match["where"].replace("temp=", "at ").replace(", 3sigma of", ", 3 sigma of")
    return value, unit, match["limit"], where.strip()


def figure_text(value, unit):
    if value != 0 and (abs(value) < 0.01 or abs(value) >= 1000):
        number = f"{value:.3g}"
    else:
        number = f"{value:.4g}" if abs(value) < 10 else f"{value:.1f}"
    return f"{number} {unit}".strip()


def load_rows(config):
    """Rows of a configuration, its own and those of the file it includes."""
    data = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
    rows = []
    included = data.get("include")
    if included:
        for row in tomllib.loads((ROOT / included).read_text()).get("spec", []):
            rows.append((row, "specification"))
    for row in data.get("spec", []):
        rows.append((row, "project"))
    return rows


def table_rows(folder):
    """One entry per row, with its origin, figure, place, netlist and status."""
    entries = []
    macro = macro_netlist()
    for config in CONFIGS:
        report_path = folder / config / "report.json"
        if not report_path.is_file():
            raise ReportError(f"{report_path} is missing")
        report = json.loads(report_path.read_text())
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        for note in report["checks"]["spec"].get("notes", []):
            match = re.match(r"stretch row (\w+), (?:measured|met|missed)[^:]*: (.*)$", note)
            if match:
                items[match[1]] = {"name": match[1], "status": "pass", "text": match[2]}
            match = re.match(r"stretch row (\w+), not measured: (.*)$", note)
            if match:
                items[match[1]] = {"name": match[1], "status": "fail", "text": match[2],
                                   "pending": "not measured"}
        for row, origin in load_rows(config):
            item = items.get(row["name"])
            if item is None:
                raise ReportError(f"row {row['name']} is not in {report_path}")
            bench = row["figure"].split(".")[0]
            netlist = NETLIST.get(bench, macro if config == "moorgainstage" else BLOCK)
            if item["status"] == "pass":
                status = "reported" if row.get("stretch") else "met"
            elif "pending" in item:
                status = "missed, listed"
            else:
                status = "missed"
            if item["text"].startswith("there is no"):
                figure, limit, where = "not measured", "", ""
            elif re.match(r"\d+ of \d+ runs gave no value", item["text"]):
                figure, limit, where = "a run failed", "", item["text"].split(":")[1].split(",")[0].strip()
                status = "run failed"
            else:
                value, unit, limit, where = parse_item(item["text"])
                figure = figure_text(value, unit)
                if limit != "no limit":
                    limit = f"{limit} {unit}".strip()
                where = re.sub(r"(\w+)=(\S+)", r"\1 \2", where)
            if row.get("stretch") and not limit:
                limit = "reported"
            entries.append({"name": row["name"], "origin": "block" if config != "moorgainstage" else origin,
                            "limit": limit, "figure": figure, "where": where,
                            "netlist": netlist, "status": status})
    return entries


def markdown(entries, run):
    lines = [MARK_BEGIN, "", f"The figures below come from {run}.", "",
             "| Row | Kind | Limit | Worst figure | Where | Netlist | Status |",
             "|-----|------|-------|--------------|-------|---------|--------|"]
    for entry in entries:
        lines.append("| {name} | {origin} | {limit} | {figure} | {where} | {netlist} | {status} |".format(**entry))
    return "\n".join(lines + ["", MARK_END])


def rst(entries, run):
    lines = [".. written by doc/results.py from " + run + "; do not edit", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 16 10 18 14 18 14 10", "",
             "   * - Row", "     - Kind", "     - Limit", "     - Worst figure", "     - Where",
             "     - Netlist", "     - Status"]
    for entry in entries:
        lines.append(f"   * - {entry['name']}")
        for key in ("origin", "limit", "figure", "where", "netlist", "status"):
            lines.append(f"     - {entry[key] or '-'}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="results tables from a sign-off run")
    parser.add_argument("--run", required=True, help="words that name the run, for example 'the sign-off run of commit abc1234'")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    parser.add_argument("--rst", type=Path, default=ROOT / "doc" / "results.rst")
    args = parser.parse_args(argv)
    try:
        entries = table_rows(args.folder)
    except (ReportError, KeyError, json.JSONDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1

    readme = args.readme.read_text()
    if readme.count(MARK_BEGIN) != 1 or readme.count(MARK_END) != 1:
        print(f"results: {args.readme} needs one pair of result markers", file=sys.stderr)
        return 1
    head, rest = readme.split(MARK_BEGIN)
    _, tail = rest.split(MARK_END)
    args.readme.write_text(head + markdown(entries, args.run) + tail)
    args.rst.write_text(rst(entries, args.run))
    print(f"results: {len(entries)} rows written to {args.readme} and {args.rst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
