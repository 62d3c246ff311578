"""dq_logic through the kit's stock OpenROAD flow, with figures read from the flow's own reports."""
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from dilinkscan.spice import progress

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "dq_logic"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
RENDER = Path(__file__).with_name("layout_png.py")
THREADS = int(os.environ.get("DILINKSCAN_FLOW_THREADS", "4"))


def paths(work):
    work = Path(work)
    tail = Path("asap7") / DESIGN / "base"
    return {
        "constraints": work / "reports" / tail / "2_constraints.rpt",
        "corners": work / "reports" / tail / "6_corners.rpt",
        "finish": work / "reports" / tail / "6_finish.rpt",
        "route": work / "logs" / tail / "5_2_route.log",
        "metrics": work / "logs" / tail / "6_report.json",
        "gds": work / "results" / tail / "6_final.gds",
    }


def unconstrained_line(line, path):
    """The count on an 'unconstrained endpoints N' line, or None for any other line."""
    if match := re.fullmatch(r"unconstrained endpoints (\d+)", line.strip()):
        return int(match[1])
    if line.startswith("unconstrained "):
        raise ValueError(f"{path}: unreadable line {line!r}")
    return None


def read_unconstrained(path):
    """Endpoints no clock reaches, from the floorplan's constraints report."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no constraints report {path}")
    counts = [count for line in path.read_text().splitlines()
              if (count := unconstrained_line(line, path)) is not None]
    if len(counts) != 1:
        raise ValueError(f"{path}: {len(counts)} counts of unconstrained endpoints, expected one")
    return counts[0]


def read_corners(path):
    """Worst setup and hold slack at each corner (ps), and the count of unconstrained endpoints."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no corners report {path}")
    slack = {}
    unconstrained = None
    for line in path.read_text().splitlines():
        if match := re.fullmatch(r"slack (\w+) (setup|hold) (-?\d+(?:\.\d+)?) ps", line.strip()):
            slack[(match[1], match[2])] = float(match[3])
        elif (count := unconstrained_line(line, path)) is not None:
            unconstrained = count
        elif line.startswith("slack "):
            raise ValueError(f"{path}: unreadable line {line!r}")
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            if (corner, check) not in slack:
                raise ValueError(f"{path}: no {check} slack at the {corner} corner")
    if unconstrained is None:
        raise ValueError(f"{path}: no count of unconstrained endpoints")
    return slack, unconstrained


def worst_slack(slack, corner):
    """The worse of setup and hold at one corner."""
    return min(slack[corner, "setup"], slack[corner, "hold"])


def read_route_violations(path):
    """Violations left after the detailed router's last iteration."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no route log {path}")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", path.read_text())
    if not counts:
        raise ValueError(f"{path}: the detailed router reported no violation count")
    return int(counts[-1])


def clock_seconds(text):
    hours, minutes, seconds = (int(part) for part in text.split(":"))
    return 3600 * hours + 60 * minutes + seconds


def read_route_passes(path):
    """Violations, CPU seconds and wall seconds after each of the detailed router's passes."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no route log {path}")
    parts = re.split(r"\[INFO DRT-0195\] Start (\d+)\w\w [a-z ]*iteration\.", path.read_text())
    passes = []
    for number, block in zip(parts[1::2], parts[2::2]):
        count = re.search(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", block)
        spent = count and re.search(r"\[INFO DRT-0267\] cpu time = (\d+:\d\d:\d\d), elapsed time = (\d+:\d\d:\d\d)",
                                    block[count.end():])
        if not spent:
            raise ValueError(f"{path}: pass {number} of the detailed router has no violation count or time")
        passes.append((int(number), int(count[1]), clock_seconds(spent[1]), clock_seconds(spent[2])))
    if not passes:
        raise ValueError(f"{path}: the detailed router reported no pass")
    if [entry[0] for entry in passes] != list(range(len(passes))):
        raise ValueError(f"{path}: the detailed router's passes are out of order")
    return passes


def read_power(path):
    """Total power at each corner (W), from the finish report's report_power tables."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no finish report {path}")
    power = {}
    corner = None
    section = False
    for line in path.read_text().splitlines():
        if "report_power" in line:
            section = True
        elif section and line.startswith("Corner:"):
            corner = line.split(":", 1)[1].strip()
        elif section and corner and line.startswith("Total"):
            fields = line.split()
            try:
                power[corner] = float(fields[4])
            except (IndexError, ValueError):
                raise ValueError(f"{path}: unreadable power line {line!r}") from None
            corner = None
    for name in ("slow", "fast"):
        if name not in power:
            raise ValueError(f"{path}: no power at the {name} corner")
    return power


def read_metrics(path):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no metrics {path}")
    metrics = json.loads(path.read_text())
    try:
        return int(metrics["finish__design__instance__count__stdcell"]), \
            float(metrics["finish__design__instance__area__stdcell"]), \
            float(metrics["finish__design__core__area"])
    except KeyError as missing:
        raise ValueError(f"{path}: no {missing}") from None


def run_stage(stage, work, log, threads=THREADS, label="flow"):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={threads}", stage]
    progress(f"{label} stage {stage} started")
    started = time.time()
    with open(log, "a") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    progress(f"{label} stage {stage} finished in {time.time() - started:.0f} s, CPU time {cpu:.0f} s")
    if os.waitstatus_to_exitcode(status) != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise RuntimeError(f"flow stage {stage} failed; the end of {log}:\n" + "\n".join(tail))
    return cpu


def render(gds, png):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise RuntimeError("PYTHON_EXE is not set, so the layout can't be drawn")
    log = Path(png).with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run([python, str(RENDER), str(gds), str(png)], stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not Path(png).exists():
        raise RuntimeError(f"the layout was not drawn; see {log}")


def main():
    if "FLOW_HOME" not in os.environ:
        print("flow bench: FLOW_HOME is not set", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/flow_bench")).resolve()
    work = folder / "work"
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "flow.log"
    log.write_text("")

    started = time.time()
    # Placement runs on one thread, because the threaded global placer spent up to three times the
    # CPU and saved only a few minutes of wall time.
    cpu = sum(run_stage(stage, work, log, threads=1 if stage == "place" else THREADS) for stage in STAGES)
    wall = time.time() - started

    reports = paths(work)
    slack, unconstrained = read_corners(reports["corners"])
    violations = read_route_violations(reports["route"])
    passes = read_route_passes(reports["route"])
    power = read_power(reports["finish"])
    cells, area, core = read_metrics(reports["metrics"])
    render(reports["gds"], folder / "layout.png")

    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"# routed dq_logic on asap7: {cells} cells, {area:.0f} um2 of cells in a {core:.0f} um2 core")
    for corner in ("slow", "fast"):
        print(f"# {corner} corner: setup slack {slack[corner, 'setup']:.1f} ps, hold slack "
              f"{slack[corner, 'hold']:.1f} ps, power {power[corner] * 1e3:.2f} mW (the flow's vectorless estimate)")
    for number, count, pass_cpu, pass_wall in passes:
        print(f"# detailed router pass {number}: {count} violations after it, CPU time {pass_cpu} s, wall time {pass_wall} s")
    print(f"# flow wall time {wall:.0f} s, CPU time {cpu + own.ru_utime + own.ru_stime:.0f} s")
    print(f"slack_slow_ns = {worst_slack(slack, 'slow') / 1e3:.4f}")
    print(f"slack_fast_ns = {worst_slack(slack, 'fast') / 1e3:.4f}")
    print(f"route_violations = {violations}")
    print(f"unconstrained_endpoints = {unconstrained}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"power_slow_mw = {power['slow'] * 1e3:.3f}")
    print(f"power_fast_mw = {power['fast'] * 1e3:.3f}")
    print(f"wall_s = {wall:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
