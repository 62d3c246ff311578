"""Crossings and wire-2 sweeps: signoff sim runs held to the rows that name their figures."""

import argparse
import itertools
import json
import math
import re
import shutil
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from dilinkscan import spice

ROOT = spice.ROOT
CONFIG = "signoff/dilinkscan.toml"
TOOLS = ("signoff", "ngspice", "git")
JOBS = 6
LOGS = ("run.log", "post.log", "command.log")
NOT_AT_CROSSINGS = ("lane", "model", "logic")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class SweepError(RuntimeError):
    pass


class FigureError(ValueError):
    pass


@dataclass(frozen=True)
class Crossing:
    name: str
    title: str
    corner: str
    at: dict


CROSSINGS = (
    Crossing("ss_cold", "ss at 0 °C", "ss", {"temp": 0}),
    Crossing("ff_hot_low", "ff at 105 °C with 0.665 V on VDD and VDDQ", "ff",
             {"temp": 105, "vdd": 0.665, "vddq": 0.665}),
    Crossing("ss_passives_low", "ss with resistors and capacitors at 0.85", "ss", {"rscale": 0.85, "cscale": 0.85}),
    Crossing("ff_passives_high", "ff with resistors and capacitors at 1.15", "ff", {"rscale": 1.15, "cscale": 1.15}),
)


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    corners: tuple = None
    at: dict = field(default_factory=dict)
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1].lower()

    def margin(self, value):
        """Distance inside the nearer limit; negative outside."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}{unit}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}{unit}"
        if self.maximum is not None:
            return f"at most {self.maximum:g}{unit}"
        return "—"


@dataclass
class Configuration:
    benches: list
    rows: list
    corners: list
    cells: list
    schematic: str

    def bench(self, name):
        return next(bench for bench in self.benches if bench["name"] == name)

    def rows_of(self, bench):
        return [row for row in self.rows if row.bench == bench]


@dataclass
class Point:
    """One run folder of a signoff sim call: its conditions and figures, or why it has none."""

    condition: dict
    figures: dict = field(default_factory=dict)
    problem: str = None


@dataclass
class Job:
    bench: str
    corner: str
    at: dict
    out: Path
    command: list
    returncode: int = None
    seconds: float = 0.0
    points: list = field(default_factory=list)
    problem: str = None
    revision: str = None
    invocation: str = None
    reused: bool = False
    unrecorded: bool = False


@dataclass
class Verdict:
    row: Row
    value: float = None
    where: str = ""
    problem: str = None

    @property
    def met(self):
        return self.problem is None and self.row.margin(self.value) >= 0

    @property
    def failed(self):
        """A miss of a binding row, or a row that got no value."""
        return self.problem is not None or not (self.met or self.row.stretch)

    def text(self):
        if self.problem:
            return self.problem
        if self.met:
            return "met (stretch)" if self.row.stretch else "met"
        return "missed (stretch, gates nothing)" if self.row.stretch else "missed"


# configuration

def load_config(path=CONFIG, root=ROOT):
    benches, rows, corners, cells = [], [], [], []
    schematic = "circuits/{cell}.sp"
    pending = [Path(path)]
    while pending:
        file = pending.pop(0)
        with open(root / file, "rb") as handle:
            data = tomllib.load(handle)
        included = data.get("include", [])
        pending += [Path(name) for name in ([included] if isinstance(included, str) else included)]
        benches += data.get("bench", [])
        corners += data.get("corner", [])
        cells += data.get("library", {}).get("cells", [])
        schematic = data.get("library", {}).get("schematic", schematic)
        for entry in data.get("spec", []):
            at = {key: [float(value) for value in (values if isinstance(values, list) else [values])]
                  for key, values in entry.get("at", {}).items()}
            rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                            tuple(entry["corners"]) if "corners" in entry else None, at, entry.get("stretch", False)))
    return Configuration(benches, rows, corners, cells, schematic)


def reaches_wire(config, bench, root=ROOT):
    """Whether any netlist of the bench carries {wire}, which only the delay line's loads do."""
    texts = []
    if "deck" in bench:
        pending = [root / bench["deck"]]
        seen = set()
        while pending:
            file = pending.pop()
            if file in seen or not file.is_file():
                continue
            seen.add(file)
            text = file.read_text(errors="replace")
            texts.append(text)
            pending += [root / name.strip("'\"") for name in re.findall(r"(?im)^\.include\s+(\S+)", text)]
    cells = bench.get("cell", [])
    cells = [cells] if isinstance(cells, str) else list(cells)
    named = " ".join(texts).lower()
    cells += [cell for cell in config.cells if re.search(rf"\b{re.escape(cell.lower())}\b", named)]
    for cell in cells:
        schematic = root / config.schematic.format(cell=cell)
        if schematic.is_file():
            texts.append(schematic.read_text(errors="replace"))
    return any(re.search(r"\bwire\b", without_comments(text), re.IGNORECASE) for text in texts)


def without_comments(text):
    """SPICE text less its comment lines and the comments after ';' or ' $ '."""
    lines = [re.split(r";|\s\$\s", line, maxsplit=1)[0] for line in text.splitlines() if not line.lstrip().startswith("*")]
    return "\n".join(lines)


# figures

def parse_figures(text, names):
    """Values of the lines 'name = number' for the given names, every one of them in order.

    A line that names one of them with anything but a finite number raises FigureError.
    """
    wanted = {name.lower() for name in names}
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        words = match[2].split()
        number = words[0] if words else ""
        if not NUMBER.fullmatch(number) or not math.isfinite(float(number)):
            raise FigureError(f"unreadable figure line {line.strip()!r}")
        found.setdefault(match[1].lower(), []).append(float(number))
    return found


def folder_condition(name, corner):
    """{key: value} from a run folder's name, such as ss_temp_0.0_rscale_0.85."""
    if name != corner and not name.startswith(corner + "_"):
        raise SweepError(f"run folder {name} is not of corner {corner}")
    words = name[len(corner) + 1:].split("_") if name != corner else []
    if len(words) % 2:
        raise SweepError(f"run folder {name} does not read as key and value pairs")
    condition = {}
    for key, value in zip(words[::2], words[1::2]):
        if not NUMBER.fullmatch(value):
            raise SweepError(f"run folder {name} has a value {value!r} that is not a number")
        condition[key] = float(value)
    return condition


def listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def paragraph(text):
    return textwrap.wrap(text, 104) + [""]


def condition_text(condition, skip=()):
    return ", ".join(f"{key} {value:g}" for key, value in condition.items() if key not in skip) or "—"


# rows

def applies(row, corner, condition):
    """Whether a row holds at a locked corner under these extra conditions; wire counts as always set."""
    if row.corners and corner not in row.corners:
        return False
    keys = set(condition) - {"wire"}
    if keys != set(row.at) - {"wire"}:
        return False
    return all(any(math.isclose(condition[key], value, rel_tol=1e-9, abs_tol=1e-12) for value in row.at[key])
               for key in keys)


def worst(row, values):
    """The value with the least margin against the row's limits."""
    if not values:
        raise ValueError(f"no value of {row.figure}")
    return min(values, key=row.margin)


def judge(row, points, skip=()):
    """The row's worst value over the points, or a failure when any point lacks it."""
    if not points:
        return Verdict(row, problem="did not run")
    values = []
    for point in points:
        if point.problem:
            return Verdict(row, where=condition_text(point.condition, skip), problem=point.problem)
        found = point.figures.get(row.quantity)
        if not found:
            return Verdict(row, where=condition_text(point.condition, skip), problem="no figure printed")
        values += [(value, point) for value in found]
    value, point = min(values, key=lambda pair: row.margin(pair[0]))
    return Verdict(row, value, condition_text(point.condition, skip))


# runs

def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise SweepError(f"not on PATH: {', '.join(missing)}")


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise SweepError(f"git rev-parse failed: {head.stderr.strip()}")
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True, check=True)
    changed = len(status.stdout.splitlines())
    return head.stdout.strip() + (f", with uncommitted changes to {changed} files" if changed else "")


def signoff_command(bench, corner, at, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for key, value in at.items():
        command += ["--at", f"{key}={value:g}"]
    return command + ["-j", "1", "--out", str(out)]


def command_text(job):
    return " ".join(job.command)


def label(job):
    return " ".join([job.bench, job.corner] + [f"{key}={value:g}" for key, value in job.at.items()])


def record_path(job):
    return job.out.parent / f"{job.out.name}.run.json"


EXIT_LINE = re.compile(r"^# signoff sim exit (-?\d+)$", re.M)
CLOSING_LINE = "Not a sign-off."


def recorded_exit(text):
    """The exit status that the sweep wrote after a call's output, or None."""
    found = EXIT_LINE.findall(text)
    return int(found[-1]) if found else None


def closed(text):
    """Whether signoff sim printed its closing line, which it does once every run of the call has ended."""
    lines = [line for line in text.splitlines() if line.strip() and not EXIT_LINE.match(line)]
    return bool(lines) and lines[-1].startswith(CLOSING_LINE)


def run_job(job, config, reuse=False):
    """One signoff sim call; its run folders become points.

    With reuse, a call that already has a log is read and never started again, since it may still
    be running into the same folder. One whose log records no exit status did not finish.
    """
    job.out.parent.mkdir(parents=True, exist_ok=True)
    log = job.out.parent / f"{job.out.name}.signoff.log"
    record = {"commit": job.revision, "command": command_text(job), "invocation": job.invocation}
    if reuse and log.is_file():
        job.reused = True
        text = log.read_text(errors="replace")
        status = recorded_exit(text)
        if status is None and closed(text):
            # a call started by hand leaves no status; its figures are judged here all the same
            job.unrecorded, status = True, 0
        if status is None:
            job.problem = f"did not finish (no exit status in {log.name})"
        else:
            job.returncode = status
            read_points(job, config, log)
        spice.progress(f"read {label(job)} from its earlier run: {job.problem or f'exit {status}'}")
        return job
    spice.progress(f"start {label(job)}: {command_text(job)}")
    started = time.monotonic()
    record_path(job).write_text(json.dumps(record, indent=1) + "\n")
    with open(log, "w") as handle:
        done = subprocess.run(job.command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    with open(log, "a") as handle:
        handle.write(f"# signoff sim exit {done.returncode}\n")
    job.returncode = done.returncode
    job.seconds = time.monotonic() - started
    record_path(job).write_text(json.dumps({**record, "returncode": job.returncode}, indent=1) + "\n")
    read_points(job, config, log)
    state = job.problem or ("a run failed" if any(point.problem for point in job.points) else "figures read")
    spice.progress(f"end {label(job)} after {job.seconds:.0f} s, exit {job.returncode}, {state}")
    return job


def read_points(job, config, log):
    shown = log.relative_to(ROOT) if log.is_relative_to(ROOT) else log
    if job.returncode not in (0, 1):
        tail = [line for line in log.read_text(errors="replace").splitlines()
                if line.strip() and not EXIT_LINE.match(line)][-1:]
        job.problem = f"did not run (signoff sim exit {job.returncode}: {' '.join(tail)[:160]})"
        return
    folders = sorted(path for path in (job.out / "spec" / job.bench).glob("*") if path.is_dir())
    if not folders:
        job.problem = f"did not run (no run folder, see {shown})"
        return
    names = [row.quantity for row in config.rows_of(job.bench)]
    for folder in folders:
        try:
            point = Point(folder_condition(folder.name, job.corner))
        except SweepError as error:
            job.problem = f"did not run ({error})"
            return
        job.points.append(point)
        texts = [(folder / name, (folder / name).read_text(errors="replace")) for name in LOGS if (folder / name).is_file()]
        if not texts:
            point.problem = f"did not run (no log in {folder.name})"
            continue
        for path, text in texts:
            if path.name == "command.log" and "Traceback (most recent call last)" in text:
                point.problem = f"crashed (traceback in {path.name})"
            elif path.name != "command.log" and (fault := spice.FATAL.search(text)):
                line = text[text.rfind("\n", 0, fault.start()) + 1:].splitlines()[0].strip()
                point.problem = f"crashed ({line[:100]!r} in {path.name})"
        if point.problem:
            continue
        try:
            for _, text in texts:
                for name, values in parse_figures(text, names).items():
                    point.figures.setdefault(name, []).extend(values)
        except FigureError as error:
            point.problem = str(error)

    # signoff saw something that the logs do not show when it fails a run whose every row is met here
    if job.returncode == 1 and not any(point.problem for point in job.points):
        verdicts = [judge(row, job.points) for row in config.rows_of(job.bench) if not row.stretch]
        if all(verdict.met for verdict in verdicts):
            job.problem = f"failed (signoff sim exit 1 with every row met in the logs, see {shown})"


def reuse_job(job, config, revision=None):
    """A job's points from the run folders that an earlier call left, and the commit that it ran at.

    A run without its record takes revision, the commit that the caller names for it.
    """
    log = job.out.parent / f"{job.out.name}.signoff.log"
    record = record_path(job)
    saved = {}
    if record.is_file():
        try:
            saved = json.loads(record.read_text())
            job.revision, job.invocation = saved["commit"], saved.get("invocation")
            command = saved["command"]
        except (ValueError, KeyError, TypeError) as error:
            raise SweepError(f"unreadable run record {record}: {error}") from error
        if command != command_text(job):
            raise SweepError(f"{record} holds another command: {command}")
    elif revision:
        job.revision = revision
    else:
        raise SweepError(f"no run record {record}; name the commit of that run with --commit")
    if not log.is_file():
        job.problem = "did not run (no signoff log)"
        return job
    job.returncode = saved.get("returncode")
    if job.returncode is None:
        job.returncode = verdict_code(log.read_text(errors="replace"))
    if job.returncode is None:
        shown = log.relative_to(ROOT) if log.is_relative_to(ROOT) else log
        job.problem = f"did not end (no verdict in {shown})"
        return job
    read_points(job, config, log)
    return job


def verdict_code(text):
    """An exit status for a signoff sim call from the last line of its output, or None if it never ended.

    signoff sim ends with its 'Not a sign-off.' line whatever the rows gave, so such a run counts as 0 and its
    rows are judged from the run folders alone.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    last = lines[-1] if lines else ""
    for verdict, code in (("Not a sign-off.", 0), ("SIGNOFF PASS", 0), ("SIGNOFF OPEN", 0), ("SIGNOFF PARTIAL", 0),
                          ("SIGNOFF FAIL", 1), ("SIGNOFF ERROR", 2)):
        if last.startswith(verdict):
            return code
    return None


def run_jobs(jobs, config, workers, reuse=False):
    order = sorted(jobs, key=lambda job: -config.bench(job.bench).get("minutes", 0))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda job: run_job(job, config, reuse), order))


def job_points(job):
    if job.problem:
        return [Point({}, problem=job.problem)]
    return job.points


# crossings

def crossing_jobs(crossings, benches, out):
    """{crossing name: a Job for each bench}, each with its own run folder and environment."""
    return {crossing.name: [Job(bench, crossing.corner, crossing.at, out / crossing.name / bench,
                                signoff_command(bench, crossing.corner, crossing.at, out / crossing.name / bench))
                            for bench in benches]
            for crossing in crossings}


def crossing_benches(config, chosen=None):
    names = [bench["name"] for bench in config.benches
             if bench["name"] not in NOT_AT_CROSSINGS and "no_corners" not in bench]
    return [name for name in names if not chosen or name in chosen]


def crossing_verdicts(config, job):
    rows = config.rows_of(job.bench)
    if not rows:
        return [Verdict(Row(NO_ROW, f"{job.bench}.—"), problem=job.problem)] if job.problem else []
    return [judge(row, job_points(job), skip=tuple(job.at)) for row in rows]


@dataclass
class Part:
    """Benches that one call ran at the crossings: their verdicts by crossing and the text that names the runs."""

    benches: list
    verdicts: dict
    lines: list


PART_MARK = ".. runs of "
NO_ROW = "no row"
SECTIONS = {"pam3": "PAM3 lane"}


def run_part(config, crossings, benches, jobs, workers, invocation, reused):
    """The part of the document for the benches that this call ran or read back."""
    lines = [PART_MARK + " ".join(benches), ""]
    done = [job for crossing in crossings for job in jobs[crossing.name]]
    revisions = {job.revision for job in done}
    if reused or len(revisions) > 1:
        lines += paragraph(f"The figures of {listing(benches)} come from the runs below, read back from their "
                           f"folders through {invocation}:")
        for job in done:
            folder = job.out.relative_to(ROOT) if job.out.is_relative_to(ROOT) else job.out
            command = " ".join(signoff_command(job.bench, job.corner, job.at, folder))
            lines.append(f"- ``{command}`` (commit {job.revision})")
        lines.append("")
    else:
        lines += paragraph(f"The figures of {listing(benches)} come from commit {revisions.pop()}, through "
                           f"{invocation}, which ran")
        for crossing in crossings:
            folder = Path(jobs[crossing.name][0].out).parent if jobs[crossing.name] else Path("build/crossings")
            folder = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
            lines.append(f"- ``{' '.join(signoff_command('BENCH', crossing.corner, crossing.at, folder / 'BENCH'))}``")
        lines.append("")
        lines += paragraph(f"with BENCH each of {listing(benches)}, at most {workers} at a time.")
    verdicts = {crossing.name: [v for job in jobs[crossing.name] for v in crossing_verdicts(config, job)]
                for crossing in crossings}
    return Part(list(benches), verdicts, lines)


def read_doc(text, config):
    """The parts of an earlier document, with their verdicts held again to the configuration's rows.

    A document from before parts were marked holds one part, from its first run paragraph to its count of rows.
    """
    lines = text.splitlines()
    rows = {row.name: row for row in config.rows}
    titles = {crossing.title: crossing.name for crossing in CROSSINGS}
    count = next((index for index, line in enumerate(lines) if re.match(r"Of \d+ rows held", line)), None)
    if count is None:
        raise SweepError("the document has no count of rows held")
    marks = [index for index, line in enumerate(lines[:count]) if line.startswith(PART_MARK)]
    parts = []
    if marks:
        for first, last in zip(marks, marks[1:] + [count]):
            benches = lines[first][len(PART_MARK):].split()
            parts.append(Part(benches, {}, lines[first:last]))
    else:
        first = next((index for index, line in enumerate(lines) if line.startswith("The tables come from")), None)
        if first is None:
            raise SweepError("the document names no runs")
        found = re.search(r"with BENCH each of (.+?), at most", " ".join(lines[first:count]))
        if not found:
            raise SweepError("the document does not list the benches it ran")
        benches = re.split(r", | and ", found[1])
        old = lines[first:count]
        old[0] = old[0].replace("The tables come from", f"The figures of {listing(benches)} come from", 1)
        parts.append(Part(benches, {}, [PART_MARK + " ".join(benches), ""] + rewrapped(old)))
    owner = {bench: part for part in parts for bench in part.benches}

    crossing = None
    cells = []
    table_rows = []
    for index, line in enumerate(lines[count:], count):
        following = lines[index + 1] if index + 1 < len(lines) else ""
        if following and set(following) <= set("-~=") and len(following) == len(line) and line in titles:
            crossing = titles[line]
        if line.startswith("   * - "):
            cells = [line[7:]]
            table_rows.append((crossing, cells))
        elif line.startswith("     - ") and cells:
            cells.append(line[7:])
    for crossing, cells in table_rows:
        if cells[0] == "Bench":
            continue
        if len(cells) != 7 or crossing is None:
            raise SweepError(f"unreadable table row {' | '.join(cells)}")
        bench, _, name, value, where, _, verdict = cells
        if name == NO_ROW and bench in owner:
            owner[bench].verdicts.setdefault(crossing, []).append(Verdict(Row(NO_ROW, f"{bench}.—"), problem=verdict))
            continue
        if name not in rows or rows[name].bench != bench or bench not in owner:
            raise SweepError(f"the document's row {name} of {bench} is not in the configuration or its runs")
        where = "" if where == "—" else where
        if value == "—":
            held = Verdict(rows[name], where=where, problem=verdict)
        else:
            try:
                held = Verdict(rows[name], float(value), where)
            except ValueError as error:
                raise SweepError(f"unreadable value {value!r} of row {name}") from error
        owner[bench].verdicts.setdefault(crossing, []).append(held)
    return parts


def rewrapped(lines):
    """Paragraphs joined and wrapped again; list items are left as they are."""
    result, words = [], []
    for line in lines + [""]:
        if line.strip() and not line.startswith("- "):
            words.append(line.strip())
            continue
        if words:
            result += paragraph(" ".join(words))
            words = []
        if line.startswith("- "):
            result.append(line)
        elif result and result[-1] != "":
            result.append("")
    return result


def crossings_doc(config, parts, left_out, skipped=None):
    """The document; skipped is (benches, crossing titles) that this call left out."""
    lines = [
        ".. Generated by dilinkscan/sweeps.py (make crossings). Rerun the target rather than editing this file.",
        "",
        "Crossings",
        "=========",
        "",
    ]
    lines += paragraph(
        "The locked corners pair slow transistors with a hot die, a low supply and high resistors, and fast "
        "transistors with the opposite. The specification's ranges (0.7 V ±5 %, 0 to 105 °C and a 15 % spread "
        "of resistors and capacitors) also allow the crossings below. We run every block's own bench once at "
        "each crossing, outside CI, and hold each figure to every row of the sign-off configuration and the "
        "locked limits that names it. A row's own corners and at values are set aside at a crossing. Where "
        "a row's at values make signoff run the bench more than once, the worst value is given with the "
        "values that gave it. A bench that did not run, or a row whose figure was not printed, counts as a "
        "failure.")
    benches = [bench for part in parts for bench in part.benches]
    restricted = [row.name for bench in benches for row in config.rows_of(bench) if row.corners]
    if restricted:
        lines += paragraph(
            f"The rows {listing(restricted)} are held at every crossing, although the locked configuration "
            "holds them at some corners only.")
    for part in parts:
        lines += part.lines
        if lines[-1] != "":
            lines.append("")
    if left_out:
        lines += paragraph(f"The benches {listing(left_out)} have not been run at the crossings, so their rows "
                           "were not held.")
    if skipped:
        lines += paragraph(f"The last call did not run {listing(skipped[0])} at {listing(skipped[1])}, so those "
                           "rows were not held there.")
    everything = [verdict for part in parts for group in part.verdicts.values() for verdict in group]
    misses = [verdict for verdict in everything if verdict.problem is None and verdict.failed]
    broken = [verdict for verdict in everything if verdict.problem is not None]
    lines += paragraph(
        f"Of {len(everything)} rows held, {len(everything) - len(misses) - len(broken)} were met, "
        f"{len(misses)} missed and {len(broken)} got no value. Each table lists its misses and failures first.")

    def at(crossing, chosen):
        return [verdict for part in parts for verdict in part.verdicts.get(crossing.name, [])
                if verdict.row.bench in chosen]

    blocks = [bench for bench in benches if bench not in SECTIONS]
    for crossing in CROSSINGS:
        verdicts = at(crossing, blocks)
        if verdicts:
            lines += [crossing.title, "-" * len(crossing.title), ""] + verdict_table(verdicts)
    for bench, title in SECTIONS.items():
        if bench not in benches:
            continue
        lines += [title, "-" * len(title), ""]
        for crossing in CROSSINGS:
            verdicts = at(crossing, [bench])
            if verdicts:
                lines += [crossing.title, "~" * len(crossing.title), ""] + verdict_table(verdicts)
    return "\n".join(lines).rstrip() + "\n"


def ordered(verdicts):
    """Misses and failures first, then the rest in configuration order."""
    return sorted(verdicts, key=lambda verdict: not verdict.failed)


def verdict_table(verdicts):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Figure", "     - Row",
             "     - Value", "     - Also at", "     - Limit", "     - Verdict"]
    for verdict in ordered(verdicts):
        row = verdict.row
        value = "—" if verdict.value is None else f"{verdict.value:.4g}"
        lines += [f"   * - {row.bench}", f"     - {row.quantity}", f"     - {row.name}", f"     - {value}",
                  f"     - {verdict.where or '—'}", f"     - {row.limit_text()}", f"     - {verdict.text()}"]
    return lines + [""]


# wire 2

@dataclass
class Change:
    row: Row
    corner: str
    condition: dict
    wire1: Verdict
    wire2: Verdict
    reached: bool

    @property
    def failed(self):
        return self.wire2.failed or self.wire1.problem is not None

    def change_text(self):
        if not self.reached:
            return "no wire load"
        if self.wire1.value is None or self.wire2.value is None:
            return "—"
        delta = self.wire2.value - self.wire1.value
        if self.wire1.value == 0:
            return f"{delta:+.3g}"
        return f"{delta:+.3g} ({100 * delta / abs(self.wire1.value):+.1f} %)"


def wire_changes(config, corner, bench, runs, reached):
    """Row by row and condition by condition, the figures at wire 1 and wire 2 of one bench at one corner."""
    points = {}
    for wire, job in zip((1, 2), runs):
        for point in job_points(job):
            key = tuple(sorted((name, value) for name, value in point.condition.items() if name != "wire"))
            points.setdefault(key, {})[wire] = point
    changes = []
    for row in config.rows_of(bench):
        if row.corners and corner not in row.corners:
            continue
        held = []
        for key, pair in points.items():
            # a call that never reached a run folder fails every row of its bench
            lost = any(point.problem and not point.condition for point in pair.values())
            if not lost and not applies(row, corner, dict(key)):
                continue
            wire1 = judge(row, [pair[1]]) if 1 in pair else Verdict(row, problem="did not run")
            wire2 = judge(row, [pair[2]]) if 2 in pair else Verdict(row, problem="did not run")
            held.append(Change(row, corner, dict(key), wire1, wire2, reached))
        if not held:
            missing = Verdict(row, problem="no run at its at values")
            held.append(Change(row, corner, {}, missing, missing, reached))
        changes += held
    return changes


# the wire-2 document: one table line a row, with the sweep that made it

WIRE2_HEADER = ["Row", "Figure", "At", "Wire 1", "Wire 2", "Change", "Limit", "Verdict at wire 2", "Commit"]
PART_LINE = re.compile(r"^\.\. part: (\{.*\})$")
LEGACY_COMMIT = re.compile(r"The tables come from commit (\w+)(?:, with uncommitted changes to (\d+) files)?, "
                           r"through\s+``(.+?)``", re.S)
LEGACY_SCOPE = re.compile(r"for CORNER each of (.+?) and BENCH each of (.+?), at most (\d+) at a time", re.S)
LEGACY_UNSWEPT = re.compile(r"The benches (.+?) hold no net\s+that carries wire", re.S)


@dataclass
class WirePart:
    """One wire-2 sweep whose rows the document holds."""

    commit: str
    invocation: str
    corners: list
    benches: list
    unswept: list
    workers: int
    out: str
    reused: list = field(default_factory=list)
    uncommitted: int = 0
    unrecorded: list = field(default_factory=list)

    def covers(self, corner, bench):
        return corner in self.corners and bench in self.benches


@dataclass
class Line:
    """A row's cells at one corner and at values, as the document gives them."""

    corner: str
    reached: bool
    cells: dict

    @property
    def bench(self):
        return self.cells["Figure"].split(".", 1)[0]

    @property
    def state(self):
        """met, missed or broken, as the count paragraph tallies them; a stretch miss gates nothing."""
        wire1, wire2 = self.cells["Wire 1"], self.cells["Wire 2"]
        if not NUMBER.fullmatch(wire1) or not (NUMBER.fullmatch(wire2) or wire2 == "same run"):
            return "broken"
        verdict = self.cells["Verdict at wire 2"]
        if verdict.startswith("missed") and "stretch" not in verdict:
            return "missed"
        return "met" if verdict.startswith("met") or "stretch" in verdict else "broken"


def split_words(text):
    """'a, b and c' as ['a', 'b', 'c']."""
    words = re.split(r",\s*|\s+and\s+", " ".join(text.split()))
    return [word for word in words if word]


def legacy_part(text):
    """The one sweep of a document written before parts were recorded, read from its own sentences."""
    made, scope = LEGACY_COMMIT.search(text), LEGACY_SCOPE.search(text)
    if not made or not scope:
        raise SweepError("the wire-2 document names no commit and scope of its sweep")
    unswept = LEGACY_UNSWEPT.search(text)
    invocation = " ".join(made[3].split())
    return WirePart(made[1], invocation, split_words(scope[1]), split_words(scope[2]),
                split_words(unswept[1]) if unswept else [], int(scope[3]), "build/wire2",
                uncommitted=int(made[2] or 0))


def read_tables(text):
    """(section, [cells]) of every list-table under a section title, each row a dict by header."""
    lines = text.splitlines()
    tables, section, index = [], "", 0
    while index < len(lines):
        line = lines[index]
        if index + 1 < len(lines) and line.strip() and re.fullmatch(r"-{3,}", lines[index + 1].strip()):
            section = line.strip()
        if line.startswith(".. list-table::"):
            rows = []
            index += 1
            while index < len(lines) and (not lines[index].strip() or lines[index].startswith(" ")):
                if match := re.fullmatch(r"   \* -(?: (.*))?", lines[index].rstrip()):
                    rows.append([(match[1] or "").strip()])
                elif (match := re.fullmatch(r"     -(?: (.*))?", lines[index].rstrip())) and rows:
                    rows[-1].append((match[1] or "").strip())
                index += 1
            if rows:
                if any(len(row) != len(rows[0]) for row in rows):
                    raise SweepError(f"a table under {section!r} has rows of unequal length")
                tables.append((section, [dict(zip(rows[0], row)) for row in rows[1:]]))
            continue
        index += 1
    return tables


def read_wire2_doc(text):
    """The parts and table lines of an earlier wire-2 document; a line without a commit takes the first part's."""
    parts = [WirePart(**json.loads(match[1])) for line in text.splitlines() if (match := PART_LINE.match(line))]
    if not parts:
        parts = [legacy_part(text)]
    lines = []
    for section, rows in read_tables(text):
        corner = re.fullmatch(r"At (\w+)", section)
        for cells in rows:
            missing = {"Row", "Figure", "Wire 1", "Wire 2", "Verdict at wire 2"} - set(cells)
            if missing or not (corner or cells.get("Corner")):
                raise SweepError(f"a wire-2 table under {section!r} lacks {', '.join(sorted(missing)) or 'a corner'}")
            kept = {name: cells.get(name, "") for name in WIRE2_HEADER} | {"Commit": cells.get("Commit")
                                                                             or parts[0].commit}
            lines.append(Line(corner[1] if corner else cells["Corner"], corner is not None, kept))
    return parts, lines


def change_line(change, commit):
    wire1 = change.wire1.problem or f"{change.wire1.value:.4g}"
    wire2 = change.wire2.problem or f"{change.wire2.value:.4g}"
    if not change.reached:
        wire2 = "same run"
    verdict = change.wire2.text()
    if change.wire1.problem and not change.wire2.problem:
        verdict += ", wire 1 gave no value"
    cells = [change.row.name, change.row.figure, condition_text(change.condition, skip=("wire",)), wire1, wire2,
             change.change_text(), change.row.limit_text(), verdict, commit]
    return Line(change.corner, change.reached, dict(zip(WIRE2_HEADER, cells)))


def merge_lines(config, part, changes, earlier_parts, earlier_lines):
    """This sweep's lines with the earlier ones of every bench and corner that it did not run.

    An earlier line survives only while its row is still in the configuration.
    """
    names = {row.name for row in config.rows}
    kept = [line for line in earlier_lines
            if not part.covers(line.corner, line.bench) and line.cells["Row"] in names]
    lines = kept + [change_line(change, part.commit) for change in changes]
    used = {line.cells["Commit"] for line in lines}
    parts = [earlier for earlier in earlier_parts if earlier.commit in used and earlier.commit != part.commit]
    return parts + [part], lines


def part_paragraphs(part):
    scope = f"the rows of {listing(part.benches)} at {listing(part.corners)}"
    changed = f", with uncommitted changes to {part.uncommitted} files" if part.uncommitted else ""
    lines = paragraph(f"For {scope}, the tables come from commit {part.commit}{changed}, through "
                      f"``{part.invocation}``, which ran")
    for wire in (1, 2):
        command = signoff_command("BENCH", "CORNER", {"wire": wire}, Path(part.out) / "CORNER" / f"BENCH_wire{wire}")
        lines.append(f"- ``{' '.join(command)}``")
    lines.append("")
    lines += paragraph(f"for CORNER each of {listing(part.corners)} and BENCH each of {listing(part.benches)}, at most "
                       f"{part.workers} at a time.")
    if part.unswept:
        command = " ".join(signoff_command("BENCH", "CORNER", {}, Path(part.out) / "CORNER" / "BENCH"))
        lines += paragraph(
            f"The benches {listing(part.unswept)} hold no net that carries wire, and signoff refuses --at wire for "
            f"a deck that never uses it. Each ran once a corner (``{command}``), so one value stands for both "
            "wire values in the last table.")
    if part.reused:
        lines += paragraph(
            f"The runs {listing(part.reused)} were started before this sweep, in the same folders and from the "
            "same commands, so it read them instead of running them again.")
    if part.unrecorded:
        lines += paragraph(
            f"The log of {listing(part.unrecorded)} holds no exit status, because the call was started by hand. "
            "It ends with signoff's closing line, and its figures were judged against the rows here as any other.")
    return lines


def wire2_doc(config, parts, lines, never_run, newer=()):
    text = [
        ".. Generated by dilinkscan/sweeps.py (make wire2). Rerun the target rather than editing this file.",
        "",
        *[f".. part: {json.dumps(vars(part), ensure_ascii=False)}" for part in parts],
        "",
        "Wire loads doubled",
        "==================",
        "",
    ]
    text += paragraph(
        "The delay line's local nets carry an estimated 0.15 fF of wire each, scaled by the parameter wire. "
        "Nothing analog is drawn, so we stand in for layout by doubling that estimate and watching every row "
        "move. make wire2 runs each bench at each locked corner with wire at 1 and at 2, and holds the wire-2 "
        "figures to the rows' own limits. A row's corners and at values are kept, so a row held at typical "
        "only appears at typical only. A bench that did not run, or a row whose figure was not printed, "
        "counts as a failure. The logic bench has no corners, so it is not run here, and the lane and model "
        "benches run their characterisation decks side by side within each call.")
    if len(parts) > 1:
        text += paragraph(
            "The document holds more than one sweep. A sweep of some benches or corners replaces the lines of "
            "those benches at those corners and keeps the rest, and the last column of each table names the "
            "commit of its line.")
    for part in parts:
        text += part_paragraphs(part)
    if never_run:
        text += paragraph(f"No sweep here ran {listing(never_run)}, so their rows are not held.")
    if newer:
        text += paragraph(f"The rows {listing(newer)} came after the last sweep of their bench there, so "
                          "they are not held either.")
    states = [line.state for line in lines]
    text += paragraph(
        f"Of {len(lines)} rows held at wire 2, {states.count('met')} were met, {states.count('missed')} missed "
        f"and {states.count('broken')} got no value at one wire value or both. Each table lists its misses and "
        "failures first.")
    corners = [corner["name"] for corner in config.corners]
    for corner in corners + sorted({line.corner for line in lines} - set(corners)):
        swept = [line for line in lines if line.corner == corner and line.reached]
        title = f"At {corner}"
        text += [title, "-" * len(title), ""]
        text += change_table(swept) if swept else paragraph("No bench that the wire load reaches ran at this corner.")
    fixed = [line for line in lines if not line.reached]
    if fixed:
        title = "Benches without wire load"
        text += [title, "-" * len(title), ""] + change_table(fixed, with_corner=True)
    return "\n".join(text).rstrip() + "\n"


def change_table(lines, with_corner=False):
    header = ["Corner"] * with_corner + WIRE2_HEADER
    text = [".. list-table::", "   :header-rows: 1", ""]
    text += [f"   {'*' if index == 0 else ' '} - {name}" for index, name in enumerate(header)]
    for line in sorted(lines, key=lambda line: line.state == "met"):
        cells = [line.corner] * with_corner + [line.cells[name] for name in WIRE2_HEADER]
        text += [f"   {'*' if index == 0 else ' '} - {cell}".rstrip() for index, cell in enumerate(cells)]
    return text + [""]


# commands

def crossings(arguments, config, doc):
    chosen = [crossing for crossing in CROSSINGS if not arguments.only or crossing.name in arguments.only]
    benches = crossing_benches(config, arguments.bench)
    out = ROOT / arguments.out
    revision = commit()
    kept = read_doc(doc.read_text(), config) if arguments.keep else []
    for part in kept:
        split = [bench for bench in part.benches if bench in benches]
        if split and len(split) < len(part.benches):
            raise SweepError(f"{listing(split)} ran with {listing(part.benches)}: run all of them again or none")
    kept = [part for part in kept if not set(part.benches) & set(benches)]
    jobs = crossing_jobs(chosen, benches, out)
    for job in (job for group in jobs.values() for job in group):
        job.revision, job.invocation = revision, arguments.invocation
    if arguments.reuse:
        for job in (job for group in jobs.values() for job in group):
            reuse_job(job, config, arguments.commit)
    else:
        run_jobs([job for group in jobs.values() for job in group], config, arguments.jobs)
    parts = kept + [run_part(config, chosen, benches, jobs, arguments.jobs, arguments.invocation, arguments.reuse)]
    held = [bench for part in parts for bench in part.benches]
    left_out = [name for name in crossing_benches(config) if name not in held]
    skipped = [crossing.title for crossing in CROSSINGS if crossing not in chosen]
    text = crossings_doc(config, parts, left_out, (benches, skipped) if skipped else None)
    verdicts = [verdict for part in parts for group in part.verdicts.values() for verdict in group]
    return text, verdicts


def unheld(config, benches, corners, lines):
    """Benches at corners with no line, and rows missing from a bench and corner that has lines."""
    held = {(line.corner, line.bench) for line in lines}
    named = {(line.corner, line.cells["Row"]) for line in lines}
    never_run, newer = [], {}
    for bench, corner in itertools.product(benches, corners):
        rows = [row for row in config.rows_of(bench) if not row.corners or corner in row.corners]
        if rows and (corner, bench) not in held:
            never_run.append(f"{bench} at {corner}")
        elif rows:
            for row in rows:
                if (corner, row.name) not in named:
                    newer.setdefault(row.name, []).append(corner)
    return never_run, [f"{name} at {listing(found)}" for name, found in newer.items()]


def wire_jobs(corners, benches, reached, out):
    """{(corner, bench, wire): Job} of a wire-2 sweep; a bench that no wire reaches runs once a corner."""
    runs = {}
    for corner, bench in itertools.product(corners, benches):
        for wire in (1, 2) if reached[bench] else (None,):
            at = {"wire": wire} if wire else {}
            folder = out / corner / (f"{bench}_wire{wire}" if wire else bench)
            runs[corner, bench, wire] = Job(bench, corner, at, folder, signoff_command(bench, corner, at, folder))
    return runs


def wire2(arguments, config):
    corners = [corner["name"] for corner in config.corners]
    chosen = [corner for corner in corners if not arguments.corner or corner in arguments.corner]
    names = [bench["name"] for bench in config.benches if "no_corners" not in bench]
    benches = [name for name in names if not arguments.bench or name in arguments.bench]
    reached = {name: reaches_wire(config, config.bench(name)) for name in benches}
    out = ROOT / arguments.out
    doc = ROOT / arguments.doc
    if doc.is_file():
        read_wire2_doc(doc.read_text())
    revision = commit()
    changed = re.search(r"uncommitted changes to (\d+) files", revision)
    runs = wire_jobs(chosen, benches, reached, out)
    run_jobs(list(runs.values()), config, arguments.jobs, reuse=arguments.reuse)

    # another sweep may have written the document while these ran, so it is read again now
    earlier_parts, earlier_lines = read_wire2_doc(doc.read_text()) if doc.is_file() else ([], [])
    changes = []
    for corner, bench in itertools.product(chosen, benches):
        pair = (runs[corner, bench, 1], runs[corner, bench, 2]) if reached[bench] else (runs[corner, bench, None],) * 2
        changes += wire_changes(config, corner, bench, pair, reached[bench])
    shown = Path(arguments.out)
    reused = [label(job) for job in runs.values() if job.reused]
    unrecorded = [label(job) for job in runs.values() if job.unrecorded]
    part = WirePart(revision.split(",")[0], arguments.invocation.strip("`").split("``")[0], chosen, benches,
                [name for name in benches if not reached[name]], arguments.jobs, str(shown), reused,
                int(changed[1]) if changed else 0, unrecorded)
    parts, lines = merge_lines(config, part, changes, earlier_parts, earlier_lines)
    never_run, newer = unheld(config, names, corners, lines)
    text = wire2_doc(config, parts, lines, never_run, newer)
    return text, [change.wire2 if not change.wire1.problem else change.wire1 for change in changes]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dilinkscan.sweeps")
    parser.add_argument("sweep", choices=["crossings", "wire2"])
    parser.add_argument("--jobs", type=int, default=JOBS, help="signoff sim calls at once (at most 6)")
    parser.add_argument("--bench", nargs="+", help="only these benches")
    parser.add_argument("--only", nargs="+", choices=[crossing.name for crossing in CROSSINGS], help="only these crossings")
    parser.add_argument("--corner", nargs="+", help="wire2: only these locked corners; the document keeps the others")
    parser.add_argument("--doc", help="document to write (default doc/crossings.rst or doc/wire2.rst)")
    parser.add_argument("--out", help="folder of the runs (default build/crossings or build/wire2)")
    parser.add_argument("--keep", action="store_true",
                        help="crossings: keep the document's figures of every bench that this call does not run")
    parser.add_argument("--reuse", action="store_true",
                        help="crossings: read the run folders in --out that an earlier call left, and run nothing; "
                             "wire2: read a run that already has a log instead of running it again")
    parser.add_argument("--commit", help="with --reuse: the commit of runs that left no record")
    arguments = parser.parse_args(argv)
    words = sys.argv[1:] if argv is None else argv
    arguments.invocation = f"``python3 -m dilinkscan.sweeps {' '.join(words)}``"
    if words == [arguments.sweep]:
        arguments.invocation += f" (make {arguments.sweep})"
    arguments.jobs = max(1, min(arguments.jobs, JOBS))
    arguments.out = arguments.out or f"build/{arguments.sweep}"
    arguments.doc = arguments.doc or f"doc/{arguments.sweep}.rst"
    doc = ROOT / arguments.doc

    try:
        check_tools()
        config = load_config()
        unknown = set(arguments.bench or []) - {bench["name"] for bench in config.benches}
        if unknown:
            raise SweepError(f"no bench {', '.join(sorted(unknown))} in {CONFIG}")
        unknown = set(arguments.corner or []) - {corner["name"] for corner in config.corners}
        if unknown:
            raise SweepError(f"no corner {', '.join(sorted(unknown))} in {CONFIG}")
        if arguments.sweep == "crossings":
            text, verdicts = crossings(arguments, config, doc)
        else:
            text, verdicts = wire2(arguments, config)
    except (SweepError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 2

    doc.write_text(text)
    failed = [verdict for verdict in verdicts if verdict.failed]
    broken = [verdict for verdict in failed if verdict.problem]
    print(f"{len(verdicts)} rows held, {len(failed) - len(broken)} missed, {len(broken)} got no value; wrote {doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
