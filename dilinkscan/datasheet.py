"""The datasheet's and the README's results, generated from one CI run's signoff folder."""

import argparse
import csv
import itertools
import json
import math
import re
import shutil
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from dilinkscan import sweeps

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/dilinkscan.toml"
PENDING = "signoff/pending"
README = "README.md"
DATASHEET = "doc/datasheet.rst"
COMMAND = "python3 -m dilinkscan.datasheet"
DASH = "—"
FIGURE_LINE = re.compile(r"([A-Za-z_]\w*) = (\S+)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
TRAINED = re.compile(r"dq_logic READY\b.*\bdelay (\d+), thresholds (\d+) (\d+) (\d+) (\d+)")
SBR_PATTERN = re.compile(r"sbr departs most on (\S+)")
ESTIMATE = "model estimate at 1e-12, 3 mV rms noise, 1 ps rms WCK jitter"
SOURCES = {"model": ESTIMATE, "routed logic": "routed logic from the flow"}


class DatasheetError(RuntimeError):
    pass


# configuration

@dataclass(frozen=True)
class Row(sweeps.Row):
    about: str = ""
    project: bool = False

    @property
    def source(self):
        prefix = self.about.split(":", 1)[0].strip() if ":" in self.about else ""
        return SOURCES.get(prefix, prefix) or DASH

    @property
    def meaning(self):
        return self.about.split(":", 1)[1].strip() if ":" in self.about else self.about

    def limit_text(self):
        notes = [note for note, flag in (("project", self.project), ("stretch", self.stretch)) if flag]
        return super().limit_text() + (f" ({', '.join(notes)})" if notes else "")

    def short_limit(self, corners):
        """The limit as the README gives it, with the row's corners where its bench runs at more."""
        if self.minimum is not None and self.maximum is not None:
            text = f"{self.minimum:g} to {self.maximum:g}"
        else:
            kind = "stretch" if self.stretch else "min" if self.minimum is not None else "max"
            text = f"{kind} {self.minimum if self.minimum is not None else self.maximum:g}"
        if self.corners and set(corners) - set(self.corners):
            text += " at " + ", ".join(self.corners)
        return text + (" (project)" if self.project else "")


@dataclass
class Configuration:
    name: str
    corners: list
    benches: dict
    rows: list

    def rows_naming(self, figure):
        return [row for row in self.rows if row.figure == figure]

    def held_corners(self, row):
        return [corner for corner in self.corners if not row.corners or corner in row.corners]

    def run_corners(self, bench):
        """Corners at which a bench runs; one with no corners runs once, in the first corner's folder."""
        if bench not in self.benches:
            return []
        return self.corners[:1] if "no_corners" in self.benches[bench] else list(self.corners)


def load_configuration(config, root):
    """Corners, benches and rows of a configuration; rows of its includes come first, and the rest are the project's."""
    path = Path(root) / config
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    with open(path, "rb") as handle:
        main = tomllib.load(handle)
    files = []
    included = main.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        found = next((file for file in (Path(root) / name, path.parent / name) if file.is_file()), None)
        if found is None:
            raise DatasheetError(f"{path} includes {name}, which is not there")
        with open(found, "rb") as handle:
            files.append((found, tomllib.load(handle), False))
    files.append((path, main, True))

    corners, benches, rows = [], {}, []
    for file, data, project in files:
        corners += [corner["name"] for corner in data.get("corner", [])]
        benches.update({bench["name"]: bench for bench in data.get("bench", [])})
        for entry in data.get("spec", []):
            if "min" not in entry and "max" not in entry:
                raise DatasheetError(f"row {entry.get('name')} in {file} has no limit")
            at = {key: [float(value) for value in (values if isinstance(values, list) else [values])]
                  for key, values in entry.get("at", {}).items()}
            rows.append(Row(entry["name"], entry["figure"], minimum=entry.get("min"), maximum=entry.get("max"),
                            unit=entry.get("unit", ""), corners=tuple(entry["corners"]) if "corners" in entry else None,
                            at=at, stretch=entry.get("stretch", False), about=entry.get("about", ""),
                            project=project))
    if not corners:
        raise DatasheetError(f"{path} and its includes name no corner")
    return Configuration(path.name.split(".")[0], corners, benches, rows)


def load_pending(path, name):
    """Reasons of the rows in the pending list, by row name."""
    path = Path(path)
    if not path.is_file():
        return {}
    reasons = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if not words or line.lstrip().startswith("#"):
            continue
        parts = words[0].split(":")
        if len(parts) == 3 and parts[0] == name and parts[1] == "spec":
            reasons[parts[2]] = words[1].strip() if len(words) > 1 else ""
    return reasons


def first_clause(reason):
    return re.split(r"[:;,]", reason, maxsplit=1)[0].strip() or "pending"


# the run

def at_key(pairs):
    return tuple(sorted((key, float(value)) for key, value in pairs))


def at_label(at):
    return " ".join(f"{key} {value:g}" for key, value in at)


def finite(text, where):
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return float(text)


def read_values(path):
    """values.csv: {(row, corner, at): value}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: header {reader.fieldnames} lacks row, where or value")
        for line_number, entry in enumerate(reader, start=2):
            words = (entry["where"] or "").split()
            if not entry["row"] or not words or any(word.count("=") != 1 for word in words[1:]):
                raise DatasheetError(f"{path}:{line_number}: unreadable line {entry}")
            at = at_key(tuple(word.split("=")) for word in words[1:])
            key = (entry["row"], words[0], at)
            if key in values:
                raise DatasheetError(f"{path}:{line_number}: {entry['row']} at {entry['where']} appears twice")
            values[key] = finite(entry["value"] or "", f"{path}:{line_number}")
    return values


def read_command_log(path):
    """Figures and comment lines of a command bench's log; any other line fails."""
    figures, comments = {}, []
    for line_number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            comments.append(text.lstrip("#").strip())
            continue
        match = FIGURE_LINE.fullmatch(text)
        if not match:
            raise DatasheetError(f"{path}:{line_number}: unparsed line {text[:120]!r}")
        if match[1] in figures:
            raise DatasheetError(f"{path}:{line_number}: {match[1]} printed twice")
        figures[match[1]] = finite(match[2], f"{path}:{line_number}")
    return figures, comments


def folder_condition(name, corners):
    """(corner, at) of a run folder such as tt or ss_wire_2."""
    words = name.split("_")
    if words[0] not in corners or len(words) % 2 == 0:
        return None
    pairs = list(zip(words[1::2], words[2::2]))
    if not all(NUMBER.fullmatch(value) for _, value in pairs):
        return None
    return words[0], at_key(pairs)


@dataclass
class Run:
    folder: Path
    values: dict
    printed: dict
    comments: dict
    verdict: str
    statuses: dict
    table: list = field(default_factory=list)

    def printed_at(self, figure, corner):
        """[(at, value)] of a command bench's figure at one corner; None when the bench has no log there."""
        bench, name = figure.split(".", 1)
        logs = [(at, figures) for (log_bench, log_corner, at), figures in self.printed.items()
                if log_bench == bench and log_corner == corner]
        if not logs:
            return None
        return sorted((at, figures[name]) for at, figures in logs if name in figures)

    def row_values(self, row, corner):
        return sorted((at, value) for (name, where, at), value in self.values.items()
                      if name == row.name and where == corner)

    def comment(self, bench, corner, pattern):
        for (log_bench, log_corner, _), lines in sorted(self.comments.items()):
            if log_bench == bench and log_corner == corner:
                for line in lines:
                    if match := pattern.search(line):
                        return match
        return None


def read_run(folder, corners):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"no run folder {folder}")
    values = read_values(folder / "spec" / "values.csv")

    printed, comments = {}, {}
    for log in sorted((folder / "spec").glob("*/*/command.log")):
        condition = folder_condition(log.parent.name, corners)
        if condition is None:
            raise DatasheetError(f"run folder {log.parent} is not named for a corner")
        key = (log.parent.parent.name, *condition)
        printed[key], comments[key] = read_command_log(log)

    report = folder / "report.json"
    if not report.is_file():
        raise DatasheetError(f"no {report}")
    try:
        data = json.loads(report.read_text())
        verdict = data["verdict"]
        statuses = {item["name"]: item for item in data["checks"]["spec"]["items"]}
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{report}: unreadable ({error!r})") from None
    return Run(folder, values, printed, comments, verdict, statuses, read_table(folder / "spec" / "table.md"))


def read_table(path):
    """(row's about, limit, status) of signoff's table.md, which also lists the stretch rows."""
    if not path.is_file():
        return []
    entries = []
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            entries.append((cells[0], cells[1], cells[7]))
    return entries


# doc/wire2.rst

def list_tables(text):
    """(section title, [{header: cell}]) of every list-table with one header row."""
    lines = text.splitlines()
    tables, section, index = [], "", 0
    while index < len(lines):
        line = lines[index]
        if index + 1 < len(lines) and line.strip() and re.fullmatch(r"[-=~]{3,}", lines[index + 1].strip()) \
                and len(lines[index + 1].strip()) >= len(line.strip()):
            section = line.strip()
        if line.startswith(".. list-table::"):
            rows = []
            index += 1
            while index < len(lines) and (not lines[index].strip() or lines[index].startswith(" ")):
                body = lines[index].rstrip()
                if match := re.fullmatch(r"   \* -(?: (.*))?", body):
                    rows.append([(match[1] or "").strip()])
                elif (match := re.fullmatch(r"     -(?: (.*))?", body)) and rows:
                    rows[-1].append((match[1] or "").strip())
                elif body.startswith("       ") and rows:
                    rows[-1][-1] += " " + body.strip()
                index += 1
            if rows:
                header = rows[0]
                if any(len(row) != len(header) for row in rows[1:]):
                    raise DatasheetError(f"a table under {section!r} has rows of unequal length")
                tables.append((section, [dict(zip(header, row)) for row in rows[1:]]))
            continue
        index += 1
    return tables


@dataclass
class WireTwo:
    path: Path
    commit: str
    entries: dict

    def cell(self, row, corners):
        """The worst wire-2 value at the row's corners, with where it fell."""
        found = [entry for entry in self.entries.get(row.name, []) if entry["corner"] in corners]
        numbers = [(entry, float(entry["wire2"])) for entry in found if NUMBER.fullmatch(entry["wire2"])]
        if numbers:
            entry, value = worst(row, numbers)
            where = entry["corner"] + ("" if entry["at"] in ("", DASH) else f", {entry['at']}")
            verdict = "" if entry["verdict"].startswith("met") or not entry["verdict"] else f", {entry['verdict']}"
            return f"{number(value)} ({where}){verdict}"
        if found and all(entry["wire2"] == "same run" for entry in found):
            return "no wire load"
        if found:
            return found[0]["verdict"] or DASH
        return None


def read_wire2(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    text = path.read_text()
    commit = re.search(r"come from commit (\w+)", text)
    entries = {}
    for section, rows in list_tables(text):
        for cells in rows:
            if "Row" not in cells or "Wire 2" not in cells:
                continue
            corner = cells.get("Corner") or (re.fullmatch(r"At (\w+)", section) or [None, None])[1]
            if not corner:
                raise DatasheetError(f"{path}: a wire-2 table under {section!r} names no corner")
            entries.setdefault(cells["Row"], []).append(
                {"corner": corner, "at": cells.get("At", ""), "wire2": cells["Wire 2"],
                 "verdict": cells.get("Verdict at wire 2", "")})
    if not entries:
        raise DatasheetError(f"{path}: no wire-2 table")
    return WireTwo(path, commit[1] if commit else None, entries)


# values and cells

def number(value):
    if float(value).is_integer() and abs(value) < 1e12:
        return str(int(value))
    magnitude = abs(value)
    if magnitude >= 10:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.2f}"
    return f"{value:#.3g}"


def worst(row, entries):
    """The (label, value) pair nearest the row's limit or furthest beyond it; the first on a tie."""
    if not entries:
        raise ValueError(f"no value of {row.name}")
    return min(entries, key=lambda entry: row.margin(entry[1]))


class Tables:
    """Cells of the generated tables, with the figures that the run lacks."""

    def __init__(self, config, run, pending, wire2=None):
        self.config = config
        self.run = run
        self.pending = pending
        self.wire2 = wire2
        self.missing = []
        self.failures = []
        self.used = set()

    def lack(self, text):
        if text not in self.missing:
            self.missing.append(text)

    def figure_values(self, figure, corner):
        """[(at, value)] of a figure at one corner, from its bench's log or else from the rows in values.csv."""
        self.used.add(figure)
        printed = self.run.printed_at(figure, corner)
        if printed is not None:
            return printed
        for row in self.config.rows_naming(figure):
            found = self.run.row_values(row, corner)
            if found:
                return found
        return []

    def figure_cells(self, figures):
        """One cell a corner for figures printed side by side; a dash where the run lacks one."""
        cells = []
        for corner in self.config.corners:
            texts = []
            for figure in figures:
                bench = figure.split(".", 1)[0]
                expected = self.config.run_corners(bench)
                found = self.figure_values(figure, corner)
                if found:
                    texts += [number(value) for _, value in found]
                elif corner in expected or (not expected and corner == self.config.corners[0]):
                    texts.append(DASH)
                    self.lack(f"{figure} at {corner}")
                else:
                    texts.append(DASH)
            cells.append(DASH if all(text == DASH for text in texts) else " / ".join(texts))
        return cells

    def at_text(self, figures):
        conditions = sorted({at for corner in self.config.corners for figure in figures
                             for at, _ in self.figure_values(figure, corner) if at})
        if not conditions:
            return ""
        keys = sorted({key for at in conditions for key, _ in at})
        return ", " + "; ".join(f"{key} " + " / ".join(f"{value:g}" for value in
                                                       sorted({dict(at)[key] for at in conditions if key in dict(at)}))
                                for key in keys)

    def row_cells(self, row):
        """Cells of one row at every corner, its worst held value and its status."""
        held = self.config.held_corners(row)
        expected = [at_key(zip(row.at, values)) for values in itertools.product(*row.at.values())]
        cells, entries = [], []
        for corner in self.config.corners:
            if corner not in held:
                printed = self.run.printed_at(row.figure, corner)
                cells.append(f"({' / '.join(number(value) for _, value in printed)})" if printed else DASH)
                continue
            found = dict(self.run.row_values(row, corner))
            lacking = [at for at in expected if at not in found]
            if lacking and row.name not in self.pending:
                self.failures.append(f"{row.name} ({row.figure}) at {corner}"
                                     + (f" {at_label(lacking[0])}" if lacking[0] else ""))
            if lacking and row.name in self.pending:
                cells.append(f"open ({first_clause(self.pending[row.name])})")
                continue
            texts = []
            for at in expected:
                texts.append(number(found[at]) if at in found else DASH)
                if at in found:
                    place = "one run, no corner" if "no_corners" in self.config.benches.get(row.bench, {}) else corner
                    entries.append((", ".join([place] + ([at_label(at)] if at else [])), found[at]))
            cells.append(" / ".join(texts))

        if entries:
            where, value = worst(row, entries)
            worst_text = f"{number(value)} ({where})"
        else:
            worst_text = DASH
        return cells, worst_text, self.status(row)

    def status(self, row):
        item = self.run.statuses.get(row.name)
        if item is None:
            limit = f"at least {row.minimum:g}" if row.maximum is None else \
                f"at most {row.maximum:g}" if row.minimum is None else None
            found = [status for about, text, status in self.run.table if about == row.about and text == limit]
            if len(found) == 1 and found[0]:
                return found[0].split(" on the ")[0].replace(" (stretch)", "") + (" (stretch)" if row.stretch else "")
            return "stretch" if row.stretch else DASH
        if item.get("status") == "pass":
            return "met"
        if item.get("pending") or row.name in self.pending:
            return "open"
        return "missed" if item.get("status") == "fail" else str(item.get("status", DASH))

    def wire2_cell(self, row):
        if self.wire2 is None:
            return None
        text = self.wire2.cell(row, self.config.held_corners(row))
        if text is None:
            if len(self.config.run_corners(row.bench)) > 1:
                self.lack(f"{row.name} in {self.wire2.path.name}")
            return DASH
        return text


# text

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def origin(commit, verdict):
    return (f"from .ci/run on a clean clone of commit {commit}, whose signoff run ended {verdict}, by "
            f"``{COMMAND} RUN --commit {commit}``")


def bench_origin(commit, bench):
    return f"Generated by ``{COMMAND}`` from the {bench} bench of .ci/run on a clean clone of commit {commit}."


def rows_block(tables, commit):
    config = tables.config
    header = ["Row", "Meaning", "Source"] + config.corners + ["Worst"]
    if tables.wire2:
        header.append("Wire 2, worst")
    header += ["Limit", "Status"]
    rows = []
    for row in config.rows:
        cells, worst_text, status = tables.row_cells(row)
        line = [f"{row.name} (``{row.figure}``)", row.meaning, row.source] + cells + [worst_text]
        if tables.wire2:
            line.append(tables.wire2_cell(row))
        rows.append(line + [row.limit_text(), status])

    text = (f"This table is generated {origin(commit, tables.run.verdict)}. Each held value comes from that "
            f"run's values.csv, which signoff judged, and the prefix of each figure names its bench. A value in "
            f"parentheses was printed by the bench at a corner where its row is not held.")
    if tables.wire2:
        made = f" (commit {tables.wire2.commit})" if tables.wire2.commit else ""
        text += (f" The wire-2 column gives the worst value at the row's corners with the delay line's wire loads "
                 f"doubled, from doc/wire2.rst{made}, which ``make wire2`` writes.")
    return wrap(text) + [""] + list_table(header, rows)


def corner_table(tables, lines):
    return list_table(["Figure"] + tables.config.corners,
                      [[label] + tables.figure_cells(figures) for label, figures in lines])


def codes_block(tables, commit):
    config, run = tables.config, tables.run
    rows = {}
    wire1 = at_key([("wire", 1)])

    def shown(value):
        return DASH if value is None else number(value)

    for corner in config.corners:
        record = read_characterisation(run.folder / "spec" / "lane" / corner / "characterisation.json")
        if record is None:
            tables.lack(f"the lane's characterisation at {corner}")
            record = {}
        dac = record.get("dac_map") or []
        units = record.get("extra", {}).get("zq_units", {})
        slew = record.get("extra", {}).get("codes", {}).get("slew")
        if record and len(dac) != 64:
            tables.lack(f"the DAC map at {corner}")
        if record and (slew is None or not {"pull_up", "pull_down", "termination", "slew"} <= set(units)):
            tables.lack(f"the ZQ result at {corner}")
            units = {}
        delay = {name: dict(tables.figure_values(f"wck.{name}", corner)).get(wire1)
                 for name in ("range_ps", "step_ps", "min_step_ps")}
        for name, value in delay.items():
            if value is None:
                tables.lack(f"wck.{name} at {corner} wire 1")
        trained = run.comment("lane", corner, TRAINED)
        if trained is None:
            tables.lack(f"the lane's trained codes at {corner}")

        for label, text in (
                ("thr_code span, code 0 to 63 (mV)", f"{dac[0] * 1e3:.0f} to {dac[-1] * 1e3:.0f}" if len(dac) == 64
                 else DASH),
                ("thr_code step, mean (mV)", f"{abs(dac[-1] - dac[0]) / 63 * 1e3:.2f}" if len(dac) == 64 else DASH),
                ("dly_code range, wck bench (ps)", shown(delay["range_ps"])),
                ("dly_code step, mean (ps)", shown(delay["range_ps"] and delay["range_ps"] / 127)),
                ("dly_code step, largest (ps)", shown(delay["step_ps"])),
                ("dly_code step, smallest (ps)", shown(delay["min_step_ps"])),
                ("zpu and zpd (units), ztt", f"{units['pull_up']}, {units['pull_down']}, {units['termination']}"
                 if units else DASH),
                ("slew replica (units) and slew", f"{units['slew']} ({slew})" if units else DASH),
                ("dly_code trained", trained[1] if trained else DASH),
                ("thr_code trained (e+, e−, o+, o−)", ", ".join(trained.group(2, 3, 4, 5)) if trained else DASH)):
            rows.setdefault(label, []).append(text)

    text = (f"Generated {origin(commit, run.verdict)}. The DAC map, the ZQ result and the trained codes come "
            f"from the lane bench, and the delay line's figures from the wck bench at wire 1.")
    return wrap(text) + [""] + list_table(["Code"] + config.corners, [[label] + cells for label, cells in rows.items()])


def read_characterisation(path):
    if not path.is_file():
        return None
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None


INVERSION = (
    ("eye height at 1e-12 (mV)", "model.eye_height_mv", "model.eye_height_dbi_off_mv"),
    ("eye width at 1e-12 (UI)", "model.eye_width_ui", "model.eye_width_dbi_off_ui"),
    ("crosstalk penalty at 1e-12 (mV)", "model.crosstalk_penalty_mv", "model.crosstalk_penalty_dbi_off_mv"),
    ("energy a data bit from VDDQ (pJ/bit)", "model.energy_pj_per_bit", "model.energy_dbi_off_pj_per_bit"),
)

DEPARTURE = (
    ("eye height after the DFE, schematic (mV)", ("lane.eye_height_mv",)),
    ("eye height, MER model (mV)", ("lane.model_eye_height_mv",)),
    ("eye height, single-bit response (mV)", ("lane.sbr_eye_height_mv",)),
    ("eye height error, MER model (%)", ("lane.model_error_pct",)),
    ("eye height error, single-bit response (%)", ("lane.sbr_error_pct",)),
    ("worst bit's error, MER model (mV)", ("lane.model_worst_error_mv",)),
    ("worst bit's error, single-bit response (mV)", ("lane.sbr_worst_error_mv",)),
)

ENERGY = (
    ("serialiser, the mux tree (pJ/bit)", ("lane.energy_serialiser_pj_per_bit",)),
    ("driver, pre-driver and legs (pJ/bit)", ("lane.energy_driver_pj_per_bit",)),
    ("termination (pJ/bit)", ("lane.energy_termination_pj_per_bit",)),
    ("receiver, slicers, DACs and dfe_select (pJ/bit)", ("lane.energy_receiver_pj_per_bit",)),
    ("clocking, WCK terminations, receiver, delay line and buffer (pJ/bit)", ("lane.energy_clocking_pj_per_bit",)),
    ("the IP's rails together (pJ/bit)", ("lane.energy_pj_per_bit",)),
)

FLOW = (
    ("worst slack at the slow corner (ns)", "flow.slack_slow_ns"),
    ("worst slack at the fast corner (ns)", "flow.slack_fast_ns"),
    ("violations after detailed routing", "flow.route_violations"),
    ("unconstrained endpoints", "flow.unconstrained_endpoints"),
    ("standard cells", "flow.cells"),
    ("cell area (µm²)", "flow.area_um2"),
    ("power at the slow corner (mW)", "flow.power_slow_mw"),
    ("power at the fast corner (mW)", "flow.power_fast_mw"),
    ("flow wall time (s)", "flow.wall_s"),
)


def inversion_block(tables, commit):
    lines = []
    for label, on, off in INVERSION:
        lines += [(f"{label}, inversion on", (on,)), (f"{label}, inversion off", (off,))]
    lines.append(("bits superposed, both settings together", ("model.bits_simulated",)))
    return wrap(bench_origin(commit, "model")) + [""] + corner_table(tables, lines)


def departure_block(tables, commit):
    rows = [[label] + tables.figure_cells(figures) for label, figures in DEPARTURE]
    patterns = []
    for corner in tables.config.corners:
        found = tables.run.comment("lane", corner, SBR_PATTERN)
        if found is None:
            tables.lack(f"the lane's worst SBR pattern at {corner}")
        patterns.append(f"``{found[1]}``" if found else DASH)
    rows.append(["pattern where the single-bit response departs most"] + patterns)
    return wrap(bench_origin(commit, "lane")) + [""] + list_table(["Figure"] + tables.config.corners, rows)


def energy_block(tables, commit):
    rows = [[label] + tables.figure_cells(figures) for label, figures in ENERGY]
    return wrap(bench_origin(commit, "lane")) + [""] + list_table(["Block"] + tables.config.corners, rows)


def flow_block(tables, commit):
    rows = []
    for label, figure in FLOW:
        cell = tables.figure_cells((figure,))[0]
        limits = ", ".join(row.limit_text() for row in tables.config.rows_naming(figure)) or DASH
        rows.append([label, f"``{figure}``", cell, limits])
    return wrap(bench_origin(commit, "flow")) + [""] + list_table(["Figure", "Name", "Value", "Limit"], rows)


# README's results table: one line a figure, in the order that the README reads

SCHEMATIC = "schematic"
README_LINES = (
    (("lane.bit_errors",), "bits", SCHEMATIC),
    (("lane.bits_compared",), "bits", SCHEMATIC),
    (("lane.eye_height_mv",), "mV", SCHEMATIC),
    (("lane.decision_margin_mv",), "mV", SCHEMATIC),
    (("lane.energy_pj_per_bit",), "pJ/bit", SCHEMATIC),
    (("lane.model_eye_height_mv",), "mV", "model, noiseless"),
    (("lane.model_error_pct",), "%", "model against schematic"),
    (("lane.model_worst_error_mv",), "mV", "model against schematic, worst bit"),
    (("lane.sbr_eye_height_mv",), "mV", "single-bit response, noiseless"),
    (("lane.sbr_error_pct",), "%", "single-bit response against schematic"),
    (("lane.sbr_worst_error_mv",), "mV", "single-bit response against schematic, worst bit"),
    (("lane.training_ready",), "", "RTL on the model"),
    (("lane.clock_instant_error_ps",), "ps", "schematic against model"),
    (("pam3.bit_errors",), "bits", SCHEMATIC),
    (("pam3.bits_compared",), "bits", SCHEMATIC),
    (("pam3.invalid_pairs",), "pairs", SCHEMATIC),
    (("pam3.eye_height_mv",), "mV", SCHEMATIC),
    (("pam3.decision_margin_mv",), "mV", SCHEMATIC),
    (("pam3.energy_pj_per_bit",), "pJ/bit", SCHEMATIC),
    (("pam3.model_eye_height_mv",), "mV", "model, noiseless"),
    (("pam3.model_error_pct",), "%", "model against schematic"),
    (("pam3.training_ready",), "", "RTL on the model"),
    (("pam3.clock_instant_error_ps",), "ps", "schematic against model"),
    (("model.eye_width_ui",), "UI", "model estimate at 1e-12"),
    (("model.eye_height_mv",), "mV", "model estimate at 1e-12"),
    (("model.crosstalk_penalty_mv",), "mV", "model estimate at 1e-12"),
    (("model.eye_width_dbi_off_ui",), "UI", "model estimate at 1e-12"),
    (("model.eye_height_dbi_off_mv",), "mV", "model estimate at 1e-12"),
    (("model.crosstalk_penalty_dbi_off_mv",), "mV", "model estimate at 1e-12"),
    (("model.energy_pj_per_bit",), "pJ/bit", "model, characterised line currents"),
    (("model.energy_dbi_off_pj_per_bit",), "pJ/bit", "model, characterised line currents"),
    (("model.bits_simulated",), "bits", "model"),
    (("logic.failures",), "cases", "RTL"),
    (("logic.cases_run",), "cases", "RTL"),
    (("logic.reset_unknown_bits",), "bits", "RTL in Icarus"),
    (("flow.slack_slow_ns",), "ns", "routed logic from the flow"),
    (("flow.slack_fast_ns",), "ns", "routed logic from the flow"),
    (("flow.route_violations",), "violations", "routed logic from the flow"),
    (("constraints.unconstrained_endpoints",), "endpoints", "synthesised logic at floorplan"),
    (("flow.cells",), "cells", "routed logic from the flow"),
    (("flow.area_um2",), "µm²", "routed logic from the flow"),
    (("flow.power_slow_mw",), "mW", "routed logic from the flow"),
    (("flow.power_fast_mw",), "mW", "routed logic from the flow"),
    (("zq.rpd_min_ohm", "zq.rpd_max_ohm"), "ohm", "schematic, ZQ codes"),
    (("zq.rpu_min_ohm", "zq.rpu_max_ohm"), "ohm", "schematic, ZQ codes"),
    (("zq.rtt_min_ohm", "zq.rtt_max_ohm"), "ohm", "schematic, ZQ codes"),
    (("zq.rise_min_ps", "zq.rise_max_ps"), "ps", "schematic, ZQ codes and slew"),
    (("zq.fall_min_ps", "zq.fall_max_ps"), "ps", "schematic, ZQ codes and slew"),
    (("zq.forced_reads",), "reads", SCHEMATIC),
    (("zqlogic.rpd_min_ohm", "zqlogic.rpd_max_ohm"), "ohm", "RTL's ZQ step on the schematic"),
    (("slicer.residual_offset_mv",), "mV", SCHEMATIC),
    (("slicer.reference_motion_mv",), "mV", SCHEMATIC),
    (("slicer.seeds",), "seeds", SCHEMATIC),
    (("wck.step_ps",), "ps", SCHEMATIC),
    (("wck.range_ps",), "ps", SCHEMATIC),
    (("wck.min_step_ps",), "ps", SCHEMATIC),
    (("wck.dcd_ps",), "ps", SCHEMATIC),
    (("wckrx.swing_v",), "V", SCHEMATIC),
    (("wckrx.dcd_ps",), "ps", SCHEMATIC),
    (("dfe.loop_ps",), "ps", SCHEMATIC),
    (("dfe.errors", "dfe.mode_errors"), "bits", SCHEMATIC),
    (("muxtree.errors",), "bits", SCHEMATIC),
    (("muxtree.dcd_ps",), "ps", SCHEMATIC),
    (("strongarm.resolve_ps",), "ps", SCHEMATIC),
    (("strongarm.kickback_mv",), "mV", SCHEMATIC),
    (("dac.monotonic",), "flag", SCHEMATIC),
    (("dac.settle_ns",), "ns", SCHEMATIC),
    (("dac.current_ua",), "uA", SCHEMATIC),
    (("clkbuf.skew_ps",), "ps", SCHEMATIC),
)


def readme_lines(config):
    """The README's lines, then a line for each row's figure that they leave out."""
    lines = list(README_LINES)
    covered = {figure for figures, _, _ in lines for figure in figures}
    for row in config.rows:
        if row.figure not in covered:
            lines.append(((row.figure,), row.unit, row.source))
            covered.add(row.figure)
    return lines


def figure_label(figures):
    first = figures[0]
    return " / ".join([first] + [figure.split(".", 1)[1] for figure in figures[1:]])


def line_limit(config, figures):
    rows = [row for figure in figures for row in config.rows_naming(figure)]
    if len(figures) == 2 and len(rows) == 2 and rows[0].figure == figures[0] and rows[1].figure == figures[1] \
            and rows[0].minimum is not None and rows[0].maximum is None \
            and rows[1].maximum is not None and rows[1].minimum is None and rows[0].project == rows[1].project:
        return f"{rows[0].minimum:g} to {rows[1].maximum:g}" + (" (project)" if rows[0].project else "")
    texts = []
    for row in rows:
        runs = config.run_corners(row.bench) or config.corners
        text = row.short_limit(runs)
        wider = [other for other in rows if other is not row and not other.corners
                 and other.short_limit(runs) == row.short_limit(row.corners or runs)]
        if wider:
            continue
        if text not in texts:
            texts.append(text)
    return ", ".join(texts)


def readme_block(tables, commit):
    config = tables.config
    rows = []
    for figures, unit, source in readme_lines(config):
        label = figure_label(figures) + (f" ({unit})" if unit else "") + tables.at_text(figures)
        rows.append([label, source] + tables.figure_cells(figures) + [line_limit(config, figures)])
    text = (f"The table below is generated from .ci/run on a clean clone of commit {commit}, whose signoff run "
            f"ended {tables.run.verdict}, by `{COMMAND} RUN --commit {commit}`. Rerun it rather than editing "
            f"the table.")
    return wrap(text) + [""] + markdown_table(["figure", "source"] + config.corners + ["limit"], rows)


def wrap(text):
    return textwrap.wrap(text, 104, break_long_words=False, break_on_hyphens=False)


# files

def markers(kind, name):
    if kind == "md":
        return (f"<!-- begin {name}, generated by {COMMAND} -->", f"<!-- end {name} -->")
    return (f".. begin {name}, generated by {COMMAND}", f".. end {name}")


def replace_block(text, begin, end, content, where):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == begin]
    stops = [index for index, line in enumerate(lines) if line.strip() == end]
    if len(starts) != 1 or len(stops) != 1 or stops[0] < starts[0]:
        raise DatasheetError(f"{where} needs exactly one {begin!r} and, after it, one {end!r}")
    lines[starts[0] + 1:stops[0]] = [""] + content + [""]
    return "\n".join(lines) + "\n"


def plots(run, corners, doc):
    """(source, destination) of every PNG to copy; the lane's eyes and the bathtub must be there."""
    spec = run.folder / "spec"
    copies = []
    for corner in corners:
        copies.append((spec / "lane" / corner / "lane_eye.png", doc / f"lane_eye_{corner}.png", True))
        copies.append((spec / "lane" / corner / "sbr_departure.png", doc / f"sbr_departure_{corner}.png", False))
        # A pam3 bench that stopped before its estimate or lane deck leaves no plot, so they are taken
        # where the run has them; pam3_bathtub_tt.png is the fixture's bathtub of the PAM3 note, so the bench's keeps a name of its own
        copies.append((spec / "pam3" / corner / "pam3_eye.png", doc / f"pam3_eye_{corner}.png", False))
        copies.append((spec / "pam3" / corner / "pam3_bathtub.png", doc / f"pam3_bench_bathtub_{corner}.png",
                       False))
    copies.append((spec / "model" / corners[0] / "bathtub.png", doc / f"bathtub_{corners[0]}.png", True))
    layouts = sorted(spec.glob("flow/*/layout.png"))
    copies.append((layouts[0] if layouts else spec / "flow" / corners[0] / "layout.png",
                   doc / "dq_logic_layout.png", False))
    absent = [source for source, _, required in copies if required and not source.is_file()]
    if absent:
        raise DatasheetError("plots missing from the run: " + ", ".join(str(path) for path in absent))
    missing = [source for source, _, _ in copies if not source.is_file()]
    return [(source, destination) for source, destination, _ in copies if source.is_file()], missing


def grouped(items, corners):
    """Items like 'lane.sbr_error_pct at tt' gathered by what precedes the corner."""
    groups = {}
    for item in items:
        head, _, corner = item.rpartition(" at ")
        if head and corner in corners:
            groups.setdefault(head, []).append(corner)
        else:
            groups.setdefault(item, [])
    return "; ".join(f"{head} at {', '.join(found)}" if found else head for head, found in groups.items())


def generate(run_folder, commit, root=ROOT, wire2=None, with_plots=False, config=None, pending=PENDING):
    """New text of the README and the datasheet, the plots to copy and the figures that the run lacks."""
    root = Path(root)
    config = config or CONFIG
    if not re.fullmatch(r"[0-9a-fA-F]{7,40}", commit or ""):
        raise DatasheetError(f"commit {commit!r} is not a hash")
    commit = commit[:7].lower()
    configuration = load_configuration(config, root)
    run = read_run(run_folder, configuration.corners)
    tables = Tables(configuration, run, load_pending(root / pending, configuration.name),
                    read_wire2(wire2) if wire2 else None)

    blocks = {"rows": rows_block(tables, commit), "codes": codes_block(tables, commit),
              "inversion": inversion_block(tables, commit), "departure": departure_block(tables, commit),
              "energy": energy_block(tables, commit), "flow": flow_block(tables, commit)}
    readme = readme_block(tables, commit)
    if tables.failures:
        raise DatasheetError("rows whose figure the run lacks: " + "; ".join(tables.failures))
    unused = sorted(f"{bench}.{name}" for (bench, _, _), figures in run.printed.items() for name in figures
                    if f"{bench}.{name}" not in tables.used)

    readme_path, sheet_path = root / README, root / DATASHEET
    for path in (readme_path, sheet_path):
        if not path.is_file():
            raise DatasheetError(f"no {path}")
    readme_text = replace_block(readme_path.read_text(), *markers("md", "results"), readme, readme_path)
    sheet_text = sheet_path.read_text()
    for name, content in blocks.items():
        sheet_text = replace_block(sheet_text, *markers("rst", name), content, sheet_path)

    copies, absent = plots(run, configuration.corners, root / "doc") if with_plots else ([], [])
    notes = [f"not in the run, printed as a dash: {grouped(tables.missing, configuration.corners)}"] \
        if tables.missing else []
    if absent:
        notes.append("plots not in the run: " + ", ".join(str(path) for path in absent))
    if unused:
        notes.append("printed but in no table: " + ", ".join(dict.fromkeys(unused)))
    return {readme_path: readme_text, sheet_path: sheet_text}, copies, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("run", type=Path, help="a CI run's signoff folder (build/signoff/dilinkscan of a clone)")
    parser.add_argument("--commit", required=True, help="the commit that the run was made on")
    parser.add_argument("--wire2", type=Path, help="doc/wire2.rst, for the datasheet's wire-2 column")
    parser.add_argument("--plots", action="store_true", help="copy the run's PNGs into doc/")
    parser.add_argument("--root", type=Path, default=ROOT, help="project folder with README.md, doc/ and signoff/")
    arguments = parser.parse_args(argv)
    try:
        texts, copies, notes = generate(arguments.run, arguments.commit, arguments.root, arguments.wire2,
                                        arguments.plots)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        path.write_text(text)
    for source, destination in copies:
        shutil.copyfile(source, destination)
    for note in notes:
        print(f"datasheet: {note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
