#!/usr/bin/env python3
import argparse
import csv
import datetime
import hashlib
import io
import json
import math
import os
import re
import sys
import tempfile
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
SPECTRUM_COLUMNS = ["bin", "frequency_hz", "power_dbfs"]
LEVEL_COLUMNS = ["x", "y", "residual"]
LEVELS = 9
LOOP_COLUMNS = ["frequency", "loop_db", "loop_phase"]
PHASES = {"sample": "sampling", "hold": "hold"}

MODEL_BENCHES = ("model", "model_sndr")
MODEL_SOURCE = "model, parameters from its block runs on the"
TIME_KEYS = ("time", "timestamp", "started", "finished", "date", "created")

# reads into the hold after a full-scale step that the model_transient bench prints, in ns, and
# the difference from the transistors within which the model is said to follow them
MODEL_READS_NS = (5, 8, 14)
MODEL_FOLLOWS_MV = 1.0

# clkgen figures that no row judges, printed beside the rows
CLOCK_EXTRAS = [
    ("f1_to_f2e_gap_ns", "F1 low to F2e high", "ns"),
    ("f2_to_f1e_gap_ns", "F2 low to F1e high", "ns"),
    ("slowest_edge_ps", "Slowest 10 to 90 % transition of any phase", "ps"),
    ("idd_ma", "Clock generator supply current with the gate loads", "mA"),
]

FIGURE_SIZE = (6.4, 4.0)
FIGURE_DPI = 100
PALETTE = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b", "#e377c2",
           "#17becf", "#bcbd22", "#7f7f7f"]


class InputError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def fail(path, message):
    raise InputError(f"{shown(path)}: {message}")


def number(value):
    return f"{value:.4g}"


# configuration

@dataclass
class Config:
    path: Path
    corners: list
    specs: list
    cells: list

    @property
    def corner_names(self):
        return [corner["name"] for corner in self.corners]

    @property
    def typical(self):
        for corner in self.corners:
            if corner.get("process") == "tt":
                return corner["name"]
        fail(self.path, "no corner has process tt")


def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        fail(path, "missing")
    except tomllib.TOMLDecodeError as error:
        fail(path, f"not valid TOML ({error})")


def read_config(path):
    config = read_toml(path)
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]

    corners, specs = [], []
    for include in includes:
        locked = read_toml(ROOT / include)
        corners += locked.get("corner", [])
        specs += [dict(spec, locked=True) for spec in locked.get("spec", [])]
    corners += config.get("corner", [])
    specs += [dict(spec, locked=False) for spec in config.get("spec", [])]

    if not corners:
        fail(path, "no [[corner]] in the file or its includes")
    for spec in specs:
        if "name" not in spec or "." not in spec.get("figure", ""):
            fail(path, f"a [[spec]] row lacks its name or a BENCH.NAME figure: {spec}")
        if "min" not in spec and "max" not in spec:
            fail(path, f"the row {spec['name']} has neither min nor max")
    return Config(Path(path), corners, specs, config.get("cell", []))


# run values

@dataclass
class Value:
    where: str
    corner: str
    value: float
    unit: str
    netlist: str


def read_values(path, corner_names, skip=()):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        fail(path, "missing")

    try:
        lines = list(csv.reader(io.StringIO(text), strict=True))
    except csv.Error as error:
        fail(path, f"not readable as CSV ({error})")
    if not lines or lines[0] != VALUE_COLUMNS:
        fail(path, f"line 1 must be {','.join(VALUE_COLUMNS)}")

    values = {}
    for line_number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUE_COLUMNS):
            fail(path, f"line {line_number} has {len(fields)} fields, not {len(VALUE_COLUMNS)}")
        row, where, text_value, unit, netlist = (cell.strip() for cell in fields)
        if row in skip:
            continue
        try:
            value = float(text_value)
        except ValueError:
            fail(path, f"line {line_number}: value {text_value!r} is not a number")
        if not math.isfinite(value):
            fail(path, f"line {line_number}: value {text_value!r} is not finite")
        corner = re.split(r"[,\s]", where, maxsplit=1)[0]
        if corner not in corner_names:
            fail(path, f"line {line_number}: {where!r} names no corner of the configuration")
        if not row or not netlist:
            fail(path, f"line {line_number} has an empty row or netlist field")
        values.setdefault(row, []).append(Value(where, corner, value, unit, netlist))
    return values


@dataclass
class Summary:
    least: float
    greatest: float
    typical: list
    margin: float
    worst: Value
    missing: list


def summarize(spec, entries, corner_names, typical):
    margins = []
    for entry in entries:
        if "max" in spec:
            margins.append((spec["max"] - entry.value, entry))
        if "min" in spec:
            margins.append((entry.value - spec["min"], entry))
    margin, worst = min(margins, key=lambda pair: pair[0])

    measured = {entry.corner for entry in entries}
    expected = spec.get("corners", corner_names)
    return Summary(
        least=min(entry.value for entry in entries),
        greatest=max(entry.value for entry in entries),
        typical=[entry.value for entry in entries if entry.corner == typical],
        margin=margin,
        worst=worst,
        missing=[corner for corner in expected if corner not in measured],
    )


def split_markdown(line):
    cells = re.split(r"(?<!\\)\|", line.strip())[1:-1]
    return [cell.strip().replace("\\|", "|") for cell in cells]


def read_statuses(path):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        fail(path, "missing")
    table = [line for line in lines if line.startswith("|")]
    if len(table) < 2:
        fail(path, "no table")
    header = split_markdown(table[0])
    if "Row" not in header or "Status" not in header:
        fail(path, f"the header {header} lacks Row or Status")

    statuses = {}
    for line in table[2:]:
        cells = split_markdown(line)
        if len(cells) != len(header):
            fail(path, f"a line has {len(cells)} cells, not {len(header)}: {line}")
        statuses[cells[header.index("Row")]] = cells[header.index("Status")]
    return statuses


def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        fail(path, "missing")
    except json.JSONDecodeError as error:
        fail(path, f"not valid JSON ({error})")
    if not isinstance(report, dict) or "checks" not in report:
        fail(path, "holds no checks")
    return report


def run_label(run, report, values_path):
    stamp = next((str(report[key]) for key in TIME_KEYS if report.get(key)), None)
    name = shown(run)
    words = (f"signoff {report.get('version', 'of unknown version')}, "
             f"verdict {report.get('verdict', 'unknown')}")
    if stamp:
        return f"the sign-off run in {name} ({words}), time stamp {stamp} in its report.json"
    seconds = Path(values_path).stat().st_mtime
    modified = datetime.datetime.fromtimestamp(seconds, datetime.timezone.utc)
    return (f"the sign-off run in {name} ({words}). Its report.json holds no time stamp, so the "
            f"run is dated by the modification time of its spec/values.csv, "
            f"{modified.strftime('%Y-%m-%d %H:%M')} UTC")


# source of each figure

def simulated_cells(path, cell_names):
    kinds = {}
    previous = ""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        fail(path, "missing")
    for line in lines:
        match = re.match(r"\.subckt\s+(\S+)", line, re.IGNORECASE)
        if match and match.group(1) in cell_names:
            extracted = re.match(rf"\*\s*{re.escape(match.group(1))},\s*extracted", previous)
            kinds[match.group(1)] = "extracted" if extracted else "schematic"
        if line.strip():
            previous = line.strip()
    if not kinds:
        fail(path, "lists none of the configured cells")
    return kinds


def bench_kinds(run, bench, cell_names):
    """each cell's kind, extracted or schematic, alike in every run of the bench"""
    folders = sorted(Path(run, "spec", bench).glob("*/"))
    if not folders:
        fail(Path(run, "spec", bench), "missing, but values.csv has figures of this bench")

    kinds = {}
    for folder in folders:
        for cell, kind in simulated_cells(folder / "cells.spice", cell_names).items():
            if kinds.setdefault(cell, kind) != kind:
                fail(folder / "cells.spice",
                     f"{cell} is {kind} here but {kinds[cell]} in another run of {bench}")
    return kinds


def transistor_source(run, bench, cell_names, netlists):
    kinds = bench_kinds(run, bench, cell_names)
    extracted = [cell for cell in cell_names if kinds.get(cell) == "extracted"]
    schematic = [cell for cell in cell_names if kinds.get(cell) == "schematic"]
    if ("schematic" in netlists) != bool(schematic):
        fail(Path(run, "spec", bench),
             f"values.csv gives the netlist of {bench} as {', '.join(sorted(netlists))}, "
             f"which the cells of its runs contradict")

    parts = []
    if extracted:
        parts.append(f"extracted layout ({', '.join(extracted)})")
    if schematic:
        parts.append(f"schematic ({', '.join(schematic)})")
    return ", ".join(parts)


# rows of the table

@dataclass
class Row:
    spec: dict
    summary: Summary = None
    source: str = "n/a"
    status: str = "not measured"
    notes: list = field(default_factory=list)


def describe_rows(config, values, statuses, report, run):
    items = {item.get("name"): item for item in report["checks"].get("spec", {}).get("items", [])}
    cell_names = [cell["name"] for cell in config.cells]
    sources = {}
    rows = []

    for spec in config.specs:
        row = Row(spec)
        rows.append(row)
        entries = values.get(spec["name"], [])
        about = spec.get("about", spec["name"])
        tool_status = statuses.get(about, statuses.get(spec["name"]))
        if tool_status is None:
            fail(Path(run, "spec", "table.md"), f"no line for the row {spec['name']} ({about})")

        for entry in entries:
            if spec.get("unit") and entry.unit != spec["unit"]:
                fail(Path(run, "spec", "values.csv"), f"{spec['name']} is given in {entry.unit}, "
                     f"the configuration says {spec['unit']}")

        if spec["figure"].split(".")[0] in MODEL_BENCHES:
            row.source = MODEL_SOURCE
        if entries:
            describe_measured(row, entries, config, tool_status, run, cell_names, sources)
        else:
            reason = items.get(spec["name"], {}).get("text")
            if reason:
                row.notes.append(f"The run reports for ``{spec['name']}``: {escape(reason)}.")
        if spec.get("stretch"):
            row.status += " (stretch)"

    named = {spec["name"] for spec in config.specs}
    for name in values:
        if name not in named:
            fail(Path(run, "spec", "values.csv"), f"row {name} is not in {shown(config.path)}")
    return rows


def describe_measured(row, entries, config, tool_status, run, cell_names, sources):
    spec = row.spec
    row.summary = summarize(spec, entries, config.corner_names, config.typical)
    bench = spec["figure"].split(".")[0]
    if bench not in sources:
        netlists = {entry.netlist for entry in entries}
        sources[bench] = transistor_source(run, bench, cell_names, netlists)
    row.source = sources[bench]
    if bench in MODEL_BENCHES:
        row.source = f"{MODEL_SOURCE} {sources[bench]}"

    if tool_status.startswith("met"):
        if row.summary.margin < 0:
            fail(Path(run, "spec", "table.md"),
                 f"{spec['name']} is marked met, but values.csv misses its limit by "
                 f"{number(-row.summary.margin)} {spec.get('unit', '')}")
        row.status = "met"
    elif tool_status.startswith("not measured"):
        row.status = "not measured"
    else:
        row.status = "unmet"
        row.notes.append(f"The run marks ``{spec['name']}`` as {escape(tool_status)}.")
    if row.summary.missing:
        row.status = "unmet"
        row.notes.append(f"``{spec['name']}`` has no figure at {', '.join(row.summary.missing)}.")


# plot inputs

def read_columns(path, names, rows_needed=None):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        fail(path, "missing")
    if not lines:
        fail(path, "empty")
    header = lines[0]
    for name in names:
        if name not in header:
            fail(path, f"the header {' '.join(header)} lacks {name}")

    rows = []
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            fail(path, f"line {line_number} has {len(fields)} fields, not {len(header)}")
        try:
            rows.append([float(text) for text in fields])
        except ValueError:
            fail(path, f"line {line_number} holds a field that is not a number")
    if len(rows) < 2 or rows_needed not in (None, len(rows)):
        fail(path, f"{len(rows)} data lines, {rows_needed or 'at least 2'} are needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        fail(path, "holds a value that is not finite")
    return {name: table[:, header.index(name)] for name in names}


def read_spectrum(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        fail(path, "missing, the model bench writes it")
    lines = [line for line in csv.reader(io.StringIO(text)) if line]
    if not lines or [cell.strip() for cell in lines[0]] != SPECTRUM_COLUMNS:
        fail(path, f"line 1 must be {','.join(SPECTRUM_COLUMNS)}")

    rows = []
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(SPECTRUM_COLUMNS):
            fail(path, f"line {line_number} has {len(fields)} fields, not {len(SPECTRUM_COLUMNS)}")
        try:
            rows.append([float(text) for text in fields])
        except ValueError:
            fail(path, f"line {line_number} holds a field that is not a number")
    if len(rows) < 2:
        fail(path, "fewer than two bins")
    table = np.array(rows)
    if not np.all(np.isfinite(table[:, 1])) or np.any(np.isnan(table[:, 2])):
        fail(path, "holds a frequency that is not finite or a power that is not a number")
    return {name: table[:, index] for index, name in enumerate(SPECTRUM_COLUMNS)}


def read_log_figures(path):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        fail(path, "missing")
    figures = {}
    for line in lines:
        match = re.match(r"^([a-z_0-9]+)\s*=\s*(\S+)", line)
        if match:
            try:
                figures.setdefault(match.group(1), float(match.group(2)))
            except ValueError:
                pass
    return figures


def read_clock(run, config, values):
    specs = [spec for spec in config.specs if spec["figure"].startswith("clkgen.")]
    table = {}
    for corner in config.corner_names:
        path = Path(run, "spec", "clkgen", corner, "run.log")
        figures = read_log_figures(path)
        edges = [value for name, value in figures.items()
                 if re.fullmatch(r"f\w+_(rise|fall)_ps", name)]
        if edges:
            figures["slowest_edge_ps"] = max(edges)
        needed = [spec["figure"].split(".", 1)[1] for spec in specs]
        needed += [name for name, _, _ in CLOCK_EXTRAS]
        for name in needed:
            if name not in figures:
                fail(path, f"prints no {name}")
        table[corner] = figures

        for spec in specs:
            printed = figures[spec["figure"].split(".", 1)[1]]
            for entry in values.get(spec["name"], []):
                if entry.corner == corner and not math.isclose(entry.value, printed, rel_tol=1e-4):
                    fail(path, f"{spec['figure']} is {printed} here, "
                               f"but {entry.value} in values.csv")
    kind = bench_kinds(run, "clkgen", ["clkgen"])["clkgen"]
    return specs, table, {"extracted": "extracted layout", "schematic": "schematic"}[kind]


def read_model_hold(run, config):
    specs = [spec for spec in config.specs if spec["figure"].startswith("model_transient.")]
    if not specs:
        fail(config.path, "no row judges a model_transient figure")
    table = {}
    for corner in specs[0].get("corners", config.corner_names):
        # a bench that runs a command logs to command.log, a deck to run.log
        path = Path(run, "spec", "model_transient", corner, "command.log")
        figures = read_log_figures(path)
        reads = []
        for after in MODEL_READS_NS:
            name = f"transient_{after}ns_mv"
            if name not in figures:
                fail(path, f"prints no {name}")
            reads.append(figures[name])
        table[corner] = reads
    return table


def model_follows_from(table, limit=MODEL_FOLLOWS_MV):
    # the earliest read from which this and every later read is within the limit at every corner
    for index, after in enumerate(MODEL_READS_NS):
        if all(max(reads[index:]) <= limit for reads in table.values()):
            return after
    return None


def model_hold_lines(table, label):
    after = model_follows_from(table)
    reads = ", ".join(f"{read}" for read in MODEL_READS_NS)
    if after is None:
        verdict = (f"At {MODEL_READS_NS[-1]} ns into the hold the model's held value is still more "
                   f"than {number(MODEL_FOLLOWS_MV)} mV from the transistors' at some corner, so "
                   "it serves no next stage that samples within the hold.")
    else:
        verdict = (f"From {after} ns into the hold on, the model's held value follows the "
                   f"transistors' within {number(MODEL_FOLLOWS_MV)} mV at every corner; a next "
                   "stage that samples earlier than that must not take its held value from the "
                   "model.")
    lines = paragraph(
        f"The figures below are from the model_transient bench of {label}. The bench steps the "
        f"input between full-scale levels at 20 MS/s and reads the held value {reads} ns after F2 "
        "rises, on the extracted cells and on the model with parameters from the same corner. The "
        f"table gives the largest difference of each read over the steps, in mV. {verdict}")
    cells = [[corner] + [number(value) for value in values] for corner, values in table.items()]
    header = ["Corner"] + [f"{read} ns" for read in MODEL_READS_NS]
    return lines + list_table("Model against the transistors after a full-scale step", header,
                              cells, [16] + [10] * len(MODEL_READS_NS))


@dataclass
class Drawn:
    name: str
    path: Path
    box: tuple
    same_as_run: str


def read_layouts(config, report):
    import klayout.db as kdb

    inputs = report.get("inputs", {})
    drawn = []
    for cell in config.cells:
        if "layout" not in cell:
            continue
        path = ROOT / cell["layout"]
        if not path.is_file():
            fail(path, "missing, make layout writes it")
        layout = kdb.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            fail(path, f"not readable as GDS ({error})")
        tops = layout.top_cells()
        if len(tops) != 1 or tops[0].bbox().empty():
            fail(path, "needs exactly one top cell with shapes")
        box = tops[0].dbbox()

        digest = hashlib.sha256(path.read_bytes()).hexdigest()
        recorded = inputs.get(cell["layout"])
        if recorded is None:
            same = "not listed in the run"
        elif recorded == digest:
            same = "yes"
        else:
            same = "no, the run simulated another file"
        drawn.append(Drawn(cell["name"], path, (box.left, box.bottom, box.right, box.top), same))
    return drawn


# restructured text

def escape(text):
    text = str(text).replace("\\", "\\\\")
    for character in "|*`":
        text = text.replace(character, "\\" + character)
    if len(text) == 1 and not text.isalnum():
        text = "\\" + text
    return text


def list_table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1",
             "   :widths: " + " ".join(str(width) for width in widths), ""]
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            lines.append(("   * - " if index == 0 else "     - ") + cell)
    return lines


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "max" in spec:
        return f"at most {spec['max']:g}"
    return f"at least {spec['min']:g}"


def conditions_text(spec, corner_names):
    corners = spec.get("corners", corner_names)
    text = "every corner" if list(corners) == list(corner_names) else ", ".join(corners)
    for name, value in spec.get("at", {}).items():
        if name == "temp":
            text += f", {value} C"
        elif name == "vdd":
            text += f", {value} V"
        else:
            text += f", {name} = {value}"
    if "samples" in spec:
        text += f", {spec.get('statistic', 'each')} of {spec['samples']} samples"
    return text


def characteristics_lines(rows, config, label):
    lines = paragraph(
        f"Every figure below is from {label}. Minimum and maximum are taken over the corners and "
        "sample statistics that the row names, typical is the typical corner's figure, and the "
        "margin is that of the worst corner to the limit, negative when the limit is missed. The "
        "unit of the limit and the margin is that of the row.")
    header = ["Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Margin", "Conditions", "Source",
              "Status"]
    widths = [26, 7, 8, 7, 5, 8, 10, 11, 11, 7]

    groups = [("Rows of the specification", [row for row in rows if row.spec["locked"]]),
              ("Rows of the project", [row for row in rows if not row.spec["locked"]])]
    for title, group in groups:
        if not group:
            continue
        cells = []
        for row in group:
            spec, summary = row.spec, row.summary
            parameter = f"{escape(spec.get('about', spec['name']))} (``{spec['name']}``)"
            if summary:
                typical = " to ".join(number(value) for value in sorted(summary.typical)) or "n/a"
                figures = [number(summary.least), typical, number(summary.greatest)]
                margin = f"{number(summary.margin)} at {escape(summary.worst.where)}"
            else:
                figures = ["n/a", "n/a", "n/a"]
                margin = "n/a"
            conditions = conditions_text(spec, config.corner_names)
            cells.append([parameter, *figures, escape(spec.get("unit", "")), limit_text(spec),
                          margin, escape(conditions), escape(row.source), row.status])
        lines += list_table(title, header, cells, widths) + [""]

    for row in rows:
        for note in row.notes:
            lines += paragraph(note)
    return lines


def conditions_lines(config):
    cells = []
    for corner in config.corners:
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
        cells.append([corner["name"], corner.get("process", ""), number(corner["vdd"]),
                      number(corner["temp"]), passives])
    lines = list_table("Corners", ["Corner", "Process", "Supply (V)", "Temperature (C)",
                                   "Resistors and capacitors"], cells, [16, 10, 10, 14, 20])
    params = sorted({f"{name} = {value}" for corner in config.corners
                     for name, value in corner.get("params", {}).items()})
    if params:
        lines += [""] + paragraph(f"The testbenches take {', '.join(params)} at every corner.")
    return lines


def clock_lines(specs, table, kind, config, label):
    corners = config.corner_names
    cells = []
    for spec in specs:
        name = spec["figure"].split(".", 1)[1]
        limit = limit_text(spec)
        if "corners" in spec:
            limit += f", {', '.join(spec['corners'])} only"
        cells.append([escape(spec.get("about", name)), escape(spec.get("unit", "")), limit]
                     + [number(table[corner][name]) for corner in corners])
    for name, about, unit in CLOCK_EXTRAS:
        cells.append([about, unit, "none"] + [number(table[corner][name]) for corner in corners])
    lines = paragraph(
        f"The figures below are from the clkgen bench of {label}. The clock generator is simulated "
        f"as its {kind} alone, without the macro's top-level wiring, loaded by the gates of the "
        "sampler, the CMFB and the next stage.")
    header = ["Figure", "Unit", "Limit"] + corners
    return lines + list_table("Clock generator at each corner", header, cells,
                              [30, 5, 12] + [8] * len(corners))


def layout_lines(drawn):
    cells = []
    for cell in drawn:
        left, bottom, right, top = cell.box
        cells.append([cell.name, number(right - left), number(top - bottom),
                      number((right - left) * (top - bottom)), shown(cell.path), cell.same_as_run])
    return list_table("Drawn cells", ["Cell", "Width (um)", "Height (um)", "Area (um2)", "GDS",
                                      "Same file as the run"], cells, [10, 10, 10, 10, 22, 22])


def macro_lines(run, config, label):
    """the whole channel's own rows, each corner's figure on its flat extraction, and its outline"""
    # an area row is judged on the cell's outline, not at a corner, and comes from report.json
    areas = [spec for spec in config.specs if spec["figure"].endswith(".area_um2")]
    values = read_values(Path(run, "spec", "values.csv"), config.corner_names,
                         {spec["name"] for spec in areas})
    report = read_report(Path(run, "report.json"))
    corners = config.corner_names
    rows = []
    for spec in config.specs:
        if spec in areas:
            continue
        entries = {entry.corner: entry for entry in values.get(spec["name"], [])}
        missing = [corner for corner in corners if corner not in entries]
        if missing:
            fail(run, f"the row {spec['name']} has no value at {', '.join(missing)}")
        rows.append([escape(spec["about"]) + f" (``{spec['name']}``)",
                     *(number(entries[corner].value) for corner in corners), spec.get("unit", ""),
                     limit_text(spec)])
    lines = [f"From {label}, on the flat extraction of the whole channel.", ""]
    lines += list_table("The whole channel", ["Row", *corners, "Unit", "Limit"], rows,
                        [40] + [10] * len(corners) + [8, 12])
    for spec in areas:
        area = report.get("figures", {}).get(spec["figure"])
        if area is None:
            fail(run, f"report.json holds no {spec['figure']}")
        lines += ["", f"The outline's area is {area:,.0f} um2 against {limit_text(spec)} um2 "
                      f"(``{spec['name']}``)."]
    return lines


def records_lines(out):
    record = DOC / "characterisation.rst"
    if record.is_file():
        return [f".. include:: {os.path.relpath(record, out)}"]
    return paragraph("No characterisation record exists yet. ``make characterise`` writes it to "
                     "doc/characterisation.rst, and the next build of the datasheet includes it "
                     "here.")


def paragraph(text):
    return textwrap.wrap(text, width=100, break_long_words=False, break_on_hyphens=False) + [""]


def write_rst(path, run, lines):
    first = f".. generated by doc/datasheet.py from {shown(run)}, do not edit"
    Path(path).write_text("\n".join([first, ""] + lines).rstrip("\n") + "\n")


# plots

def save(figure, path, run, colours=None):
    metadata = {"Software": "doc/datasheet.py", "Source": f"sign-off run {shown(run)}"}
    if colours is None:
        figure.savefig(path, dpi=FIGURE_DPI, metadata=metadata)
        plt.close(figure)
        return

    # layout fill patterns defeat png compression, so these images are cut to a palette
    from PIL import Image, PngImagePlugin

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=FIGURE_DPI)
    plt.close(figure)
    information = PngImagePlugin.PngInfo()
    for key, value in metadata.items():
        information.add_text(key, value)
    image = Image.open(buffer).convert("RGB").quantize(colors=colours)
    image.save(path, optimize=True, pnginfo=information)


def plot_transfer(levels, path, run):
    figure, (error_axes, residual_axes) = plt.subplots(1, 2, figsize=FIGURE_SIZE, sharex=True)
    for index, (corner, columns) in enumerate(levels.items()):
        order = np.argsort(columns["x"])
        x = columns["x"][order]
        style = dict(color=PALETTE[index % len(PALETTE)], marker="o", markersize=3, linewidth=1,
                     label=corner)
        error_axes.plot(x, 1e3 * (columns["y"][order] - x), **style)
        residual_axes.plot(x, 1e3 * columns["residual"][order], **style)
    error_axes.set_ylabel("Held value less input (mV)")
    residual_axes.set_ylabel("Residual from best-fit line (mV)")
    for axes in (error_axes, residual_axes):
        axes.set_xlabel("Differential input (V)")
        axes.grid(True, linewidth=0.3)
    error_axes.legend(fontsize=7)
    figure.suptitle("Transfer bench, nine DC levels at 20 MS/s", fontsize=10)
    figure.tight_layout()
    save(figure, path, run)


def plot_spectrum(spectrum, corner, sndr, path, run):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(spectrum["frequency_hz"] / 1e6, spectrum["power_dbfs"], linewidth=0.6,
              color=PALETTE[0])
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.grid(True, linewidth=0.3)

    # the dc bin of a record with its mean removed lies far below the floor, so the axis stops short
    power = spectrum["power_dbfs"][np.isfinite(spectrum["power_dbfs"])]
    axes.set_ylim(10 * math.floor(np.percentile(power, 1) / 10) - 10, max(power.max(), 0) + 5)
    title = f"Model output spectrum, {corner} parameters"
    if sndr is not None:
        title += f", SNDR {number(sndr)} dB"
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    save(figure, path, run)


def plot_loop(loops, corner, path, run):
    figure, (magnitude_axes, phase_axes) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    for index, (phase, columns) in enumerate(loops.items()):
        style = dict(color=PALETTE[index], linewidth=1, label=PHASES[phase])
        magnitude_axes.semilogx(columns["frequency"], columns["loop_db"], **style)
        phase_axes.semilogx(columns["frequency"], columns["loop_phase"], **style)
    magnitude_axes.axhline(0, color="black", linewidth=0.5)
    magnitude_axes.set_ylabel("Loop gain (dB)")
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    for axes in (magnitude_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
    magnitude_axes.legend(fontsize=7)
    magnitude_axes.set_title(f"Differential loop gain, {corner}, input 0 V", fontsize=10)
    figure.tight_layout()
    save(figure, path, run)


def kit_layer_properties():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        return None
    found = sorted(Path(pdk, "sky130A", "libs.tech", "klayout").rglob("*.lyp"))
    preferred = [path for path in found if path.name == "sky130A.lyp"]
    return (preferred or found or [None])[0]


def use_kit_colours(view):
    properties = kit_layer_properties()
    if properties is None:
        return False
    try:
        view.load_layer_props(str(properties))
    except RuntimeError:
        return False
    return mapped_layers(view) > 0


def mapped_layers(view):
    count = 0
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if not node.has_children() and node.layer_index() >= 0:
            count += 1
        iterator.next()
    return count


def apply_palette(view, layout):
    import klayout.lay as klay

    view.clear_layers()
    infos = sorted(layout.layer_infos(), key=lambda info: (info.layer, info.datatype))
    for index, info in enumerate(infos):
        node = klay.LayerProperties()
        node.source = f"{info.layer}/{info.datatype}@1"
        color = int(PALETTE[index % len(PALETTE)][1:], 16)
        node.fill_color = color
        node.frame_color = color
        node.dither_pattern = 2 + index % 12
        view.insert_layer(view.end_layers(), node)


def plot_layout(cell, path, run):
    import klayout.db as kdb
    import klayout.lay as klay

    view = klay.LayoutView()
    view.load_layout(str(cell.path), False)
    layout = view.active_cellview().layout()

    if use_kit_colours(view):
        colours = "the kit's layer colours"
    else:
        apply_palette(view, layout)
        colours = "a fixed palette"

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    left, bottom, right, top = cell.box
    pad = 0.03 * max(right - left, top - bottom)
    left, bottom, right, top = left - pad, bottom - pad, right + pad, top + pad
    height_pixels = 360
    width_pixels = max(1, round(height_pixels * (right - left) / (top - bottom)))
    view.zoom_box(kdb.DBox(left, bottom, right, top))

    with tempfile.TemporaryDirectory() as folder:
        rendered = Path(folder, "view.png")
        view.save_image(str(rendered), width_pixels, height_pixels)
        image = plt.imread(rendered)

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.imshow(image, extent=(left, right, bottom, top), interpolation="antialiased")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {shown(cell.path)}, {colours}", fontsize=10)
    figure.tight_layout()
    save(figure, path, run, colours=64)


# build

@dataclass
class Datasheet:
    run: Path
    label: str
    config: Config
    rows: list
    levels: dict
    loops: dict
    spectrum: dict
    spectrum_corner: str
    sndr: float
    clock: tuple
    drawn: list
    model_hold: dict


def gather(run, config_path):
    config = read_config(config_path)
    values_path = Path(run, "spec", "values.csv")
    values = read_values(values_path, config.corner_names)
    statuses = read_statuses(Path(run, "spec", "table.md"))
    report = read_report(Path(run, "report.json"))
    rows = describe_rows(config, values, statuses, report, run)

    transfer = Path(run, "spec", "transfer")
    levels = {corner: read_columns(transfer / corner / "transfer_levels.txt", LEVEL_COLUMNS, LEVELS)
              for corner in config.corner_names}
    stability = Path(run, "spec", "stability", config.typical)
    loops = {phase: read_columns(stability / f"stability_loop_{phase}.txt", LOOP_COLUMNS)
             for phase in PHASES}

    sndr_specs = [spec for spec in config.specs if spec["figure"].startswith("model_sndr.")]
    if not sndr_specs:
        fail(config_path, "no row judges a model_sndr figure")
    spectrum_corner = sndr_specs[0].get("corners", [config.typical])[0]
    spectrum = read_spectrum(Path(run, "spec", "model_sndr", spectrum_corner, "spectrum.csv"))
    sndr = next((entry.value for entry in values.get(sndr_specs[0]["name"], [])
                 if entry.corner == spectrum_corner), None)

    clock = read_clock(run, config, values)
    drawn = read_layouts(config, report)
    model_hold = read_model_hold(run, config)
    return Datasheet(Path(run), run_label(run, report, values_path), config, rows, levels, loops,
                     spectrum, spectrum_corner, sndr, clock, drawn, model_hold)


def write(datasheet, out):
    run, config = datasheet.run, datasheet.config
    images = out / "img"
    images.mkdir(parents=True, exist_ok=True)

    write_rst(out / "datasheet_characteristics.rst", run,
              characteristics_lines(datasheet.rows, config, datasheet.label))
    write_rst(out / "datasheet_conditions.rst", run, conditions_lines(config))
    write_rst(out / "datasheet_clock.rst", run,
              clock_lines(*datasheet.clock, config, datasheet.label))
    write_rst(out / "datasheet_layout.rst", run, layout_lines(datasheet.drawn))
    write_rst(out / "datasheet_records.rst", run, records_lines(out))
    write_rst(out / "datasheet_model_hold.rst", run,
              model_hold_lines(datasheet.model_hold, datasheet.label))

    plot_transfer(datasheet.levels, images / "transfer_error.png", run)
    plot_spectrum(datasheet.spectrum, datasheet.spectrum_corner, datasheet.sndr,
                  images / "model_spectrum.png", run)
    plot_loop(datasheet.loops, config.typical, images / "loop_gain.png", run)
    for cell in datasheet.drawn:
        plot_layout(cell, images / f"layout_{cell.name}.png", run)


def write_macro(run, config_path, out):
    config = read_config(config_path)
    report = read_report(Path(run, "report.json"))
    label = run_label(run, report, Path(run, "spec", "values.csv"))
    write_rst(out / "datasheet_macro.rst", run, macro_lines(run, config, label))
    for cell in read_layouts(config, report):
        plot_layout(cell, out / "img" / f"layout_{cell.name}.png", run)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write the datasheet's tables and plots from a sign-off run.")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "neesa"),
                        help="sign-off run folder")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "neesa.toml"))
    parser.add_argument("--macro-run", default=str(ROOT / "build" / "signoff" / "macro"),
                        help="sign-off run folder of the whole channel")
    parser.add_argument("--macro-config", default=str(ROOT / "signoff" / "macro.toml"))
    parser.add_argument("--out", default=str(DOC), help="folder for the tables, img/ for the plots")
    arguments = parser.parse_args(argv)
    try:
        datasheet = gather(Path(arguments.run).resolve(), Path(arguments.config).resolve())
        write(datasheet, Path(arguments.out).resolve())
        write_macro(Path(arguments.macro_run).resolve(), Path(arguments.macro_config).resolve(),
                    Path(arguments.out).resolve())
    except InputError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
