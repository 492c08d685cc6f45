#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tables.py    datasheet tables from a sign-off run's values
# ----------------------------------------------------------------------------

import argparse
import csv
import fnmatch
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
LIMITS   = Path("signoff/lane.limits.toml")
HEADER   = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "layout", "configured")
UNITS    = {"us": "µs"}

# Each part is written between its own markers, so that a section of the
# datasheet can include it with :start-after: and :end-before:.
PARTS = (
    ("rows",     "*",            "Rows of the specification"),
    ("dfe_loop", "dfe_loop.*",   "Rows of the feedback-path bench"),
    ("latency",  "*.latency_ui", "Latency rows"),
    ("flow",     "flow.*",       "Rows of the logic flow"),
)


class TableError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Rows and limits
# ----------------------------------------------------------------------------

@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    minimum: float
    maximum: float
    stretch: bool
    corners: list
    values: dict = field(default_factory=dict)

    def margin(self, value):
        return min([sign * (value - bar) for sign, bar in ((1, self.minimum), (-1, self.maximum)) if bar is not None],
                   default=0)

    def worst(self, values):
        return min(values, key=self.margin)

    @property
    def measured(self):
        return [value for corner in self.corners for value in self.values.get(corner, [])]

    @property
    def label(self):
        text = re.sub(r"\s*\([^()]*\)$", "", self.about or self.name)
        return f"{text} ({UNITS.get(self.unit, self.unit)})" if self.unit else text

    @property
    def source(self):
        found = re.search(r"\(([^()]*)\)$", self.about)
        return found[1] if found else ""

    @property
    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            text = f"{number(self.minimum)} to {number(self.maximum)}"
        elif self.minimum is not None:
            text = f"≥ {number(self.minimum)}"
        elif self.maximum is not None:
            text = f"≤ {number(self.maximum)}"
        else:
            text = "none"
        return f"{text}, stretch" if self.stretch else text

    @property
    def status(self):
        values = self.measured
        if not values:
            return "not run"
        if self.minimum is None and self.maximum is None:
            word = "printed"
        else:
            word = "met" if self.margin(self.worst(values)) >= 0 else "missed"
        lacking = [corner for corner in self.corners if corner not in self.values]
        return f"{word}, not run at {', '.join(lacking)}" if lacking else word

    def cell(self, corner):
        if corner not in self.corners:
            return "·"
        if corner not in self.values:
            return "–"
        return number(self.worst(self.values[corner]))


def number(value):
    text = f"{value:.4g}"
    if "e+" in text:
        text = f"{value:,.0f}"
    return text


def read_limits(path):
    try:
        with open(path, "rb") as stream:
            limits = tomllib.load(stream)
    except FileNotFoundError:
        raise TableError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: not TOML ({error})") from None
    corners = [entry.get("name") for entry in limits.get("corner", [])]
    if not corners or not limits.get("spec"):
        raise TableError(f"{path}: needs [[corner]] and [[spec]] entries")
    rows = {}
    for entry in limits["spec"]:
        name = entry.get("name", "")
        if not name or name in rows:
            raise TableError(f"{path}: a [[spec]] row has no name, or a name used twice ({name!r})")
        rows[name] = Row(name, entry.get("figure", ""), entry.get("about", ""), entry.get("unit", ""),
                         entry.get("min"), entry.get("max"), entry.get("stretch", False),
                         list(entry.get("corners") or corners))
    return corners, rows


# ----------------------------------------------------------------------------
# Values of a run
# ----------------------------------------------------------------------------

def read_values(path, rows):
    """Adds each line of a values.csv to its row, by the corner that its where begins with."""
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            lines = list(csv.reader(stream))
    except FileNotFoundError:
        raise TableError(f"{path}: no such file; signoff run writes it as build/signoff/NAME/spec/values.csv") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise TableError(f"{path}: not a readable csv ({error})") from None
    if not lines or lines[0] != HEADER:
        found = ",".join(lines[0]) if lines else "nothing"
        raise TableError(f"{path}: the header reads {found!r}, and a values.csv begins {','.join(HEADER)}")
    if len(lines) < 2:
        raise TableError(f"{path}: holds no values")

    for index, line in enumerate(lines[1:], start=2):
        where = f"{path}, line {index}"
        if len(line) != len(HEADER):
            raise TableError(f"{where}: {len(line)} fields where {len(HEADER)} are needed")
        name, place, text, unit, netlist = line
        if name not in rows:
            raise TableError(f"{where}: row {name!r} is not in the limits")
        row = rows[name]
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{where}: value {text!r} of row {name} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{where}: value {text!r} of row {name} is not finite")
        if unit != row.unit:
            raise TableError(f"{where}: row {name} is in {unit!r}, and the limits give {row.unit!r}")
        if netlist not in NETLISTS:
            raise TableError(f"{where}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        corner = place.split(" ", 1)[0].rstrip(",")
        if corner not in row.corners:
            raise TableError(f"{where}: row {name} has a value at {place!r}, and the limits hold it at {', '.join(row.corners)}")
        row.values.setdefault(corner, []).append(value)
    return rows


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def table(title, rows, corners):
    columns = [corner for corner in corners if any(corner in row.corners for row in rows)]
    widths = " ".join(map(str, [36, 12, *[9] * len(columns), 12, 12]))
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {widths}", ""]
    cells = [["Row", "Source", *columns, "Limit", "Status"]]
    cells += [[row.label, row.source, *[row.cell(corner) for corner in columns], row.limit, row.status] for row in rows]
    for line in cells:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {text}".rstrip() for text in line[1:]]
    return lines


def summary(rows):
    binding = [row for row in rows if not row.stretch]
    counts = {word: [row.name for row in binding if row.status.startswith(word)] for word in ("met", "missed", "not run")}
    text = (f"Of the {len(binding)} binding rows the run met {len(counts['met'])}, missed {len(counts['missed'])} "
            f"and did not run {len(counts['not run'])}.")
    if counts["missed"]:
        text += f" Missed: {', '.join(counts['missed'])}."
    if counts["not run"]:
        text += f" Not run: {', '.join(counts['not run'])}."
    stretch = [row for row in rows if row.stretch]
    unmet = [row.name for row in stretch if row.status.split(",")[0] in ("missed", "not run")]
    text += f" The {len(stretch)} stretch rows gate nothing."
    if unmet:
        text += f" Stretch rows missed or not run: {', '.join(unmet)}."
    return text


def render(values, run, limits=LIMITS):
    corners, rows = read_limits(limits)
    read_values(values, rows)
    lines = [f".. Generated by doc/tables.py from {values} ({run}) against {limits}; run it again, never edit this file.", ""]
    for name, pattern, caption in PARTS:
        chosen = [row for row in rows.values() if fnmatch.fnmatchcase(row.figure, pattern)]
        if not chosen:
            raise TableError(f"{limits}: no row has a figure like {pattern} for the part {name}")
        lines += [f".. table {name} begins", ""]
        lines += table(f"{caption}, {run}", chosen, corners)
        if name == "rows":
            lines += ["", summary(chosen)]
        lines += ["", f".. table {name} ends", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet tables from the values.csv of a sign-off run.")
    parser.add_argument("values", type=Path, help="values.csv of the run (build/signoff/lane/spec/values.csv)")
    parser.add_argument("--run", required=True, help="the run that wrote it, named in every table's title")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="the rows and their limits")
    parser.add_argument("-o", "--output", type=Path, required=True, help="rst file to write")
    args = parser.parse_args(argv)

    if not args.run.strip():
        parser.error("--run names the run, and may not be empty")
    try:
        text = render(args.values, args.run.strip(), args.limits)
    except TableError as error:
        print(f"tables.py: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
