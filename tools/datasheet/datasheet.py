#!/usr/bin/env python3

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass

POST_MAX = 23
SERIALISER_BUDGET_PS = 20.0
BUDGET_CORNER = "ss"

PLOTS = [
    ("doc/channel_loss.png", None),
    ("doc/eye_ss_long.png", "runs/lane_ss_long.txt"),
    ("doc/deemph_ss.png", "runs/deemph_ss.txt"),
    ("doc/bathtub_ss_long.png", "runs/bathtub_ss_long.txt"),
    ("doc/train_tt.png", "runs/train_tt.txt"),
]

FLOW_RECORD = "runs/flow.txt"
FLOW_LAYOUT = "doc/flow_layout.png"
WINDOW_CORNER = "ss"
WINDOW_ENDS = ("early", "late")
RATE_20G_CORNERS = ("tt", "ss", "ff")
WORST_CORNER = "ss"

# what each bench's figures come from, and the netlist label that signoff gives them
BENCH_SOURCES = {
    "lane": ("schematic", "schematic"),
    "lane20": ("schematic", "schematic"),
    "lane_worst": ("schematic", "schematic"),
    "swing": ("schematic", "schematic"),
    "zout": ("schematic", "schematic"),
    "deemph": ("schematic", "schematic"),
    "wake": ("schematic", "schematic"),
    "skew": ("schematic", "schematic"),
    "seredge": ("schematic", "schematic"),
    "replica": ("schematic", "schematic"),
    "model": ("model on schematic tables", "schematic"),
    "logic": ("RTL", "configured"),
    "flow": ("routed logic", "configured"),
}

SLICE_PINS = [
    ("vddck", "supply", "0.7 V, clock buffers"),
    ("vddser", "supply", "0.7 V, latch-muxes and 4:1 muxes of both taps"),
    ("vdd", "supply", "0.7 V, pre-drivers, enables, idle gating and keeper gates"),
    ("vs", "supply", "0.45 V driver rail, 200 pF on-die bypass (scaled by cscale)"),
    ("vss", "ground", "common ground"),
    ("dm0 to dm7", "in", "main-tap word at 2 GHz, dm0 sent first; bits 0, 1, 4 and 5 are taken on the "
     "falling edge of ck2i and bits 2, 3, 6 and 7 on the falling edge of ck2q"),
    ("dp0 to dp7", "in", "post-tap word, the main stream one bit later, taken as dm"),
    ("ck2i, ck2q", "in", "2 GHz clocks of the latch-muxes, ck2q 125 ps after ck2i"),
    ("ck4p0, ck4p90, ck4p180, ck4p270", "in",
     "4 GHz phases of the 4:1 mux; window k is open while phase k is high and phase k+1 low"),
    ("idle", "in", "electrical idle when high: every leg off, the keeper holds both pads near vs/2"),
    ("post0 to post4", "in", "post segment selects of 1, 2, 4, 8 and 8 units, decoded from the post code"),
    ("pu0 to pu7", "in", "pull-up trim code, pu0 the least significant bit"),
    ("pd0 to pd7", "in", "pull-down trim code, pd0 the least significant bit"),
    ("txp, txn", "out", "differential output pads, 200 fF each with ESD (scaled by cscale)"),
]

CALIBRATION_PINS = [
    ("tx_replica", "vdd, vs, vss", "supply", "as the slice"),
    ("tx_replica", "zq", "pad", "external 50 ohm 1% resistor to vss, with its own 200 fF pad"),
    ("tx_replica", "ri", "out", "inner node where PU2 meets the replica pull-down, for test"),
    ("tx_replica", "rep_out, rep_tap", "out", "zq or ri as rep_mode selects, and the divider tap, to the comparator"),
    ("tx_replica", "rep_en, rep_mode", "in", "replica enable; 0 calibrates the pull-up at zq, 1 the pull-down at ri"),
    ("tx_replica", "pu0 to pu7, pu_half", "in", "replica pull-up code (PU1, or PU2 in mode 1) and its half-weight leg"),
    ("tx_replica", "pd0 to pd7, pd_half", "in", "replica pull-down code and its half-weight leg"),
    ("tx_cmp", "vdd, vss", "supply", "0.7 V and ground"),
    ("tx_cmp", "inp, inm", "in", "inputs, from rep_out and rep_tap"),
    ("tx_cmp", "ck", "in", "ck500; the comparator evaluates while ck is low and en high"),
    ("tx_cmp", "en", "in", "cmp_en of the logic"),
    ("tx_cmp", "swap", "in", "cmp_swap of the logic, inputs exchanged in the second pass"),
    ("tx_cmp", "out", "out", "decision, sampled by a flop into cmp_out"),
]


def at_root(root, relative):
    return relative if root in ("", ".") else os.path.join(root, relative)


class DatasheetError(Exception):
    pass


def fail(message):
    raise DatasheetError(message)


def collect(problems, function, *args):
    try:
        return function(*args)
    except DatasheetError as error:
        problems.append(str(error))
        return None


def check_problems(problems, heading):
    if problems:
        unique = [problem.replace("\n", "\n  ") for problem in dict.fromkeys(problems)]
        fail(heading + ":\n  " + "\n  ".join(unique))


# numbers

def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.2e}"
    return text


def signed(value):
    text = number(value)
    return "+" + text if value > 0 else text


def temp_text(value):
    return str(int(value)) if float(value).is_integer() else str(value)


# signoff writes a setting of a run as wl=2 or wl=2.0; both read as wl=2
def where_text(where, origin):
    parts = where.split()
    if not parts:
        fail(f"{origin}: empty place")
    out = [parts[0]]
    for part in parts[1:]:
        match = re.fullmatch(r"([a-z]+)=([-+0-9.eE]+)", part)
        if not match:
            fail(f"{origin}: unparsed setting {part!r} in {where!r}")
        try:
            out.append(f"{match.group(1)}={temp_text(float(match.group(2)))}")
        except ValueError:
            fail(f"{origin}: setting {part!r} is not a number")
    return " ".join(out)


def limit_text(minimum, maximum):
    if minimum is not None and maximum is not None:
        return f"{number(minimum)} to {number(maximum)}"
    if minimum is not None:
        return f"at least {number(minimum)}"
    return f"at most {number(maximum)}"


# distance to the nearer limit, negative when the limit is broken
def margin(value, minimum, maximum):
    if minimum is None and maximum is None:
        fail("a row with neither min nor max has no margin")
    sides = []
    if minimum is not None:
        sides.append(value - minimum)
    if maximum is not None:
        sides.append(maximum - value)
    return min(sides)


def worst(values, minimum, maximum):
    if not values:
        fail("no value to take the worst of")
    chosen = None
    for value in values:
        distance = margin(value, minimum, maximum)
        if chosen is None or distance < chosen[1]:
            chosen = (value, distance)
    return chosen


def movement(margin_before, margin_after):
    return margin_after - margin_before


# records

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
CALIBRATE_LINE = re.compile(r"^calibrate: [a-z]+, pu \d+, pd \d+, comparator offset [-+0-9.eE]+ mV$")
VERDICT_LINE = re.compile(r"^row ([a-z0-9_]+), (met|missed|not measured)\b")


@dataclass
class Record:
    path: str
    comments: list
    figures: dict

    @property
    def first(self):
        return self.comments[0]

    def values(self, name):
        if name not in self.figures:
            fail(f"{self.path}: no figure {name}")
        return self.figures[name]

    def value(self, name):
        values = self.values(name)
        if len(values) != 1:
            fail(f"{self.path}: {name} is printed {len(values)} times, once expected")
        return values[0]

    def command(self):
        match = re.match(r"(?:generated by|command:) (.+?)(?: \((.+?)\))?(?:,|$)", self.first)
        if not match:
            fail(f"{self.path}:1: the first line names no command: {self.first!r}")
        command, inner = match.group(1), match.group(2)
        if command == "make wireload":
            if not inner:
                fail(f"{self.path}:1: no signoff command in {self.first!r}")
            return "make wireload: " + re.sub(r" --out \S+", "", inner)
        return command

    def exit_status(self):
        match = re.search(r"signoff exit status (\d+)", self.first)
        if not match:
            fail(f"{self.path}:1: no signoff exit status in {self.first!r}")
        return int(match.group(1))

    def verdicts(self):
        found = {}
        for comment in self.comments:
            if not comment.startswith("row "):
                continue
            match = VERDICT_LINE.match(comment)
            if not match:
                fail(f"{self.path}: unparsed verdict {comment!r}")
            found[match.group(1)] = match.group(2)
        return found


def read_record(path):
    if not os.path.isfile(path):
        fail(f"{path}: no such record")
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except UnicodeDecodeError as error:
        fail(f"{path}: not text ({error})")
    if not lines:
        fail(f"{path}: empty record")
    if not lines[0].startswith("# "):
        fail(f"{path}:1: a record starts with a comment that names its command")
    comments, figures = [], {}
    for line_number, line in enumerate(lines, 1):
        if line == "#":
            continue
        if line.startswith("# "):
            comments.append(line[2:])
            continue
        match = FIGURE_LINE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                fail(f"{path}:{line_number}: {match.group(1)} is not finite")
            figures.setdefault(match.group(1), []).append(value)
            continue
        # the calibrating benches print their codes on one plain line, which their records keep
        if CALIBRATE_LINE.match(line):
            continue
        fail(f"{path}:{line_number}: unparsed line {line!r}")
    if not figures:
        fail(f"{path}: no figures")
    return Record(path, comments, figures)


class Records:
    def __init__(self, root):
        self.root = root
        self.cache = {}

    def get(self, relative):
        if relative not in self.cache:
            record = read_record(at_root(self.root, relative))
            record.path = relative
            self.cache[relative] = record
        return self.cache[relative]

    def exists(self, relative):
        return os.path.isfile(at_root(self.root, relative))


# configuration

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    minimum: object
    maximum: object
    unit: str
    corners: list
    temps: object
    stretch: bool
    about: str
    project: bool
    wire: object = None

    def wheres(self, corners):
        places = []
        for corner in self.corners:
            if self.temps is None:
                places.append((corner, None, corner))
            else:
                for temp in self.temps:
                    places.append((corner, temp, f"{corner} temp={temp_text(temp)}"))
        if self.wire is not None:
            places = [(corner, temp, f"{where} wl={temp_text(self.wire)}") for corner, temp, where in places]
        return places


@dataclass
class Config:
    corners: dict
    rows: list
    benches: dict

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        fail(f"no row {name}")


def read_toml(path):
    if not os.path.isfile(path):
        fail(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        fail(f"{path}: {error}")


def make_row(entry, corner_names, project, path):
    name = entry.get("name")
    if not name:
        fail(f"{path}: a [[spec]] without a name")
    figure = entry.get("figure", "")
    if figure.count(".") != 1:
        fail(f"{path}: row {name}: figure {figure!r} is not BENCH.NAME")
    bench, figure_name = figure.split(".")
    minimum, maximum = entry.get("min"), entry.get("max")
    if minimum is None and maximum is None:
        fail(f"{path}: row {name} has neither min nor max")
    if minimum is not None and maximum is not None and minimum > maximum:
        fail(f"{path}: row {name}: min above max")
    corners = entry.get("corners", corner_names)
    for corner in corners:
        if corner not in corner_names:
            fail(f"{path}: row {name}: unknown corner {corner}")
    at = entry.get("at")
    temps = wire = None
    if at is not None:
        if not at or not set(at) <= {"temp", "wl"}:
            fail(f"{path}: row {name}: only temp and wl are read from at, not {sorted(at)}")
        if "temp" in at:
            temps = at["temp"] if isinstance(at["temp"], list) else [at["temp"]]
        if "wl" in at:
            wires = at["wl"] if isinstance(at["wl"], list) else [at["wl"]]
            if len(wires) != 1:
                fail(f"{path}: row {name}: one wire-load factor in at, not {wires}")
            wire = wires[0]
    if not entry.get("unit"):
        fail(f"{path}: row {name} has no unit")
    return Row(name, bench, figure_name, minimum, maximum, entry["unit"], list(corners), temps,
               bool(entry.get("stretch", False)), entry.get("about", name), project, wire)


def read_config(root):
    project_path = at_root(root, "signoff/tx.toml")
    project = read_toml(project_path)
    if "include" not in project:
        fail(f"{project_path}: no include of the limits")
    limits_path = at_root(root, project["include"])
    limits = read_toml(limits_path)

    corners = {}
    for entry in limits.get("corner", []):
        corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                        float(entry["temp"]), dict(entry.get("params", {})))
    if not corners:
        fail(f"{limits_path}: no corners")

    names = list(corners)
    rows = [make_row(entry, names, False, limits_path) for entry in limits.get("spec", [])]
    rows += [make_row(entry, names, True, project_path) for entry in project.get("spec", [])]
    seen = set()
    for row in rows:
        if row.name in seen:
            fail(f"row {row.name} is defined twice")
        seen.add(row.name)

    benches = {entry["name"]: entry for entry in project.get("bench", [])}
    return Config(corners, rows, benches)


def simulates_transistors(config, bench):
    entry = config.benches.get(bench)
    return entry is not None and bool(entry.get("cell")) and "no_corners" not in entry


def read_source(root):
    path = at_root(root, "runs/signoff/source.txt")
    if not os.path.isfile(path):
        fail(f"{path}: no such file; it names the run of table.md and values.csv")
    with open(path, encoding="utf-8") as handle:
        lines = [line.strip() for line in handle.read().splitlines() if line.strip()]
    if len(lines) != 1:
        fail(f"{path}: one line naming the run expected, found {len(lines)}")
    return lines[0]


def read_values(root, config):
    path = at_root(root, "runs/signoff/values.csv")
    if not os.path.isfile(path):
        fail(f"{path}: no such file")
    units = {row.name: row.unit for row in config.rows}
    values = {}
    with open(path, newline="", encoding="utf-8") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            fail(f"{path}:1: unexpected header {header}")
        for line_number, fields in enumerate(reader, 2):
            if len(fields) != 5:
                fail(f"{path}:{line_number}: {len(fields)} fields, 5 expected")
            name, where, text, unit, netlist = fields
            where = where_text(where, f"{path}:{line_number}")
            if name not in units:
                fail(f"{path}:{line_number}: unknown row {name}")
            if unit != units[name]:
                fail(f"{path}:{line_number}: unit {unit!r} where row {name} has {units[name]!r}")
            try:
                value = float(text)
            except ValueError:
                fail(f"{path}:{line_number}: value {text!r} is not a number")
            if not math.isfinite(value):
                fail(f"{path}:{line_number}: value {text!r} is not finite")
            values.setdefault(name, {}).setdefault(where, []).append((value, netlist))
    return values


def parse_limit_text(text):
    minimum = maximum = None
    for part in [piece.strip() for piece in text.split(",")]:
        match = re.fullmatch(r"at (least|most) ([-+0-9.eE]+)", part)
        if not match:
            fail(f"unparsed limit {text!r}")
        if match.group(1) == "least":
            minimum = float(match.group(2))
        else:
            maximum = float(match.group(2))
    return minimum, maximum


def read_table(root, config):
    path = at_root(root, "runs/signoff/table.md")
    if not os.path.isfile(path):
        fail(f"{path}: no such file")
    by_about = {}
    for row in config.rows:
        if row.about in by_about:
            fail(f"rows {by_about[row.about].name} and {row.name} share their about text")
        by_about[row.about] = row
    with open(path, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    expected = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    if not lines or lines[0] != expected:
        fail(f"{path}:1: unexpected header")
    table = {}
    for line_number, line in enumerate(lines[2:], 3):
        if not line.startswith("|") or not line.endswith("|"):
            fail(f"{path}:{line_number}: unparsed line {line!r}")
        cells = [cell.strip() for cell in line[1:-1].split("|")]
        if len(cells) != 8:
            fail(f"{path}:{line_number}: {len(cells)} columns, 8 expected")
        about, limit, worst_text, unit, where, least, greatest, status = cells
        if about not in by_about:
            fail(f"{path}:{line_number}: no row is about {about!r}")
        row = by_about[about]
        minimum, maximum = parse_limit_text(limit)
        if (minimum, maximum) != (row.minimum, row.maximum):
            fail(f"{path}:{line_number}: limit {limit!r} differs from row {row.name}'s")
        match = re.match(r"(met|missed|not measured)\b", status)
        if not match:
            fail(f"{path}:{line_number}: unparsed status {status!r}")
        entry = {"status": match.group(1), "text": status}
        if match.group(1) != "not measured":
            try:
                entry["least"], entry["greatest"] = float(least), float(greatest)
            except ValueError:
                fail(f"{path}:{line_number}: least {least!r} or greatest {greatest!r} is not a number")
        table[row.name] = entry
    return table


def read_pending(root):
    path = at_root(root, "signoff/pending")
    if not os.path.isfile(path):
        fail(f"{path}: no such file")
    reasons = {}
    with open(path, encoding="utf-8") as handle:
        for line in handle.read().splitlines():
            if not line.strip() or line.startswith("#"):
                continue
            key, _, reason = line.partition(" ")
            reasons[key] = reason.strip()
    return reasons


def close(a, b):
    return abs(a - b) <= 1e-4 * max(abs(a), abs(b)) + 1e-12


# the recorded table and values must come from one run of the same rows
def check_signoff_run(config, values, table):
    for row in config.rows:
        if row.name not in table:
            fail(f"runs/signoff/table.md: no line for row {row.name}")
        entry = table[row.name]
        found = values.get(row.name, {})
        if entry["status"] == "not measured":
            if found:
                fail(f"runs/signoff/values.csv holds values of {row.name}, which table.md lists as not measured")
            continue
        expected = [where for _, _, where in row.wheres(config.corners)]
        if sorted(found) != sorted(expected):
            fail(f"runs/signoff/values.csv: row {row.name} has values at {sorted(found)}, "
                 f"its corners are {sorted(expected)}")
        every = [value for where in found for value, _ in found[where]]
        if not close(min(every), entry["least"]) or not close(max(every), entry["greatest"]):
            fail(f"runs/signoff/table.md: row {row.name} spans {entry['least']} to {entry['greatest']}, "
                 f"values.csv {min(every)} to {max(every)}")
        holds = all(margin(value, row.minimum, row.maximum) >= 0 for value in every)
        if holds != (entry["status"] == "met"):
            fail(f"runs/signoff/table.md: row {row.name} is {entry['status']}, its values say otherwise")
        source = BENCH_SOURCES.get(row.bench)
        if source is None:
            fail(f"row {row.name}: bench {row.bench} has no stated source")
        for where in found:
            for _, netlist in found[where]:
                if netlist != source[1]:
                    fail(f"runs/signoff/values.csv: row {row.name} at {where} is from {netlist!r}, "
                         f"{source[1]!r} expected")


# margins at doubled wire loads

@dataclass
class Cell:
    row: Row
    where: str
    corner: str
    before: tuple
    after: tuple
    record: str

    @property
    def moved(self):
        return movement(self.before[1], self.after[1])


def wireload_name(config, records, bench, corner, temp, folder):
    own = config.corners[corner].temp
    plain = f"{folder}/{bench}_{corner}.txt"
    tagged = f"{folder}/{bench}_{corner}_temp{temp_text(own if temp is None else temp)}.txt"
    candidates = [tagged] if temp is not None and float(temp) != own else [plain, tagged]
    found = [name for name in candidates if records.exists(name)]
    if not found:
        fail(f"no wire-load record of {bench} at {corner}"
             f"{'' if temp is None else ' temp=' + temp_text(temp)} ({' or '.join(candidates)})")
    if len(found) > 1:
        fail(f"two wire-load records for one run: {' and '.join(found)}")
    return found[0]


def margin_cells(config, records, values, folder):
    cells, problems, left_out = [], [], []
    for row in config.rows:
        if row.stretch:
            left_out.append((row, "stretch"))
            continue
        if not simulates_transistors(config, row.bench):
            left_out.append((row, "no transistors" if row.bench in config.benches else "not built"))
            continue
        if row.wire is not None:
            left_out.append((row, f"held at wl = {temp_text(row.wire)} in every run"))
            continue
        for corner, temp, where in row.wheres(config.corners):
            try:
                found = values.get(row.name, {}).get(where)
                if not found:
                    fail(f"runs/signoff/values.csv: no value of {row.name} at {where}")
                before = worst([value for value, _ in found], row.minimum, row.maximum)
                name = wireload_name(config, records, row.bench, corner, temp, folder)
                after = worst(records.get(name).values(row.figure), row.minimum, row.maximum)
                cells.append(Cell(row, where, corner, before, after, name))
            except DatasheetError as error:
                problems.append(str(error))
    check_problems(problems, "the margin table is incomplete")
    check_verdicts(cells, records)
    return cells, left_out


# signoff's verdict at wl = 2 must agree with the margins computed here
def check_verdicts(cells, records):
    groups = {}
    for cell in cells:
        groups.setdefault((cell.row.name, cell.corner), []).append(cell)
    problems = []
    for (name, corner), group in groups.items():
        holds = all(cell.after[1] >= 0 for cell in group)
        for cell in group:
            verdict = records.get(cell.record).verdicts().get(name)
            if verdict is None:
                problems.append(f"{cell.record}: no verdict of signoff on row {name}")
            elif verdict == "not measured":
                problems.append(f"{cell.record}: signoff measured no value of row {name} at {corner}")
            elif (verdict == "met") != holds:
                problems.append(f"{cell.record}: signoff finds row {name} {verdict} at {corner}, "
                                f"the figures give a margin of {number(min(c.after[1] for c in group))}")
    check_problems(problems, "the wire-load records disagree with signoff")


@dataclass
class Budget:
    label: str
    where: str
    limit: float
    before: tuple
    after: tuple
    before_record: str
    after_record: str

    @property
    def moved(self):
        return movement(self.before[1], self.after[1])


def least_window(record, kind):
    names = [f"{kind}_w{window}_ps" for window in range(4)]
    chosen = None
    for name in names:
        value = record.value(name)
        if chosen is None or value < chosen[0]:
            chosen = (value, name)
    extra = [name for name in record.figures if re.fullmatch(kind + r"_w\d+_ps", name) and name not in names]
    if extra:
        fail(f"{record.path}: windows beyond four: {extra}")
    return chosen


def serialiser_budgets(records, folder):
    before_name = f"runs/sertiming_{BUDGET_CORNER}.txt"
    after_name = f"{folder}/sertiming_{BUDGET_CORNER}.txt"
    problems = []
    before = collect(problems, records.get, before_name)
    after = collect(problems, records.get, after_name)
    check_problems(problems, "the serialiser timing budget has no records")
    if after.exit_status() != 0:
        fail(f"{after_name}: the serialiser timing bench failed (signoff exit status {after.exit_status()})")
    budgets = []
    for kind, label in (("setup", "Least setup at a 4:1 mux window"), ("hold", "Least hold at a 4:1 mux window")):
        first, second = least_window(before, kind), least_window(after, kind)
        budgets.append(Budget(label, BUDGET_CORNER, SERIALISER_BUDGET_PS,
                              (first[0], first[0] - SERIALISER_BUDGET_PS, first[1]),
                              (second[0], second[0] - SERIALISER_BUDGET_PS, second[1]),
                              before_name, after_name))
    return budgets


# energy

SUPPLIES = [
    ("energy_vddck_pj_per_bit", "clock buffers (vddck)"),
    ("energy_vddser_pj_per_bit", "serialiser taps (vddser)"),
    ("energy_vddpre_pj_per_bit", "pre-drivers (vdd)"),
]


def energy_by_block(record):
    total = record.value("energy_pj_per_bit")
    legs = record.value("energy_vsb_pj_per_bit")
    split = [name for name, _ in SUPPLIES if name in record.figures]
    if split and len(split) != len(SUPPLIES):
        fail(f"{record.path}: only {split} of the CMOS supplies")
    if split:
        parts = [record.value(name) for name, _ in SUPPLIES]
        cmos = sum(parts)
    elif "energy_vddip_pj_per_bit" in record.figures:
        parts = None
        cmos = record.value("energy_vddip_pj_per_bit")
    else:
        fail(f"{record.path}: no energy of the CMOS supplies")
    if abs(cmos + legs - total) > 1e-3 * total:
        fail(f"{record.path}: the supplies add up to {number(cmos + legs)} pJ/bit, the total is {number(total)}")
    return parts, cmos, legs, total


# sources of the static sections

def read_text(root, relative):
    path = at_root(root, relative)
    if not os.path.isfile(path):
        fail(f"{path}: no such file")
    with open(path, encoding="utf-8") as handle:
        return handle.read()


def subckt_ports(root, relative, name):
    text = read_text(root, relative)
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for follow in lines[index + 1:]:
                if not follow.startswith("+"):
                    break
                ports += follow[1:].split()
            return [port for port in ports if "=" not in port]
    fail(f"{relative}: no .subckt {name}")


def expand(names):
    ports = []
    for part in names.split(","):
        part = part.strip()
        match = re.fullmatch(r"([a-z_]+?)(\d+) to \1(\d+)", part)
        if match:
            ports += [f"{match.group(1)}{index}" for index in range(int(match.group(2)), int(match.group(3)) + 1)]
        else:
            ports.append(part)
    return ports


def check_described(relative, ports, described):
    missing = [port for port in ports if port not in described]
    stale = [port for port in described if port not in ports]
    if missing or stale:
        fail(f"{relative}: ports not described {missing}, described but absent {stale}")


def sv_ports(root, relative, module):
    text = read_text(root, relative)
    match = re.search(r"module\s+" + module + r"\s*\((.*?)\);", text, re.S)
    if not match:
        fail(f"{relative}: no module {module}")
    ports = {}
    for line in match.group(1).splitlines():
        line = line.split("//")[0].strip().rstrip(",")
        if not line:
            continue
        port = re.fullmatch(r"(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", line)
        if not port:
            fail(f"{relative}: unparsed port {line!r}")
        ports[port.group(3)] = ("in" if port.group(1) == "input" else "out",
                                int(port.group(2)) + 1 if port.group(2) else 1)
    return ports


def rst_section(text, title, relative):
    lines = text.splitlines()
    for index in range(len(lines) - 1):
        if lines[index] == title and re.fullmatch(r"-+", lines[index + 1]):
            body = []
            for line_index in range(index + 2, len(lines)):
                following = lines[line_index + 1] if line_index + 1 < len(lines) else ""
                if re.fullmatch(r"-+", following) and lines[line_index].strip():
                    break
                body.append(lines[line_index])
            return body
    fail(f"{relative}: no section {title}")


def list_tables(body):
    tables, current = [], None
    for line in body:
        if line.startswith(".. list-table::"):
            current = []
            tables.append(current)
            continue
        if current is None:
            continue
        if line.startswith("   * - "):
            current.append([line[7:].strip()])
        elif line.startswith("     - ") or line == "     -":
            current[-1].append(line[7:].strip())
        elif line.startswith("       ") and current:
            current[-1][-1] += " " + line.strip()
        elif line.strip() and not line.startswith("   :"):
            current = None
    return tables


def logic_ports(root):
    relative = "doc/logic.rst"
    body = rst_section(read_text(root, relative), "Ports", relative)
    tables = list_tables(body)
    if len(tables) != 1 or tables[0][0] != ["Port", "Dir", "Width", "Domain", "Function"]:
        fail(f"{relative}: the Ports section holds no port table")
    rows = tables[0][1:]
    ports = sv_ports(root, "rtl/tx_top.sv", "tx_top")
    described = {}
    for cells in rows:
        if len(cells) != 5:
            fail(f"{relative}: port row {cells} has {len(cells)} cells")
        for name in [part.strip() for part in cells[0].split(",")]:
            described[name] = (cells[1], int(cells[2]))
    check_described("rtl/tx_top.sv", list(ports), described)
    for name, shape in ports.items():
        if described[name] != shape:
            fail(f"doc/logic.rst: port {name} is {described[name]}, rtl/tx_top.sv has {shape}")
    return rows


def register_section(root):
    relative = "doc/logic.rst"
    body = rst_section(read_text(root, relative), "Registers", relative)
    tables = list_tables(body)
    if not tables or tables[0][0][:2] != ["Address", "Name"]:
        fail(f"{relative}: the Registers section holds no register table")
    names = {}
    for cells in tables[0][1:]:
        names[cells[1]] = cells[0]
    source = read_text(root, "rtl/tx_regs.sv")
    declared = re.findall(r"\b([A-Z][A-Z_]*) = 6'h([0-9a-fA-F]{2})", source)
    if not declared:
        fail("rtl/tx_regs.sv: no register addresses")
    for name, address in declared:
        if names.get(name, "").lower() != f"0x{address.lower()}":
            fail(f"doc/logic.rst: register {name} is at {names.get(name, 'no address')}, "
                 f"rtl/tx_regs.sv puts it at 0x{address}")
    while body and not body[-1].strip():
        body.pop()
    while body and not body[0].strip():
        body.pop(0)
    return body


def block_diagram(root):
    text = read_text(root, "README.md")
    match = re.search(r"^```\n(.*?)^```", text, re.S | re.M)
    if not match:
        fail("README.md: no block diagram")
    return match.group(1).rstrip("\n").splitlines()


def check_plot(root, relative):
    path = at_root(root, relative)
    if not os.path.isfile(path):
        fail(f"{relative}: no such plot")
    with open(path, "rb") as handle:
        if handle.read(8) != b"\x89PNG\r\n\x1a\n":
            fail(f"{relative}: not a PNG")
    return True


# writing

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            text = str(cell)
            if not text:
                fail(f"blank cell in a table row {cells}")
            lines.append(("   * - " if index == 0 else "     - ") + text)
    lines.append("")
    return lines


def heading(title, mark):
    return [title, mark * len(title), ""]


def paragraph(text):
    words, lines, current = text.split(), [], ""
    for word in words:
        if current and len(current) + 1 + len(word) > 100:
            lines.append(current)
            current = word
        else:
            current = f"{current} {word}" if current else word
    if current:
        lines.append(current)
    return lines + [""]


def names_list(items):
    items = list(items)
    if not items:
        fail("an empty list in the text")
    if len(items) == 1:
        return items[0]
    return ", ".join(items[:-1]) + " and " + items[-1]


def record_label(name):
    return os.path.splitext(os.path.basename(name))[0]


def value_at(entries):
    values = [value for value, _ in entries]
    if len(values) == 1:
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))}"


# the logic's output window

def window_margins(arrival_min, arrival_max, window_min, window_max):
    if not window_min < window_max:
        fail(f"the latch-muxes' window {number(window_min)} to {number(window_max)} ps is empty")
    if arrival_min > arrival_max:
        fail(f"the earliest output arrival {number(arrival_min)} ps is later than the latest {number(arrival_max)} ps")
    return arrival_min - window_min, window_max - arrival_max


def lane_summary(record):
    bits, errors = record.value("bits"), record.value("errors")
    if bits < 1 or errors < 0 or errors > bits or bits != int(bits) or errors != int(errors):
        fail(f"{record.path}: {number(errors)} errors in {number(bits)} bits is not a count")
    return [number(bits), number(errors), number(record.value("eye_height_mv")), number(record.value("eye_width_ui"))]


class Datasheet:
    def __init__(self, root, folder):
        self.root = root
        self.folder = folder
        self.records = Records(root)

    def build(self, out_dir):
        config = read_config(self.root)
        self.config = config
        source = read_source(self.root)
        values = read_values(self.root, config)
        table = read_table(self.root, config)
        pending = read_pending(self.root)
        check_signoff_run(config, values, table)

        problems = []
        margins = collect(problems, margin_cells, config, self.records, values, self.folder)
        budgets = collect(problems, serialiser_budgets, self.records, self.folder)
        energy = collect(problems, self.energy_rows)
        plots = collect(problems, self.plot_blocks, out_dir)
        timing = collect(problems, self.timing_rows)
        assumptions = collect(problems, self.model_assumptions)
        flow = collect(problems, self.flow_section, out_dir)
        window = collect(problems, self.window_section)
        fast = collect(problems, self.rate_20g_section)
        patterns = collect(problems, self.patterns_section, values)
        check_problems(problems, "the datasheet cannot be written")

        lines = [".. Generated by make datasheet (tools/datasheet/datasheet.py) from runs/, signoff/, "
                 "cells/, rtl/, README.md", "   and doc/logic.rst. Do not edit; run make datasheet again.", ""]
        lines += self.function_section()
        lines += self.ports_section(timing)
        lines += heading("Register map", "-")
        lines += paragraph("The registers belong to the logic (tx_top, module tx_regs) and are reached through "
                           "reg_wr, reg_addr, reg_wdata and reg_rdata in the ck500 domain. The map below is "
                           "that of the Logic manual (Registers).")
        lines += register_section(self.root) + [""]
        lines += self.conditions_section()
        lines += self.characteristics_section(values, table, pending, source)
        lines += self.margins_section(margins, budgets)
        lines += self.energy_section(energy)
        lines += patterns
        lines += flow + window + fast
        lines += heading("Plots", "-") + plots
        lines += self.limits_section(values, assumptions)
        return "\n".join(lines).rstrip("\n") + "\n"

    # sections

    def function_section(self):
        lines = heading("espalier-tx transmitter slice", "=")
        lines += paragraph(
            "espalier-tx is a 16 Gb/s NRZ transmitter slice for the SerDes ports of a switch ASIC, designed at "
            "transistor level on the ASAP7 predictive FinFET models (nmos_lvt and pmos_lvt, l = 20 nm). The logic "
            "delivers 8-bit words at 2 GHz for a main and a post tap. Each tap is serialised by four CMOS "
            "latch-muxes at 2 GHz and a static quarter-rate 4:1 mux whose four windows are pulses that the clock "
            "buffers form once from the four 4 GHz phases for both taps. "
            "The driver is a low-swing push-pull stage whose NMOS pull-up and pull-down legs run in triode from "
            "the 0.45 V rail Vs, which carries a 200 pF on-die bypass.")
        lines += paragraph(
            "The driver has 64 equal units a side in six segments of 41 (main), 1, 2, 4, 8 and 8 units. A post "
            "code k from 0 to 23 gives k units the inverted previous bit, so the post-cursor weight is k/64 and "
            "the output impedance does not change with k. One base leg and eight binary trim legs per segment "
            "and side set the pull-up and pull-down impedance from an 8-bit code each. A replica of the legs and "
            "a StrongARM comparator calibrate both codes against an external 50 ohm 1% resistor at the zq pad, "
            "in two passes with the comparator's inputs swapped, so that its offset cancels without a trim. The "
            "logic (SystemVerilog) runs the calibration, trains the post code against the far-end slicer's error "
            "signs and holds the registers.")
        lines += ["::", ""] + ["   " + line if line else "" for line in block_diagram(self.root)] + [""]
        return lines

    def ports_section(self, timing):
        lines = heading("Pins and ports", "-")
        lines += paragraph("The analog slice is the subcircuit tx_slice. Its inputs are CMOS levels from the "
                           "logic and the clock tree at vdd.")
        ports = subckt_ports(self.root, "cells/tx_slice.sp", "tx_slice")
        described = [port for names, _, _ in SLICE_PINS for port in expand(names)]
        check_described("cells/tx_slice.sp", ports, described)
        lines += list_table(["Pin", "Direction", "Function"], [list(pin) for pin in SLICE_PINS], [22, 10, 68])

        lines += paragraph("The calibration blocks sit beside the slice: the replica tx_replica, with the zq pad, "
                           "and the comparator tx_cmp.")
        for block, relative in (("tx_replica", "cells/tx_replica.sp"), ("tx_cmp", "cells/tx_cmp.sp")):
            ports = subckt_ports(self.root, relative, block)
            described = [port for owner, names, _, _ in CALIBRATION_PINS if owner == block for port in expand(names)]
            check_described(relative, ports, described)
        lines += list_table(["Block", "Pin", "Direction", "Function"], [list(pin) for pin in CALIBRATION_PINS],
                            [14, 22, 10, 54])

        lines += paragraph("The logic's top module is tx_top. Its ports, as in the Logic manual (Ports):")
        lines += list_table(["Port", "Dir", "Width", "Domain", "Function"],
                            [[cell if cell else "none" for cell in row] for row in logic_ports(self.root)],
                            [22, 6, 6, 10, 56])

        lines += paragraph("Input timing of the serialiser, from its timing bench on the schematic at each corner:")
        lines += timing
        return lines

    def timing_rows(self):
        corners = list(self.config.corners)
        records = {corner: self.records.get(f"runs/sertiming_{corner}.txt") for corner in corners}
        rows = [
            ("Word arrival window after the ck2i rising edge", "dm_arrival_min_ps", "dm_arrival_max_ps"),
            ("ck4p0 rising edge after the ck2i rising edge", "phase_min_ps", "phase_max_ps"),
        ]
        body = []
        for label, low, high in rows:
            body.append([label] + [f"{number(records[c].value(low))} to {number(records[c].value(high))}"
                                   for c in corners] + ["ps"])
        for label, name in (("Latch-mux clock to out", "clk_to_out_ps"), ("Clock buffer phase error", "phase_error_ps")):
            body.append([label] + [number(records[c].value(name)) for c in corners] + ["ps"])
        runs = ", ".join(f"``{records[c].command()}``" for c in corners)
        return list_table(["Figure"] + corners + ["Unit"], body) + paragraph(f"Runs: {runs} (runs/sertiming_C.txt).")

    def conditions_section(self):
        config = self.config
        lines = heading("Operating conditions", "-")
        lines += paragraph(
            "The core supply is 0.7 V and the driver rail Vs 0.45 V, each 5% either way, over -40 to 105 C. "
            "Resistors and capacitors other than the calibration reference are ideal and spread by 20% either "
            "way through rscale and cscale. Every row of the specification holds at the three corners below "
            "unless the row names fewer.")
        body = []
        for corner in config.corners.values():
            params = corner.params
            for key in ("vs", "rscale", "cscale"):
                if key not in params:
                    fail(f"corner {corner.name} has no {key}")
            body.append([corner.name, corner.process, number(corner.vdd), number(params["vs"]),
                         temp_text(corner.temp), number(params["rscale"]), number(params["cscale"])])
        lines += list_table(["Corner", "Process", "vdd (V)", "vs (V)", "Temperature (C)", "rscale", "cscale"], body)
        crossed = [row for row in config.rows if row.temps is not None]
        if crossed:
            places = sorted({f"{corner} at {temp_text(temp)} C" for row in crossed
                             for corner, temp, _ in row.wheres(config.corners)})
            lines += paragraph(f"Rows held beyond the three corners ({names_list(places)}): "
                               f"{names_list('``' + row.name + '``' for row in crossed)}.")
        lines += paragraph("The bench feeds Vs through 1 nH and 0.2 ohm. The channels, the bench inductor and the "
                           "termination resistors do not spread with the corners.")
        return lines

    def characteristics_section(self, values, table, pending, source):
        config = self.config
        lines = heading("Electrical characteristics", "-")
        lines += paragraph(
            f"Figures at the nominal wire loads come from one full sign-off run ({source}). Its table and values are "
            "kept in runs/signoff/. Minimum and maximum are taken over the corners of each row, with the corner in "
            "parentheses, and the typical figure is the one at tt. A row printed several times at a corner "
            "(zout over its mismatch cases and both sides) gives its range. The flow rows come from the routed "
            "logic with its extracted parasitics, and no other figure comes from an extracted layout.")
        body, unmeasured = [], []
        for row in config.rows:
            entry = table[row.name]
            if entry["status"] == "not measured":
                unmeasured.append(row)
                continue
            found = values[row.name]
            flat = [(value, where) for where in found for value, _ in found[where]]
            low = min(flat, key=lambda pair: pair[0])
            high = max(flat, key=lambda pair: pair[0])
            typical = value_at(found["tt"]) if "tt" in found else "not at tt"
            status = entry["status"] + (" (stretch)" if row.stretch else "")
            corners = ", ".join(found)
            body.append([f"``{row.name}``: {row.about}", limit_text(row.minimum, row.maximum),
                         f"{number(low[0])} ({low[1]})", typical, f"{number(high[0])} ({high[1]})",
                         row.unit, f"{row.bench}: {corners}", BENCH_SOURCES[row.bench][0], status])
        lines += list_table(["Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Bench: corners", "Source", "Status"],
                            body, [30, 10, 9, 9, 9, 6, 11, 9, 7])
        missed = [row for row in config.rows if table[row.name]["status"] == "missed"]
        if missed:
            items = []
            for row in missed:
                if f"tx:spec:{row.name}" not in pending and not row.stretch:
                    fail(f"row {row.name} is missed and signoff/pending does not list it")
                for where, entries in values[row.name].items():
                    value, distance = worst([value for value, _ in entries], row.minimum, row.maximum)
                    if distance < 0:
                        items.append(f"``{row.name}`` at {where} ({number(value)} {row.unit} against "
                                     f"{limit_text(row.minimum, row.maximum)})")
            lines += paragraph(f"Missed in this run: {names_list(items)}. A missed row stands in the pending list "
                               "of the sign-off configuration, which gives its best figure.")
        if unmeasured:
            lines += paragraph("Not measured in this run:")
            for row in unmeasured:
                reason = pending.get(f"tx:spec:{row.name}") or pending.get(f"bench_{row.bench}")
                if reason is None:
                    fail(f"row {row.name} is not measured and signoff/pending gives no reason")
                lines += [f"* ``{row.name}`` ({'stretch, ' if row.stretch else ''}{row.about}): {reason}"]
            lines += [""]
        return lines

    def margins_section(self, cells, budgets):
        cells, left_out = cells
        lines = heading("Margins at doubled wire loads", "-")
        lines += paragraph(
            "Every local net of the slice carries an estimated wire load of 0.15 fF, scaled by cscale, and a net "
            "that runs past n units carries n times that. The parameter wl multiplies every one of these loads. "
            "No analog block is drawn on this kit, so the layout step of the slice is a study with every wire "
            "load doubled (wl = 2). ``make wireload`` runs each transistor bench again at the corners of its "
            "rows, its codes from calibration and training on the model at wl = 2 unless the run's command "
            "gives them (a design run, listed with its command below), and records each run under "
            "runs/wireload/.")
        lines += paragraph(
            "The margin is the figure less the lower limit, or the upper limit less the figure, whichever is "
            "smaller, so a negative margin breaks the limit. A row printed several times at a corner shows its "
            "case of least margin. The movement is the margin at wl = 2 less the margin at wl = 1, so a negative "
            "movement is margin lost. Figures at wl = 1 are those of the sign-off run above, and every figure "
            "at wl = 2 is from the schematic or from the model on schematic tables, as its table says.")
        header = ["Row", "Where", "Limit", "wl = 1", "Margin", "wl = 2", "Margin", "Movement", "At wl = 2",
                  "Record at wl = 2"]
        widths = [18, 10, 12, 9, 8, 9, 8, 9, 7, 10]

        def verdict(distance):
            return "holds" if distance >= 0 else "fails"

        def table_rows(group):
            return [[f"``{cell.row.name}``", cell.where,
                     f"{limit_text(cell.row.minimum, cell.row.maximum)} {cell.row.unit}",
                     number(cell.before[0]), number(cell.before[1]), number(cell.after[0]), number(cell.after[1]),
                     signed(cell.moved), verdict(cell.after[1]), record_label(cell.record)] for cell in group]

        schematic = [cell for cell in cells if cell.row.bench != "model"]
        model = [cell for cell in cells if cell.row.bench == "model"]
        lines += heading("Transistor benches (schematic)", "~")
        lines += list_table(header, table_rows(schematic), widths)
        if model:
            lines += heading("Training on the link model (model)", "~")
            lines += paragraph("The model takes its tables from ngspice on the schematic at the same corner and "
                               "wire load, and runs the Verilated logic on them.")
            lines += list_table(header, table_rows(model), widths)

        lines += heading("Project budgets (schematic)", "~")
        lines += paragraph(
            f"The serialiser's budget is {number(SERIALISER_BUDGET_PS)} ps of setup and "
            f"{number(SERIALISER_BUDGET_PS)} ps of hold at every window of the 4:1 mux at {BUDGET_CORNER}. The "
            "figure is the least over the four windows, named as the serialiser timing bench prints it.")
        budget_rows = [[budget.label, budget.where, f"at least {number(budget.limit)} ps",
                        f"{number(budget.before[0])} ({budget.before[2]})", number(budget.before[1]),
                        f"{number(budget.after[0])} ({budget.after[2]})", number(budget.after[1]),
                        signed(budget.moved), verdict(budget.after[1]), record_label(budget.after_record)]
                       for budget in budgets]
        lines += list_table(["Budget"] + header[1:], budget_rows, widths)

        failing = [f"``{cell.row.name}`` at {cell.where} (margin {number(cell.after[1])} {cell.row.unit}"
                   f"{', failing at wl = 1 too' if cell.before[1] < 0 else ''})"
                   for cell in cells if cell.after[1] < 0]
        failing += [f"{budget.label.lower()} at {budget.where} (margin {number(budget.after[1])} ps)"
                    for budget in budgets if budget.after[1] < 0]
        if failing:
            lines += paragraph(f"At wl = 2 these fail: {names_list(failing)}.")
        else:
            lines += paragraph("Every row and budget above holds at wl = 2.")

        lines += paragraph("The runs at wl = 2, each recorded under runs/wireload/ with its command on the first "
                           "line:")
        used = sorted({cell.record for cell in cells} | {budget.after_record for budget in budgets})
        lines += list_table(["Record", "Command", "signoff exit status"],
                            [[record_label(name), f"``{self.records.get(name).command()}``",
                              str(self.records.get(name).exit_status())] for name in used], [30, 60, 10])
        reasons = {"stretch": "the stretch rows, which gate nothing",
                   "no transistors": "the rows whose bench simulates no transistor",
                   "not built": "the rows whose bench is not built yet"}
        held = sorted({why for _, why in left_out if why.startswith("held at wl")})
        for why in held:
            reasons[why] = f"the rows {why}, which have no run at wl = 1"
        groups = []
        for key, text in reasons.items():
            rows = [row.name for row, why in left_out if why == key]
            if rows:
                groups.append(f"{text} ({names_list('``' + name + '``' for name in rows)})")
        if groups:
            lines += paragraph(f"Left out of the tables are {names_list(groups)}.")
        return lines

    def energy_rows(self):
        rows, problems = [], []
        for corner in self.config.corners:
            for label, name in ((f"{corner}, wl = 1", f"runs/lane_{corner}_long.txt"),
                                (f"{corner}, wl = 2", f"{self.folder}/lane_{corner}.txt")):
                record = collect(problems, self.records.get, name)
                energy = collect(problems, energy_by_block, record) if record else None
                if energy is None:
                    continue
                parts, cmos, legs, total = energy
                split = [number(part) for part in parts] if parts else ["not split"] * len(SUPPLIES)
                rows.append([label] + split + [number(cmos), number(legs), number(total), name])
        check_problems(problems, "the energy table is incomplete")
        return rows

    def energy_section(self, rows):
        lines = heading("Energy per bit by block", "-")
        text = ("The lane integrates the current of each supply of the slice over its compared bits, from the CMOS "
                "2:1 stage to the pads, the clock buffers and the Vs rail included (PRBS-7, long channel, trained "
                "codes, schematic).")
        if any("not split" in row for row in rows):
            text += (" Records made before the slice took a supply for each CMOS block give the three CMOS "
                     "supplies together.")
        lines += paragraph(text + " All figures are in pJ/bit.")
        header = ["Corner"] + [label.capitalize() for _, label in SUPPLIES] + \
                 ["CMOS supplies together", "Driver legs (vs)", "Total", "Record"]
        lines += list_table(header, rows, [10, 10, 10, 10, 10, 10, 8, 32])
        return lines

    def flow_section(self, out_dir):
        record = self.records.get(FLOW_RECORD)
        serialiser = self.records.get(f"runs/sertiming_{WINDOW_CORNER}.txt")
        window_min, window_max = serialiser.value("dm_arrival_min_ps"), serialiser.value("dm_arrival_max_ps")
        arrival_min, arrival_max = record.value("output_arrival_min_ps"), record.value("output_arrival_max_ps")
        early, late = window_margins(arrival_min, arrival_max, window_min, window_max)
        derate = record.value("derate_pct")
        rows = [
            ["Standard cells", number(record.value("cells")), ""],
            ["Cell area", number(record.value("area_um2")), "um2"],
            ["Worst setup slack, slow corner", number(record.value("setup_slack_slow_ns")), "ns"],
            ["Worst hold slack, slow corner", number(record.value("hold_slack_slow_ns")), "ns"],
            ["Worst setup slack, fast corner", number(record.value("setup_slack_fast_ns")), "ns"],
            ["Worst hold slack, fast corner", number(record.value("hold_slack_fast_ns")), "ns"],
            ["Violations in the router's final check", number(record.value("route_violations")), ""],
            ["On-chip variation derate, cells and nets", number(derate), "%"],
            ["Earliest dm or dp arrival after the ck2i rising edge", number(arrival_min), "ps"],
            ["Latest dm or dp arrival after the ck2i rising edge", number(arrival_max), "ps"],
            ["Margin to the start of the latch-muxes' window", number(early), "ps"],
            ["Margin to the end of the latch-muxes' window", number(late), "ps"],
        ]
        present = check_plot(self.root, FLOW_LAYOUT)
        lines = heading("Logic implementation", "-")
        lines += paragraph(
            "The logic (tx_top with its registers, calibration, training, PRBS and serialiser) is placed and routed "
            "by the PDK's stock OpenROAD flow, timed at the slow and the fast Liberty corner one at a time, on "
            f"the routed database with extracted parasitics and a derate of {number(derate)}% on cells and nets "
            f"(``{record.command()}``, {record.path}). The dm and dp outputs are constrained to the window in which "
            f"the latch-muxes take a word, {number(window_min)} to {number(window_max)} ps after the ck2i rising "
            f"edge (the serialiser timing bench at {WINDOW_CORNER}, {serialiser.path}).")
        lines += list_table(["Figure", "Value", "Unit"], [row[:2] + [row[2] or "count"] for row in rows], [60, 20, 20])
        if present:
            target = os.path.relpath(at_root(self.root, FLOW_LAYOUT), out_dir)
            lines += [f".. figure:: {target}", "   :width: 70%", ""]
            lines += ["   " + line if line else "" for line in paragraph(
                f"Routed logic, drawn from the flow's final layout (``{record.command()}``).")]
        return lines

    def window_section(self):
        flow = self.records.get(FLOW_RECORD)
        rows = []
        for end in WINDOW_ENDS:
            relative = f"runs/lane_window_{WINDOW_CORNER}_{end}.txt"
            record = self.records.get(relative)
            target = record.value("target_arrival_ps")
            expected = flow.value("output_arrival_min_ps" if end == "early" else "output_arrival_max_ps")
            if not close(target, expected):
                fail(f"{relative}: target arrival {number(target)} ps is not the flow's {end} arrival "
                     f"{number(expected)} ps in {FLOW_RECORD}")
            rows.append([end.capitalize(), number(target), number(record.value("word_arrival_ps"))]
                        + lane_summary(record) + [relative])
        lines = heading("Lane at the ends of the output window", "-")
        lines += paragraph(
            f"The transistor lane runs at {WINDOW_CORNER} with its words reaching the slice's pins at the earliest "
            "and at the latest arrival that the routed logic gives for dm and dp (PRBS-7, long channel, trained "
            "codes, schematic, ``make lane-window``). The arrival is measured in the lane at the slice's pins, "
            "after the ck2i rising edge there.")
        lines += list_table(["End", "Flow's arrival (ps)", "Lane's arrival (ps)", "Bits", "Errors", "Eye height (mV)",
                             "Eye width (UI)", "Record"], rows, [8, 12, 12, 8, 8, 12, 10, 30])
        return lines

    def patterns_section(self, values):
        lane_eyes = values.get("eye_height", {})
        rows, jitter = [], []
        for corner in self.config.corners:
            relative = f"runs/model_bench_{corner}.txt"
            record = self.records.get(relative)
            lane = lane_eyes.get(corner)
            rows.append([corner, value_at(lane) if lane else "not run",
                         number(record.value("eye_height_long_mv")), number(record.value("eye_height_1e12_long_mv")),
                         number(record.value("eye_width_1e12_long_ui")), number(record.value("eye_height_1e15_long_mv")),
                         number(record.value("worst_eye_long_mv")), number(record.value("log10_ber_long")), relative])
            jitter.append([corner, number(record.value("slice_duty_distortion_ps")),
                           number(record.value("slice_edge_spread_ps")), number(record.value("slice_residual_rms_ps")),
                           relative])
        relative = f"runs/lane_worst_{WORST_CORNER}.txt"
        worst = self.records.get(relative)
        signed_off = values.get("worst_case_eye", {}).get(WORST_CORNER)
        agreement = values.get("worst_case_model_agreement", {}).get(WORST_CORNER)
        lines = heading("Eyes by pattern", "-")
        lines += paragraph(
            "The far-end eye of the long channel depends on the pattern. The transistor lane's eye is measured on "
            "its PRBS-7 bits (sign-off run), which never send a run longer than 7. The link model, on tables from "
            "the slice's own run at each corner and the trained codes, gives the noise-free eye on 1e6 bits of "
            "PRBS-31, the statistical eye at 1e-12 and 1e-15 with 1 mV rms of noise and the slicer's 0.625 ps rms "
            "of jitter, and the noise-free worst case with every cursor at its worst sign "
            "(``make model-bench CORNER=...``, model on schematic tables).")
        lines += list_table(["Corner", "Lane, PRBS-7 (mV)", "Model, PRBS-31 (mV)", "Statistical, 1e-12 (mV)",
                             "Width at 1e-12 (UI)", "Statistical, 1e-15 (mV)", "Worst case (mV)",
                             "log10 error rate (floored at -40)", "Record"], rows, [6, 9, 9, 9, 9, 9, 9, 10, 24])
        worst_text = (f"the sign-off run's row gives {value_at(signed_off)} mV" if signed_off
                      else "the sign-off run holds no such row")
        agreement_text = (f" and {value_at(agreement)}% from the model's eye" if agreement else "")
        lines += paragraph(
            f"The transistor lane at {WORST_CORNER} also sends the model's worst-case sequence of "
            f"{number(worst.value('sequence_bits'))} bits for its trained post code (each target's history to the "
            f"cursor J = {number(worst.value('worst_cursors'))} whose remaining tail is under 2 mV, and its later "
            f"bits to P = {number(worst.value('worst_later_bits'))} by the same rule, each at the sign that hurts "
            "it) through the "
            f"serialiser RTL and compares every bit: {number(worst.value('errors'))} errors and an eye of "
            f"{number(worst.value('eye_height_mv'))} mV against the model's {number(worst.value('model_eye_height_mv'))} "
            f"mV on the same bits (``{worst.command()}``, {relative}, schematic); {worst_text}{agreement_text}. "
            "The lane's eye tool takes the phase that opens the compared bits widest, which for this sequence "
            "lies later than for PRBS-7; at the best phase of the model's statistical eye the two targets lie "
            f"{number(worst.value('worst_eye_mv'))} mV apart (model).")
        lines += paragraph(
            "The transmitter's edges enter the model from the slice run: the rising and falling steps carry the duty "
            "distortion, the edge placement table the spread of the edges about their direction's mean, and the "
            "table's residual on the run's second period stands as random transmitter jitter. The slice run is "
            "noiseless and repeats itself, so that residual measures the repetition of the simulation, and device "
            "and supply noise are not part of any figure here.")
        lines += list_table(["Corner", "Duty distortion at the pads (ps)", "Edge table's spread (ps)",
                             "Random jitter, table's residual (ps rms)", "Record"], jitter, [8, 14, 14, 14, 30])
        return lines

    def rate_20g_section(self):
        rows = []
        for corner in RATE_20G_CORNERS:
            relative = f"runs/lane20_{corner}_long.txt"
            record = self.records.get(relative)
            rows.append([corner] + lane_summary(record)
                        + [number(record.value("energy_pj_per_bit")), number(record.value("post_code")),
                           f"{number(record.value('pu_code'))}, {number(record.value('pd_code'))}", relative])
        lines = heading("Operation at 20 Gb/s", "-")
        lines += paragraph(
            "The same slice runs at 20 Gb/s with its clocks at 2.5 and 5 GHz, through the long channel, on trim "
            "codes from calibration and a post code from training on the link model at 20 Gb/s (transistor lane, "
            "PRBS-7, schematic, ``make lane20 CORNER=...``). These rows are a stretch of the specification and "
            "gate nothing.")
        lines += list_table(["Corner", "Bits", "Errors", "Eye height (mV)", "Eye width (UI)", "Energy (pJ/bit)",
                             "Post code", "Trim codes (PU, PD)", "Record"], rows, [8, 8, 8, 10, 10, 10, 8, 10, 28])
        return lines

    def plot_blocks(self, out_dir):
        captions = {
            "doc/channel_loss.png": lambda record: (
                "Channel loss of the short and long routes, ngspice AC of the project's channel ladders against "
                "the analytic S21 (``make channel-plot``, no corner, channel model)."),
            "doc/eye_ss_long.png": lambda record: (
                f"Far-end eye of the transistor lane on its PRBS-7 bits, long channel, ss, schematic "
                f"(``{record.command()}``, "
                f"{record.path})."),
            "doc/deemph_ss.png": lambda record: (
                f"De-emphasis at mid-bit against post code, ss, schematic (``{record.command()}``, {record.path})."),
            "doc/bathtub_ss_long.png": lambda record: (
                f"Bathtub of the long channel at ss from the link model's statistical eye on schematic tables; the "
                f"error rate is an estimate at the model's stated noise and jitter (``{record.command()}``, "
                f"{record.path})."),
            "doc/train_tt.png": lambda record: (
                f"Cold and warm training on both channels at tt, link model on schematic tables "
                f"(``{record.command()}``, {record.path})."),
        }
        problems, blocks = [], []
        for plot, record_name in PLOTS:
            present = collect(problems, check_plot, self.root, plot)
            record = collect(problems, self.records.get, record_name) if record_name else None
            if not present or (record_name and record is None):
                continue
            caption = collect(problems, captions[plot], record)
            if caption is None:
                continue
            target = os.path.relpath(at_root(self.root, plot), out_dir)
            blocks += [f".. figure:: {target}", "   :width: 90%", ""]
            blocks += ["   " + line if line else "" for line in paragraph(caption)]
        check_problems(problems, "plots or their runs are missing")
        return blocks

    def model_assumptions(self):
        noise = set()
        jitter = set()
        for corner in self.config.corners:
            record = self.records.get(f"runs/model_bench_{corner}.txt")
            noise.add(record.value("noise_mv_rms"))
            jitter.add(record.value("jitter_ps_rms"))
        if len(noise) != 1 or len(jitter) != 1:
            fail("runs/model_bench_*.txt: the model's noise and jitter differ between corners")
        return noise.pop(), jitter.pop()

    def limits_section(self, values, assumptions):
        noise, jitter = assumptions
        counts = [value for entries in values.get("prbs_bits", {}).values() for value, _ in entries]
        bits = f"{number(min(counts))} to {number(max(counts))}" if counts else "a little over 127"
        lines = heading("Limits of the figures", "-")
        lines += paragraph(
            "The kit's model cards set the gate fringe capacitances (cfs, cfd, cgsl and cgdl) to zero and give "
            "only the overlap capacitances cgso and cgdo. Every speed and energy figure here is therefore "
            "optimistic by the missing fringe charge. The cards give no junction capacitance either, so every "
            "device carries junction areas from one rule of the project.")
        lines += paragraph(
            "The doubled wire loads bound a local wire twice as long as estimated, with the kit's devices and "
            "junctions as simulated. They do not bound coupling between nets, the resistance of wires, the pad "
            "and package beyond the 200 fF pad model, the resistance of the supply network beyond the bench's "
            "Vs feed, or layout-dependent device effects. No analog block is drawn, so no figure of the slice "
            "comes from an extracted layout.")
        agreement = values.get("model_agreement", {})
        if "ss" in agreement:
            gap = (f" At ss the model's far-end eye differs from the lane's by {value_at(agreement['ss'])}% in the "
                   "sign-off run, against the 20% that its row allows.")
        else:
            gap = ""
        spread = values.get("serial_data_pp", {})
        if spread:
            worst = max(value for entries in spread.values() for value, _ in entries)
            edges = (f" On the static 4:1 mux the serial pairs' crossings move by at most {number(worst)} ps peak to "
                     "peak with the data in the sign-off run (edge bench), where the first mux moved them by up to "
                     "about 5 ps at ss (Design failures, Serialiser).")
        else:
            edges = ""
        lines += paragraph(
            "The link model builds the lane from the slice's own rising and falling steps at the pads and its edge "
            "placement table, from one run of the serialiser, pre-driver and driver at each corner, with each "
            "channel added linearly from its ngspice step response. Every edge of the last five bits is placed "
            "with its own step and table entry, and older edges enter through the mean step; the driver's "
            f"response to the channel's reflections is that of a 100 ohm load.{edges}{gap} The lane's eye is "
            "measured on its PRBS-7 bits, which never send a run longer than 7; the worst-case sequence and the "
            "statistical eye are given under Eyes by pattern.")
        lines += paragraph(
            f"The error rate is an estimate from the model's statistical eye with {number(noise)} mV rms of "
            f"Gaussian noise and {number(jitter)} ps rms of random jitter at the slicer, the transmitter's edges "
            "from the slice run and the table's residual as random transmitter jitter, and the Vs ripple left "
            "out; it is floored at 1e-40 and is never a measured rate. The "
            f"transistor lane compares {bits} bits a corner, which shows the data path working but proves no "
            "error rate.")
        lines += paragraph(
            "Mismatch is a worst-case threshold offset of 25 mV between paired devices, in both signs, and four "
            "seeded samples, because the kit has no mismatch models. The channels are the project's own RLGC "
            "ladders, and no compliance with a standard is claimed.")
        return lines


# the de-emphasis plot

def deemph_sweep(record):
    points = {}
    for name, values in record.figures.items():
        match = re.fullmatch(r"deemphasis_db_k(\d+)", name)
        if not match:
            continue
        if len(values) != 1:
            fail(f"{record.path}: {name} is printed {len(values)} times")
        points[int(match.group(1))] = values[0]
    expected = list(range(POST_MAX + 1))
    if sorted(points) != expected:
        missing = [code for code in expected if code not in points]
        extra = [code for code in points if code not in expected]
        fail(f"{record.path}: post codes missing {missing}, beyond {POST_MAX} {extra}")
    if not close(points[POST_MAX], record.value("max_db")):
        fail(f"{record.path}: max_db differs from the sweep's code {POST_MAX}")
    return [(code, points[code]) for code in expected]


def plot_deemph(root, relative, out, work):
    records = Records(root)
    record = records.get(relative)
    match = re.fullmatch(r"runs/deemph_([a-z]+)\.txt", relative)
    if not match:
        fail(f"{relative}: not a record of the de-emphasis bench")
    corner = match.group(1)
    command = record.command()
    if f"CORNER={corner}" not in command and f"--corner {corner}" not in command:
        fail(f"{relative}: the command {command!r} is not at {corner}")
    sweep = deemph_sweep(record)
    os.makedirs(work, exist_ok=True)
    data = os.path.join(work, f"deemph_{corner}.dat")
    with open(data, "w", encoding="utf-8") as handle:
        handle.write("# post_code deemphasis_db ideal_db\n")
        for code, value in sweep:
            handle.write(f"{code} {value} {20 * math.log10(64 / (64 - 2 * code))}\n")
    title = f"de-emphasis at mid-bit, {command}, {corner}, schematic"
    script = os.path.join(os.path.dirname(os.path.abspath(__file__)), "deemph.gp")
    arguments = f"data='{data}'; out='{out}'; heading='{title}'"
    if "'" in title or "'" in out or "'" in data:
        fail("a quote in a path or heading")
    result = subprocess.run(["gnuplot", "-e", arguments, script], capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"gnuplot failed: {result.stderr.strip()}")
    check_plot("", out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet of the slice from its recorded runs")
    parser.add_argument("--out", help="the datasheet to write, doc/datasheet.rst")
    parser.add_argument("--root", default=".", help="the project's root")
    parser.add_argument("--wireload", default="runs/wireload", help="the folder of the wl = 2 records, from the root")
    parser.add_argument("--plot-deemph", metavar="PNG", help="make the de-emphasis plot instead")
    parser.add_argument("--record", default="runs/deemph_ss.txt", help="the de-emphasis record, from the root")
    parser.add_argument("--work", default="build/datasheet", help="scratch folder of the plot's data")
    args = parser.parse_args(argv)
    try:
        if args.plot_deemph:
            plot_deemph(args.root, args.record, args.plot_deemph, args.work)
            print(f"datasheet: {args.plot_deemph}")
            return 0
        if not args.out:
            fail("give --out or --plot-deemph")
        out_dir = os.path.dirname(os.path.abspath(args.out))
        text = Datasheet(args.root, args.wireload).build(out_dir)
        temporary = args.out + ".partial"
        with open(temporary, "w", encoding="utf-8") as handle:
            handle.write(text)
        os.replace(temporary, args.out)
        print(f"datasheet: {args.out}")
        return 0
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
