#!/usr/bin/env python3
"""Electrical characteristics table of the datasheet, from the figures of a signoff run."""
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- electrical characteristics: begin -->"
END = "<!-- electrical characteristics: end -->"
HEADER = ["row", "where", "value", "unit", "netlist"]
SOURCES = {"schematic": "schematic", "layout": "extracted layout", "model": "model",
           "configured": "printed by a command bench"}
TYPICAL = "tt"


class DatasheetError(Exception):
    pass


def load_config(path, root):
    """Spec rows of a signoff configuration and the files it includes, in their order."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read configuration {path}: {error}")
    rows = []
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += load_config(Path(root) / name, root)
    for spec in config.get("spec", []):
        if "name" not in spec or "about" not in spec:
            raise DatasheetError(f"{path}: a [[spec]] has no name or about")
        rows.append(spec)
    return rows


def read_values(path):
    """Rows of signoff's values.csv as a dict from row name to (where, value, unit, netlist)."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(HEADER)}")
    values, seen = {}, set()
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
        row, where, text, unit, netlist = (field.strip() for field in fields)
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value '{text}' is not a number")
        if not math.isfinite(value) or not row or not where:
            raise DatasheetError(f"{path}:{number}: no row, no place or a value that is not finite")
        if netlist not in SOURCES:
            raise DatasheetError(f"{path}:{number}: unknown netlist '{netlist}'")
        if (row, where) in seen:
            raise DatasheetError(f"{path}:{number}: {row} at {where} is given twice")
        seen.add((row, where))
        values.setdefault(row, []).append((where, value, unit, netlist))
    return values


def read_report(path):
    """Status of each spec row in report.json, with the stretch rows from the check's notes."""
    try:
        with open(path) as handle:
            spec = json.load(handle)["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = list(spec.get("notes", []))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"cannot read the spec check of {path}: {error!r}")
    for note in notes:
        if note.startswith("stretch row ") and ":" in note:
            head = note[len("stretch row "):].split(":", 1)[0]
            name, _, verdict = head.partition(", ")
            items[name] = {"status": "stretch", "verdict": verdict}
    return items


def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        raise DatasheetError(f"row {spec['name']} has no limit")
    return text + " (stretch)" if spec.get("stretch") else text


def split_where(where):
    corner, _, condition = where.partition(" ")
    return corner, condition


def conditions(entries):
    corners, extras, samples = [], [], 0
    for where, *_ in entries:
        corner, condition = split_where(where)
        if condition.startswith("sample"):
            samples += 1
        elif condition and condition not in extras:
            extras.append(condition)
        if corner not in corners:
            corners.append(corner)
    text = ", ".join(corners)
    if samples:
        text = f"{samples} mismatch samples at {text}"
    if extras:
        text += ", " + ", ".join(extras)
    return text


def spread(spec, entries):
    """Min, typical and max of one row: least and greatest over the runs, typical at tt."""
    values = [value for _, value, *_ in entries]
    sampled = any(split_where(where)[1].startswith("sample") for where, *_ in entries)
    typical = [value for where, value, *_ in entries
               if split_where(where)[0] == TYPICAL and not sampled]
    typ = typical[0] if len(typical) == 1 else None
    if len(values) > 1:
        return min(values), typ, max(values)
    if typ is not None:
        return None, typ, None
    if spec.get("max") is not None:
        return None, None, values[0]
    return values[0], None, None


def status_text(spec, item, entries):
    if item is None:
        raise DatasheetError(f"the report has no status for row {spec['name']}")
    if item["status"] == "stretch":
        verdict = item["verdict"].split(" on ")[0]
        return f"{verdict}, stretch"
    if item["status"] == "pass":
        if not entries:
            raise DatasheetError(f"row {spec['name']} passed with no figure")
        return "met"
    if item["status"] in ("fail", "error"):
        return "**not met**" if entries else "**not met**, no figure"
    raise DatasheetError(f"row {spec['name']} has an unknown status '{item['status']}'")


def table_rows(specs, values, report):
    unknown = set(values) - {spec["name"] for spec in specs}
    if unknown:
        raise DatasheetError(f"values of rows that the configuration lacks: {sorted(unknown)}")
    lines = []
    for spec in specs:
        entries = values.get(spec["name"], [])
        status = status_text(spec, report.get(spec["name"]), entries)
        unit = spec.get("unit", "")
        for where, _, given, _ in entries:
            if given != unit:
                raise DatasheetError(f"row {spec['name']} at {where} is in '{given}', not '{unit}'")
        about = spec["about"][0].upper() + spec["about"][1:]
        if entries:
            low, typ, high = (number(v) if v is not None else "" for v in spread(spec, entries))
            where = conditions(entries)
            source = ", ".join(sorted({SOURCES[netlist] for *_, netlist in entries}))
        else:
            low = typ = high = ""
            where, source = "no figure", ""
        lines.append(f"| {about} | {where} | {low} | {typ} | {high} | {unit} "
                     f"| {limit_text(spec)} | {status} | {source} |")
    return lines


def build_table(run_name, parts, root="."):
    """The table for one or more (configuration, run folder) pairs, caption first."""
    caption = (f"The table below is generated by tools/datasheet.py from spec/values.csv and "
               f"report.json of the {run_name}. Min and max are the least and greatest figure "
               f"over the corners or samples named, and typ is the figure at {TYPICAL}. A row "
               f"taken at one other corner shows its figure on the side of its limit.")
    lines = [caption, "",
             "| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Status | Source |",
             "|---|---|---|---|---|---|---|---|---|"]
    for config, folder in parts:
        specs = load_config(config, root)
        values = read_values(Path(folder) / "spec" / "values.csv")
        report = read_report(Path(folder) / "report.json")
        lines += table_rows(specs, values, report)
    return lines


def replace_between_markers(text, lines):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise DatasheetError("the document must hold each marker line exactly once")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    if not head.endswith("\n") or not tail.startswith("\n"):
        raise DatasheetError("the markers must stand on lines of their own")
    return head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail


def main(argv):
    if len(argv) < 4:
        print("usage: datasheet.py RUN_NAME DOCUMENT CONFIG=RUN_FOLDER...", file=sys.stderr)
        return 2
    run_name, document = argv[1], Path(argv[2])
    parts = []
    for pair in argv[3:]:
        config, separator, folder = pair.partition("=")
        if not separator or not config or not folder:
            print(f"datasheet.py: '{pair}' is not CONFIG=RUN_FOLDER", file=sys.stderr)
            return 2
        parts.append((config, folder))
    try:
        lines = build_table(run_name, parts)
        text = document.read_text()
        document.write_text(replace_between_markers(text, lines))
    except (DatasheetError, OSError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
