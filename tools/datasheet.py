#!/usr/bin/env python3
import argparse
import csv
import io
import json
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.image  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402

CONFIGS = ["signoff/tafra.toml", "signoff/bgr.toml"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
LARGEST_PICTURE = 150_000  # bytes
DPI = 90
README_BEGIN = "<!-- results table: written by make datasheet (tools/datasheet.py), do not edit by hand -->"
README_END = "<!-- end of results table -->"


class DatasheetError(Exception):
    pass


def need_file(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path


def printed(path, name):
    """The one value that a log prints as 'name = number'."""
    text = need_file(path).read_text(errors="replace")
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise DatasheetError(f"{path} prints {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise DatasheetError(f"{path} prints {name} as {found[0]!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path} prints {name} as {found[0]}")
    return value


# RUN IDENTITY

@dataclass
class Identity:
    commit: str
    clean: bool
    commands: list
    notes: list  # (bench or None for the whole run, text)

    def run(self):
        return f"commit {self.commit}" if self.clean else f"the working tree on top of {self.commit}"

    def notes_on(self, bench):
        return [text for scope, text in self.notes if scope is None or scope == bench]


def read_identity(folder):
    path = need_file(Path(folder) / "run.txt")
    fields = {"commit": [], "tree": [], "command": [], "note": []}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+)(?: (\w+))? = (.+)", line.strip())
        if not match or match[1] not in fields or (match[2] and match[1] != "note"):
            raise DatasheetError(f"{path}: cannot read {line!r}")
        fields[match[1]].append((match[2], match[3].strip()) if match[1] == "note" else match[3].strip())
    if len(fields["commit"]) != 1 or not re.fullmatch(r"[0-9a-f]{7,40}", fields["commit"][0]):
        raise DatasheetError(f"{path} needs one commit line with a commit hash")
    if fields["tree"] not in (["clean"], ["modified"]):
        raise DatasheetError(f"{path} needs one tree line, clean or modified")
    if not fields["command"]:
        raise DatasheetError(f"{path} names no command")
    return Identity(fields["commit"][0], fields["tree"] == ["clean"], fields["command"], fields["note"])


# LIMITS

@dataclass
class Row:
    config: str
    name: str
    figure: str
    about: str
    unit: str
    low: float
    high: float
    corners: list
    samples: int
    statistic: str
    stretch: bool
    project: bool

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def percent(self):
        return self.statistic == "sigma/mean" and not self.unit


@dataclass
class Config:
    name: str
    corners: list
    rows: list
    verdict: str = ""


def read_toml(path):
    path = need_file(path)
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(path, root=ROOT):
    path = Path(path)
    top = read_toml(root / path)
    included = top.get("include", [])
    parts = [(read_toml(root / name), False) for name in ([included] if isinstance(included, str) else included)]
    parts.append((top, True))
    corners, rows = [], []
    for part, project in parts:
        corners += [corner["name"] for corner in part.get("corner", [])]
        for spec in part.get("spec", []):
            if "min" not in spec and "max" not in spec:
                raise DatasheetError(f"{path}: row {spec.get('name')} has no limit")
            rows.append(Row(config=top.get("name", path.stem), name=spec["name"], figure=spec["figure"],
                            about=spec.get("about", ""), unit=spec.get("unit", ""), low=spec.get("min"),
                            high=spec.get("max"), corners=spec.get("corners"), samples=spec.get("samples"),
                            statistic=spec.get("statistic"), stretch=spec.get("stretch", False),
                            project=project))
            # Mismatch samples run at the typical corner unless the row names its corners.
            if rows[-1].samples and not rows[-1].corners:
                rows[-1].corners = ["tt"]
    if not corners or not rows:
        raise DatasheetError(f"{path} holds no corners or no rows")
    return Config(top.get("name", path.stem), corners, rows)


# FIGURES OF THE RUN

@dataclass
class Figure:
    corner: str
    where: str
    value: float
    unit: str


def read_values(path, config):
    path = need_file(path)
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} does not begin with {','.join(VALUES_HEADER)}")
    names = {row.name for row in config.rows}
    figures = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(line)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, _ = line
        if name not in names:
            raise DatasheetError(f"{path}:{number}: row {name} is not in the limits of {config.name}")
        corner = re.match(r"\w*", where)[0]
        if corner not in config.corners:
            raise DatasheetError(f"{path}:{number}: {where!r} names no corner of {config.name}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text}")
        figures.setdefault(name, []).append(Figure(corner, where, value, unit))
    for row in config.rows:
        for figure in figures.get(row.name, []):
            if figure.unit != row.unit:
                raise DatasheetError(f"{path}: row {row.name} is in {figure.unit!r}, its limit in {row.unit!r}")
    return figures


def read_report(path):
    path = need_file(path)
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        verdict = report["verdict"]
        notes = spec["notes"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: cannot read the spec check ({error})") from None
    stretch = {}
    for note in notes:
        match = re.match(r"stretch row (\w+), (met|missed)\b", note)
        if match:
            stretch[match[1]] = match[2]
    return verdict, items, stretch


def status(row, figures, items, stretch):
    if row.stretch:
        if row.name in stretch:
            return f"stretch, {stretch[row.name]}"
        if figures:
            raise DatasheetError(f"the report judges no stretch row {row.name}")
        return "stretch, not measured"
    item = items.get(row.name)
    if item is None:
        raise DatasheetError(f"the report has no item for row {row.name}")
    if item["status"] == "pass":
        if not figures:
            raise DatasheetError(f"row {row.name} passed with no figure in values.csv")
        return "met"
    if item["status"] != "fail":
        raise DatasheetError(f"row {row.name} has the status {item['status']!r}")
    word = "pending" if item.get("pending") else "failed"
    return word if figures else f"{word}, not measured"


def source(row, figures, folder):
    if row.bench in ("logic", "reset"):
        return "RTL"
    if row.bench == "flow":
        return "routed netlist"
    if row.bench == "model":
        return "model"
    return bench_source(folder, row.bench) if figures else ""


def bench_source(folder, bench):
    """How bgr is simulated, read from the cells of every run of the bench."""
    runs = sorted((folder / "spec" / bench).glob("*/cells.spice"))
    if not runs:
        raise DatasheetError(f"{folder / 'spec' / bench} holds no run with its cells")
    kinds = set()
    for cells in runs:
        titles = [line for line in cells.read_text(errors="replace").splitlines() if line.startswith("* bgr")]
        if titles == ["* bgr, extracted by Magic"]:
            kinds.add("extracted core")
        elif titles in ([], ["* bgr"]):
            kinds.add("schematic")
        else:
            raise DatasheetError(f"{cells}: cannot tell how bgr is simulated from {titles}")
    if len(kinds) != 1:
        raise DatasheetError(f"the runs of {bench} mix {' and '.join(sorted(kinds))}")
    return kinds.pop()


# TABLE

def number(value):
    if value == int(value) and abs(value) < 1e4:
        return str(int(value))
    if abs(value) >= 1e4 or abs(value) < 1e-3:
        return f"{value:.3e}"
    return f"{value:#.4g}"


def words(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def span(values):
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def limit_text(row, unit=""):
    scale = 100 if row.percent else 1
    suffix = f" {unit}" if unit else ""
    low = None if row.low is None else f"{row.low * scale:g}{suffix}"
    high = None if row.high is None else f"{row.high * scale:g}{suffix}"
    if low is not None and high is not None:
        text = f"{row.low * scale:g} to {high}"
    else:
        text = f"at most {high}" if high is not None else f"at least {low}"
    if row.corners:
        text += " at " + words(row.corners)
    if row.samples and row.statistic:
        text += f", {row.statistic} of {row.samples} samples"
    elif row.samples:
        text += f", every one of {row.samples} samples"
    return text


@dataclass
class Line:
    row: Row
    corners: dict
    least: str
    greatest: str
    unit: str
    source: str
    status: str


def table_lines(configs, run_folder):
    lines, every = [], {}
    for config in configs:
        folder = Path(run_folder) / config.name
        figures = every[config.name] = read_values(folder / "spec" / "values.csv", config)
        config.verdict, items, stretch = read_report(folder / "report.json")
        for row in config.rows:
            found = figures.get(row.name, [])
            scale = 100 if row.percent else 1
            cells = {}
            for corner in config.corners:
                values = [figure.value * scale for figure in found if figure.corner == corner]
                if values:
                    cells[corner] = span(values)
                elif row.corners is None or corner in row.corners:
                    cells[corner] = "not measured"
                else:
                    cells[corner] = ""
            values = [figure.value * scale for figure in found]
            lines.append(Line(row, cells, number(min(values)) if values else "",
                              number(max(values)) if values else "", "%" if row.percent else row.unit,
                              source(row, found, folder), status(row, found, items, stretch)))
    lines.sort(key=lambda line: 2 if line.row.project else int(line.row.stretch))
    return lines, every


def row_title(line, first_config):
    where = [f"``{line.row.name}``"]
    if line.row.config != first_config:
        where.append(line.row.config)
    if line.row.project:
        where.append("project row")
    return f"{line.row.about} ({', '.join(where)})"


def verdicts(configs):
    return " and ".join(f"SIGNOFF {config.verdict} for {config.name}" for config in configs)


def provenance(identity, configs, literal):
    commands = " and ".join(f"{literal}{command}{literal}" for command in identity.commands)
    text = (f"from the sign-off run of {identity.run()} ({commands}), which ended in {verdicts(configs)}.")
    notes = identity.notes_on(None)
    if notes:
        text += " Notes on the run: " + "; ".join(notes) + "."
    return text


def rst_table(lines, configs, identity):
    corners = configs[0].corners
    header = ["Row", "Limit"] + [f"{corner} (typical)" if corner == "tt" else corner for corner in corners]
    header += ["Min", "Max", "Unit", "Source", "Status"]
    out = [
        ".. Generated by make datasheet (tools/datasheet.py) from a sign-off run. Edits are overwritten.",
        "",
        textwrap.fill("This table is generated by ``make datasheet`` (tools/datasheet.py) "
                      + provenance(identity, configs, "``"), 100, break_on_hyphens=False),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    body = [header]
    for line in lines:
        body.append([row_title(line, configs[0].name), limit_text(line.row)]
                    + [line.corners.get(corner, "") for corner in corners]
                    + [line.least, line.greatest, line.unit, line.source, line.status])
    for cells in body:
        for index, cell in enumerate(cells):
            bullet = "   * -" if index == 0 else "     -"
            out.append(textwrap.fill(cell, 100, initial_indent=bullet + " ", subsequent_indent=" " * 7,
                                     break_long_words=False, break_on_hyphens=False) if cell else bullet)
    return "\n".join(out) + "\n"


def readme_block(lines, configs, identity):
    corners = configs[0].corners
    out = [README_BEGIN,
           "Generated by `make datasheet` (tools/datasheet.py) " + provenance(identity, configs, "`"), "",
           "| Row | Limit | " + " | ".join(corners) + " | Source | Status |",
           "|---" * (len(corners) + 4) + "|"]
    for line in lines:
        cells = [f"`{line.row.name}`", limit_text(line.row, line.unit)]
        cells += [line.corners.get(corner, "") for corner in corners]
        out.append("| " + " | ".join(cells + [line.source, line.status]) + " |")
    out.append(README_END)
    return "\n".join(out)


def replace_block(text, block):
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1:
        raise DatasheetError("README.md needs its two results-table markers exactly once each")
    start = text.index(README_BEGIN)
    stop = text.index(README_END) + len(README_END)
    if stop < start:
        raise DatasheetError("README.md's results-table markers are out of order")
    return text[:start] + block + text[stop:]


# PLOTS

def corner_runs(folder, bench, corners, name):
    """Each corner's run of a bench that holds the named file; tt must be there."""
    runs = {}
    for corner in corners:
        run = folder / "spec" / bench / corner
        if run.is_dir():
            runs[corner] = need_file(run / name)
    if "tt" not in runs:
        raise DatasheetError(f"{folder / 'spec' / bench} has no run at tt")
    return runs


def read_pairs(path, count):
    """A wrdata table of count vectors, each written after its own copy of the sweep."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path} is not {count} swept vectors")
    sweep = data[:, 0]
    if np.any(data[:, 0::2] != sweep[:, None]):
        raise DatasheetError(f"{path}: the vectors have different sweeps")
    return sweep, [data[:, 2 * index + 1] for index in range(count)]


def footnote(figure, identity, bench, what):
    text = f"Made by make datasheet from the sign-off run of {identity.run()}. {what}."
    notes = "; ".join(identity.notes_on(bench))
    if notes:
        text += f" {notes[0].upper()}{notes[1:]}."
    figure.text(0.01, 0.01, textwrap.fill(text, 125), fontsize=6.5, ha="left", va="bottom", color="0.3")


def finish(figure, bottom=0.1):
    figure.tight_layout(rect=(0, bottom, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    return buffer.getvalue()


def row_of(config, figure):
    for row in config.rows:
        if row.figure == figure:
            return row
    raise DatasheetError(f"no row of {config.name} judges {figure}")


def extracted(folder, bench):
    if bench_source(folder, bench) == "extracted core":
        return "Extracted core, filter, buffer and decoupling on the schematic"
    return "Core, filter, buffer and decoupling on the schematic"


def drift_plot(folder, config, identity):
    figure, axes = plt.subplots(figsize=(7, 4))
    for corner, path in corner_runs(folder, "drift", config.corners, "drift.txt").items():
        temperature, (vref, _) = read_pairs(path, 2)
        drift = printed(path.with_name("run.log"), "ppm_per_c")
        box = (vref.max() - vref.min()) / (vref.mean() * (temperature.max() - temperature.min())) * 1e6
        if not math.isclose(box, drift, rel_tol=1e-4):
            raise DatasheetError(f"{path} gives {box:.4f} ppm/C, its log {drift:.4f}")
        axes.plot(temperature, vref * 1e3, label=f"{corner}, {drift:.1f} ppm/C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF against temperature at 1.2 V (drift bench)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    footnote(figure, identity, "drift", extracted(folder, "drift"))
    return finish(figure)


def psrr_plot(folder, config, identity):
    least = row_of(config, "psrr.worst_db").low
    figure, axes = plt.subplots(figsize=(7, 4))
    for corner, path in corner_runs(folder, "psrr", config.corners, "psrr.txt").items():
        frequency, (vref, _, _) = read_pairs(path, 3)
        worst = printed(path.with_name("run.log"), "worst_db")
        if not math.isclose(vref.min(), worst, abs_tol=1e-3):
            raise DatasheetError(f"{path} gives {vref.min():.3f} dB at worst, its log {worst:.3f}")
        axes.semilogx(frequency, vref, label=f"{corner}, least {worst:.1f} dB")
    axes.axhline(least, color="r", linestyle="--", linewidth=0.8, label=f"limit, {least:g} dB")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("rejection at VREF (dB)")
    axes.set_title("Supply rejection at VREF (psrr bench)", fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    footnote(figure, identity, "psrr", extracted(folder, "psrr"))
    return finish(figure)


def wake_plot(folder, config, identity):
    figure, (whole, detail, ready) = plt.subplots(3, 1, sharex=True, figsize=(7, 6), height_ratios=[2, 2, 1])
    for corner, path in corner_runs(folder, "wake", config.corners, "wake.txt").items():
        try:
            run = measure.read_table(path, ["time", "vref", "ready", "pd", "phk", "vdd", "idd"])
            reference = measure.read_table(need_file(path.with_name("wake_ref.txt")), ["time", "vref", "phk"])
            release, rise = measure.ready_time(run)
            steady, _ = measure.settled_reference(reference)
            judged, _, _ = measure.hold_error(run, reference, rise)
        except measure.MeasureError as error:
            raise DatasheetError(f"{path}: {error}") from None
        logged = printed(path.with_name("post.log"), "ready_us")
        if not math.isclose(1e6 * (rise - release), logged, abs_tol=1e-4):
            raise DatasheetError(f"{path} gives READY at {1e6 * (rise - release):.5f} us, its log {logged}")
        time = 1e6 * (run["time"] - release)
        line, = whole.plot(time, run["vref"], linewidth=0.7, label=corner)
        before = run["time"] <= rise
        detail.plot(time[before], 1e3 * (run["vref"][before] - steady), linewidth=0.7, color=line.get_color())
        samples = measure.value_at(run["time"], run["vref"], judged + measure.KICK_DELAY)
        detail.plot(1e6 * (judged + measure.KICK_DELAY - release), 1e3 * (samples - steady), ".", markersize=2,
                    color=line.get_color())
        ready.plot(time, run["ready"], linewidth=0.8, color=line.get_color(), label=f"{corner}, {logged:.2f} us")
    for offset in (-0.5, 0.5):
        detail.axhline(offset, color="r", linestyle="--", linewidth=0.6)
    whole.set_ylabel("VREF (V)")
    whole.set_title("Wake-up after PD release with the clock running (wake bench)", fontsize=10)
    whole.legend(fontsize=8, loc="lower right")
    detail.set_ylim(-4, 2)
    detail.set_ylabel("VREF less settled (mV)")
    ready.set_ylabel("READY (V)")
    ready.set_xlabel("time after PD release (us)")
    ready.legend(fontsize=7, loc="center left")
    for axes in (whole, detail, ready):
        axes.grid(alpha=0.3)
    footnote(figure, identity, "wake", extracted(folder, "wake") + ". The kicks start at READY, and from then on the "
             "middle panel shows VREF 40 ns after each kick against the settled period of the bench's reference run")
    return finish(figure, bottom=0.07)


def kick_plot(folder, config, identity):
    limit = row_of(config, "model.agree_mv").high
    figure, (response, difference) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), height_ratios=[2, 1])
    for corner, path in corner_runs(folder, "model", config.corners, "model_case_kick.txt").items():
        transistors = np.loadtxt(path, ndmin=2)
        model = np.loadtxt(need_file(path.with_name("model_kick_prediction.txt")), ndmin=2)
        if transistors.shape != model.shape or transistors.shape[1] != 2 or np.any(transistors[:, 0] != model[:, 0]):
            raise DatasheetError(f"{path.parent}: the transistor and model responses have different grids")
        time = 1e9 * transistors[:, 0]
        line, = response.plot(time, 1e3 * transistors[:, 1], linewidth=1, label=f"{corner}, transistors")
        response.plot(time, 1e3 * model[:, 1], "--", linewidth=1, color=line.get_color(), label=f"{corner}, model")
        difference.plot(time, 1e3 * (model[:, 1] - transistors[:, 1]), linewidth=1, color=line.get_color())
    for axes in (response, difference):
        axes.axvspan(10, 40, color="0.9", zorder=0)
        axes.grid(alpha=0.3)
    difference.hlines([-limit, limit], 10, 40, color="r", linestyle="--", linewidth=0.6)
    response.set_ylabel("VREF deviation (mV)")
    response.set_title("VREF after one isolated 0.5 pF kick, transistors and model (model bench)", fontsize=10)
    response.legend(fontsize=7, ncol=2)
    difference.set_ylabel("model less\ntransistors (mV)")
    difference.set_xlabel("time after the kick (ns)")
    footnote(figure, identity, "model", "Transistors: " + extracted(folder, "model").lower()
             + ". Model: parameters from the same corner's block simulations. Grey: the judged window")
    return finish(figure, bottom=0.09)


def mismatch_plot(folder, config, identity, figures):
    row = row_of(config, "mismatch.vref_v")
    name = row.figure.split(".", 1)[1]
    runs = sorted((folder / "spec" / "mismatch").glob("tt_sample_*"))
    if len(runs) != row.samples:
        raise DatasheetError(f"{folder / 'spec' / 'mismatch'} holds {len(runs)} samples at tt, not {row.samples}")
    vref = np.array([printed(run / "run.log", name) for run in runs])
    spread = vref.std(ddof=1) / vref.mean()
    recorded = [figure.value for figure in figures.get(row.name, []) if figure.corner == "tt"]
    if len(recorded) != 1 or not math.isclose(spread, recorded[0], rel_tol=1e-6):
        raise DatasheetError(f"the samples give sigma over mean {spread:.6g}, values.csv {recorded}")
    figure, axes = plt.subplots(figsize=(7, 4))
    axes.hist(1e3 * vref, bins=12, color="C0", edgecolor="white")
    axes.axvline(1e3 * vref.mean(), color="k", linewidth=0.8)
    axes.set_xlabel("VREF (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"VREF over {len(vref)} mismatch samples at tt: mean {1e3 * vref.mean():.2f} mV, "
                   f"sigma {1e3 * vref.std(ddof=1):.2f} mV, {100 * spread:.3f} % (mismatch bench)", fontsize=9)
    axes.grid(alpha=0.3)
    footnote(figure, identity, "mismatch", extracted(folder, "mismatch"))
    return finish(figure)


def layout_plot(picture, identity):
    try:
        image = matplotlib.image.imread(need_file(picture))
    except (OSError, ValueError, SyntaxError) as error:
        raise DatasheetError(f"{picture}: {error}") from None
    height, width = image.shape[:2]
    figure = plt.figure(figsize=(width / 150, height / 150 + 0.4))
    axes = figure.add_axes((0, 0.4 / (height / 150 + 0.4), 1, height / 150 / (height / 150 + 0.4)))
    axes.imshow(image, interpolation="antialiased")
    axes.set_axis_off()
    footnote(figure, identity, "layout", "Drawn core (bgr) from the GDS that the run's bgr sign-off extracted "
             "(bgr/cells/bgr/flat.gds)")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=150)
    plt.close(figure)
    return buffer.getvalue()


# MAIN

def check_commit(folder, identity, corners):
    """The model bench writes the tree it ran from, which must be the run's own commit."""
    for corner in corners:
        case = folder / "spec" / "model" / corner / "model_case_buffer.txt"
        if not case.is_file():
            continue
        first = case.read_text().splitlines()[0]
        match = re.search(r"(?:commit|on top of) ([0-9a-f]+)", first)
        if not match or not (match[1].startswith(identity.commit) or identity.commit.startswith(match[1])):
            raise DatasheetError(f"{case} comes from {first!r}, not from commit {identity.commit}")


def tables(run_folder, config_paths=CONFIGS, root=ROOT):
    """The datasheet's table and the README's block, and what the plots need of the run."""
    identity = read_identity(run_folder)
    configs = [read_config(path, root) for path in config_paths]
    lines, figures = table_lines(configs, run_folder)
    return rst_table(lines, configs, identity), readme_block(lines, configs, identity), identity, configs, figures


def build(run_folder, layout, config_paths=CONFIGS):
    run_folder = Path(run_folder)
    table, block, identity, configs, figures = tables(run_folder, config_paths)
    outputs = {"datasheet_table.rst": table.encode()}

    macro = configs[0]
    folder = run_folder / macro.name
    check_commit(folder, identity, macro.corners)
    outputs["datasheet_drift.png"] = drift_plot(folder, macro, identity)
    outputs["datasheet_psrr.png"] = psrr_plot(folder, macro, identity)
    outputs["datasheet_wake.png"] = wake_plot(folder, macro, identity)
    outputs["datasheet_kick.png"] = kick_plot(folder, macro, identity)
    outputs["datasheet_mismatch.png"] = mismatch_plot(folder, macro, identity, figures[macro.name])
    gds = need_file(run_folder / "bgr" / "cells" / "bgr" / "flat.gds")
    if Path(layout).is_file() and Path(layout).stat().st_mtime < gds.stat().st_mtime:
        raise DatasheetError(f"{layout} is older than {gds}")
    outputs["datasheet_layout.png"] = layout_plot(layout, identity)
    for name, data in outputs.items():
        if name.endswith(".png") and len(data) > LARGEST_PICTURE:
            raise DatasheetError(f"{name} would be {len(data)} bytes, over {LARGEST_PICTURE}")
    return outputs, block


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet table and plots of a sign-off run")
    parser.add_argument("--run", required=True, help="folder of the run, holding run.txt, tafra/ and bgr/")
    parser.add_argument("--layout", required=True, help="picture of the run's drawn core from tools/layout_png.py")
    parser.add_argument("--config", action="append", help="sign-off configuration, the whole macro's first")
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    arguments = parser.parse_args(argv)
    try:
        outputs, block = build(arguments.run, arguments.layout, arguments.config or CONFIGS)
        readme = Path(arguments.readme)
        text = replace_block(need_file(readme).read_text(), block)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    for name, data in outputs.items():
        (Path(arguments.doc) / name).write_bytes(data)
        print(f"datasheet: wrote {Path(arguments.doc) / name} ({len(data)} bytes)")
    readme.write_text(text)
    print(f"datasheet: wrote the results table of {readme}")


if __name__ == "__main__":
    main()
