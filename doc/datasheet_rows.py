"""Rows tables of the datasheet, from the run folders of one sign-off run.

    python3 doc/datasheet_rows.py RUN REVISION doc/datasheet_rows.rst

RUN is the folder of a whole sign-off run (build/signoff/kiel_strobe), whose
spec/BENCH/CORNER/command.log files hold the benches' figures as "name = value"
lines. The rows, limits and corners come from signoff/kiel_strobe.limits.toml
and signoff/kiel_strobe.toml. A row whose figure is missing at one of its
corners stops the script: a table with a hole is never written.
"""
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ff_cold"]

# where a row's figure comes from, beside the bench that makes it
SOURCES = {
    "line": "schematic, bench ``line``",
    "model": "model, on the committed segment tables",
    "loop": "transistors, bench ``loop``",
    "mismatch": "schematic, bench ``mismatch`` (segment bench, 8 seeds)",
    "supply": "schematic, bench ``supply``",
    "glitch": "schematic, bench ``glitch``",
    "logic": "logic bench, RTL in Icarus against the model's plant tables",
    "flow": "routed logic, bench ``flow``",
}
# at ff_cold the loop runs in the two-run form: the agreement comes from the
# settling run and every other row of bench loop from the reference run
SETTLING_RUN_ROWS = {"model_agreement"}


def rows():
    """The rows of the locked limits file (the specification's) and of the project's own file."""
    found = []
    for name in ("kiel_strobe.limits.toml", "kiel_strobe.toml"):
        with open(ROOT / "signoff" / name, "rb") as handle:
            found.append(tomllib.load(handle).get("spec", []))
    locked, own = found
    if not locked:
        raise SystemExit("datasheet_rows: no [[spec]] rows in the limits file")
    return locked, own


def figures(run, bench, corner):
    """Every "name = value" line of one bench's command log at one corner."""
    for folder in (Path(run) / "spec" / bench / corner, Path(run) / "spec" / bench):
        log = folder / "command.log"
        if log.is_file():
            values = {}
            for line in log.read_text().splitlines():
                match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
                if match:
                    values[match.group(1)] = match.group(2)
            return values
    raise SystemExit(f"datasheet_rows: no command.log of bench {bench} at {corner} in {run}")


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise SystemExit(f"datasheet_rows: {where}: {text!r} is not a number")


def limit_text(spec):
    unit = spec.get("unit", "")
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        if low == -high:
            return f"±{high:g} {unit}".strip()
        return f"{low:g} to {high:g} {unit}".strip()
    if high is not None:
        return f"≤ {high:g} {unit}".strip()
    if low is not None:
        return f"≥ {low:g} {unit}".strip()
    return "reported"


def margin(spec, value):
    """Distance to the nearer bar, negative where the row is missed; None for a reported row."""
    low, high = spec.get("min"), spec.get("max")
    gaps = []
    if low is not None:
        gaps.append(value - low)
    if high is not None:
        gaps.append(high - value)
    return min(gaps) if gaps else None


def places(text):
    return len(text.split(".")[1]) if "." in text else 0


def cell(spec, text):
    value = number(text, spec["name"])
    gap = margin(spec, value)
    shown = text.replace("-", "−")
    if gap is None:
        # a reported row carries no bar, so it shows its figure with its unit
        return f"{value:.3f} {spec.get('unit', '')}".strip(), True
    digits = places(text)
    gap_text = f"{gap:.{digits}f}".replace("-", "−")
    return f"{shown}, {gap_text}", gap >= 0


def table(run, specs, title, out):
    out.append(f".. list-table:: {title}")
    out.append("   :header-rows: 1")
    out.append("   :widths: 20 11 15 15 15 24")
    out.append("")
    for head in ("Row", "Limit", "tt, margin", "ss_hot, margin", "ff_cold, margin", "Source"):
        out.append(f"   {'*' if head == 'Row' else ' '} - {head}")
    for spec in specs:
        bench, key = spec["figure"].split(".", 1)
        corners = spec.get("corners", CORNERS)
        cells, met = [], True
        for corner in CORNERS:
            if corner not in corners:
                cells.append("")
                continue
            values = figures(run, bench, corner)
            if key not in values:
                raise SystemExit(f"datasheet_rows: no {key} of bench {bench} at {corner}")
            text, ok = cell(spec, values[key])
            cells.append(text)
            met = met and ok
        name = f"``{spec['name']}``" + (" (stretch)" if spec.get("stretch") else "")
        source = SOURCES.get(bench, f"bench ``{bench}``")
        if bench == "loop" and "ff_cold" in corners:
            part = "settling run" if spec["name"] in SETTLING_RUN_ROWS else "reference run"
            source += f", at ff_cold in the {part}"
        if not met:
            source += ", not met"
        out.append(f"   * - {name}")
        out.append(f"     - {limit_text(spec)}")
        for text in cells:
            out.append(f"     - {text}" if text else "     -")
        out.append(f"     - {source}")
    out.append("")


def main(run, revision, target):
    locked, own = rows()
    out = [
        f".. Written by doc/datasheet_rows.py from the run folders of the clean-clone CI run of {revision}; do not edit.",
        "",
    ]
    table(run, locked, "Rows of the specification", out)
    out.append("The design also holds rows of its own.")
    out.append("")
    table(run, own, "Rows of the design", out)
    Path(target).write_text("\n".join(out))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
