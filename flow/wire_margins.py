#!/usr/bin/env python3
import argparse
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

CAUSES_MARK = ".. causes: written by hand below this line; flow/wire_margins.py keeps it"
CAUSES_EMPTY = "Not written yet.\n"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class MarginError(ValueError):
    pass


class Row:
    def __init__(self, entry, corners):
        self.name = entry["name"]
        self.figure = entry["figure"]
        self.low = entry.get("min")
        self.high = entry.get("max")
        self.unit = entry.get("unit", "")
        self.stretch = bool(entry.get("stretch", False))
        self.corners = list(entry.get("corners", corners))
        for bound in (self.low, self.high):
            if bound is not None and not isinstance(bound, (int, float)):
                raise MarginError(f"row {self.name}: limit {bound!r} is not a number")

    def margin(self, value):
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins) if margins else None

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{number(self.low)} to {number(self.high)}{unit}"
        if self.high is not None:
            return f"≤ {number(self.high)}{unit}"
        if self.low is not None:
            return f"≥ {number(self.low)}{unit}"
        return "reported"


def number(value):
    if value is None:
        return ""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    if text in ("-0", ""):
        text = "0"
    return text.replace("-", "−")


def signed(value):
    if value is None:
        return ""
    text = number(value)
    return text if text.startswith("−") or text == "0" else "+" + text


# configuration and its includes

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MarginError(f"{path}: {error}") from None


def read_rows(config, root):
    # the specification's rows (the included limits) ahead of the project's own
    own = read_toml(config)
    includes = own.get("include", [])
    documents = [read_toml(Path(root) / include) for include in ([includes] if isinstance(includes, str) else includes)]
    documents.append(own)
    corners = [corner["name"] for document in documents for corner in document.get("corner", [])]
    if not corners:
        raise MarginError(f"{config}: no corners")
    try:
        rows = [Row(entry, corners) for document in documents for entry in document.get("spec", [])]
    except KeyError as error:
        raise MarginError(f"{config}: a row without {error}") from None
    if not rows:
        raise MarginError(f"{config}: no rows")
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise MarginError(f"{config}: a row is named twice")
    return rows, corners


# one sign-off run: report.json and spec/values.csv beside it

class Run:
    def __init__(self, report_path):
        self.path = Path(report_path)
        try:
            report = json.loads(self.path.read_text())
            items = report["checks"]["spec"]["items"]
            self.verdict = report["verdict"]
            self.figures = report["figures"]
            self.items = {item["name"]: (item["status"], item["text"]) for item in items}
        except OSError as error:
            raise MarginError(f"{self.path}: {error}") from None
        except ValueError as error:
            raise MarginError(f"{self.path}: garbled report: {error}") from None
        except (KeyError, TypeError) as error:
            raise MarginError(f"{self.path}: garbled report, no {error} where expected") from None
        self.notes = report["checks"]["spec"].get("notes", [])
        self.rows = []
        self.values = self.read_values(self.path.parent / "spec" / "values.csv")

    def read_values(self, path):
        values = {}
        self.units = {}
        try:
            with open(path, newline="") as handle:
                reader = csv.reader(handle)
                header = next(reader, None)
                if header != VALUES_HEADER:
                    raise MarginError(f"{path}: header {','.join(VALUES_HEADER)} expected")
                for line, fields in enumerate(reader, 2):
                    if len(fields) != len(VALUES_HEADER):
                        raise MarginError(f"{path}: line {line} has {len(fields)} fields")
                    row, where, text, unit = fields[:4]
                    try:
                        value = float(text)
                    except ValueError:
                        raise MarginError(f"{path}: line {line}: {text!r} is not a number") from None
                    if not math.isfinite(value):
                        raise MarginError(f"{path}: line {line}: {text!r} is not finite")
                    if (row, where) in values:
                        raise MarginError(f"{path}: line {line}: {row} at {where} given twice")
                    values[(row, where)] = value
                    self.units[row] = unit
        except OSError as error:
            raise MarginError(f"{path}: {error}") from None
        return values

    # the figure of a row at a corner, or None with the report's reason
    def figure(self, row, corner):
        value = self.values.get((row.name, corner))
        if value is not None:
            return value, ""
        if row.stretch:
            reasons = [note.split(": ", 1)[-1] for note in self.notes if f"stretch row {row.name}," in note]
            # a stretch row has no item, so a bench that failed speaks through its binding rows
            bench = row.figure.split(".")[0]
            reasons += [f"{other.name}: {self.items[other.name][1]}" for other in self.rows
                        if not other.stretch and other.figure.split(".")[0] == bench
                        and self.items.get(other.name, ("", ""))[0] in ("fail", "error")]
            if not reasons:
                raise MarginError(f"{self.path}: stretch row {row.name} has no figure at {corner} and no note")
            return None, reasons[0]
        if row.name not in self.items:
            raise MarginError(f"{self.path}: row {row.name} is missing")
        status, text = self.items[row.name]
        # "error": a run of the row gave no value, so the report keeps none of its corners
        if status not in ("fail", "error"):
            raise MarginError(f"{self.path}: row {row.name} has no figure at {corner}, though its status is {status}")
        return None, text

    # values.csv must belong to report.json: the report's figure of a row is one of its corners'
    def check_rows(self, rows):
        self.rows = rows
        known = {row.name: row for row in rows}
        for row in rows:
            if not row.stretch and row.name not in self.items:
                raise MarginError(f"{self.path}: row {row.name} is missing")
        for name, _ in self.values:
            if name not in known:
                raise MarginError(f"{self.path}: figure of {name}, which is no row of the configuration")
        for name, unit in self.units.items():
            row = known[name]
            if unit != row.unit:
                raise MarginError(f"{self.path}: {name} in {unit!r}, not in the row's {row.unit!r}")
            values = [value for (other, _), value in self.values.items() if other == name]
            key = f"spec.{name}"
            if key not in self.figures:
                if row.stretch:
                    continue
                raise MarginError(f"{self.path}: values.csv gives {name}, the report no figure of it")
            reported = self.figures[key]
            if not isinstance(reported, (int, float)) or \
                    not any(math.isclose(reported, value, rel_tol=1e-9, abs_tol=1e-12) for value in values):
                raise MarginError(f"{self.path}: the report's {name} of {reported!r} is none of values.csv's "
                                  f"{', '.join(number(value) for value in values)}")


# the document

def table_rows(rows, corners, base, doubled):
    lines, failing, unmeasured = [], [], []
    for row in rows:
        for corner in [corner for corner in corners if corner in row.corners]:
            value1, reason1 = base.figure(row, corner)
            value2, reason2 = doubled.figure(row, corner)
            if value1 is None and value2 is None:
                unmeasured.append((row, corner, reason2 or reason1))
                continue
            margin1 = row.margin(value1) if value1 is not None else None
            margin2 = row.margin(value2) if value2 is not None else None
            change = margin2 - margin1 if margin1 is not None and margin2 is not None else None
            lines.append((row, corner, value1, margin1, value2, margin2, change))
            if not row.stretch and (value2 is None or (margin2 is not None and margin2 < 0)):
                failing.append((row, corner, value1, margin1, value2, reason2))
    return lines, failing, unmeasured


def list_table(header, body, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header] + body:
        for index, cell in enumerate(cells):
            text.append(f"   {'*' if index == 0 else ' '} - {cell}")
    return "\n".join(text) + "\n"


def row_label(row):
    return f"``{row.name}``" + (" (stretch)" if row.stretch else "")


def kept_causes(previous):
    if previous is None or not Path(previous).exists():
        return CAUSES_EMPTY
    text = Path(previous).read_text()
    if CAUSES_MARK not in text:
        raise MarginError(f"{previous}: no line '{CAUSES_MARK}', so the causes written there would be lost")
    kept = text.split(CAUSES_MARK, 1)[1].lstrip("\n")
    return kept or CAUSES_EMPTY


def render(rows, corners, base, doubled, runs, causes):
    lines, failing, unmeasured = table_rows(rows, corners, base, doubled)
    out = [".. generated by flow/wire_margins.py (make wire-margins); edit only the causes at the end",
           f".. wire 1: {runs[0][1]} of revision {runs[0][0]}",
           f".. wire 2: {runs[1][1]} of revision {runs[1][0]}",
           "",
           "Wire-load margins",
           "=================",
           "",
           "Nothing analog is drawn on this PDK, so this report stands in for layout. Every wire load of the IP "
           "and of the benches is written as a value times ``cfac*wire``, and the sign-off is run twice: at "
           "``wire=1``, as in CI, and with every wire load doubled (``signoff run ... -D wire=2``, every bench "
           "of every corner, the transistor loop included). The margin is the distance from the figure to the "
           "nearer limit, positive where the row is met, in the row's unit. The change is the margin at "
           "wire 2 less that at wire 1. Figures come from the same benches as in the sign-off, so each is as "
           "much model, schematic or transistors as its row says.",
           "",
           f"The wire-1 run is ``{runs[0][1]}`` (revision {runs[0][0]}, verdict {base.verdict}), and the "
           f"wire-2 run is ``{runs[1][1]}`` (revision {runs[1][0]}, verdict {doubled.verdict}).",
           "",
           "Margins",
           "-------",
           ""]
    body = []
    for row, corner, value1, margin1, value2, margin2, change in lines:
        body.append([row_label(row), corner, row.limit_text(), number(value1) if value1 is not None else "no figure",
                     signed(margin1), number(value2) if value2 is not None else "no figure", signed(margin2),
                     signed(change)])
    out.append(list_table(["Row", "Corner", "Limit", "Wire 1", "Margin", "Wire 2", "Margin", "Change"],
                          body, [22, 9, 13, 10, 10, 10, 10, 10]))
    out += ["Rows that fail at wire 2", "------------------------", ""]
    if failing:
        body = []
        for row, corner, value1, margin1, value2, reason in failing:
            before = "no figure" if value1 is None else number(value1) + (", missed" if margin1 < 0 else "")
            body.append([row_label(row), corner, row.limit_text(), before,
                         number(value2) if value2 is not None else f"no figure ({reason})"])
        out.append(list_table(["Row", "Corner", "Limit", "Wire 1", "Wire 2"], body, [22, 10, 13, 15, 40]))
    else:
        out.append("Every binding row is met at wire 2.\n")
    if unmeasured:
        out += ["Rows without a figure", "---------------------", "",
                "These rows have no figure in either run, so they have no margin here.", ""]
        grouped = {}
        for row, corner, reason in unmeasured:
            grouped.setdefault((row_label(row), reason), []).append(corner)
        body = [[label, ", ".join(where), reason] for (label, reason), where in grouped.items()]
        out.append(list_table(["Row", "Corners", "Report"], body, [30, 20, 50]))
    out += ["Causes", "------", "", CAUSES_MARK, "", causes.rstrip("\n") + "\n"]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wire_margins.py")
    parser.add_argument("--config", required=True)
    parser.add_argument("--root", default=".")
    parser.add_argument("--base", required=True, help="report.json of the run at wire=1")
    parser.add_argument("--base-revision", required=True)
    parser.add_argument("--doubled", required=True, help="report.json of the run at wire=2")
    parser.add_argument("--doubled-revision", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        rows, corners = read_rows(arguments.config, arguments.root)
        base, doubled = Run(arguments.base), Run(arguments.doubled)
        for run in (base, doubled):
            run.check_rows(rows)
        causes = kept_causes(arguments.out)
        text = render(rows, corners, base, doubled,
                      [(arguments.base_revision, Path(arguments.base).parent),
                       (arguments.doubled_revision, Path(arguments.doubled).parent)], causes)
    except MarginError as error:
        print(f"wire_margins: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"wire_margins: {arguments.out} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
