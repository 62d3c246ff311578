"""ngspice runs for the project's command benches."""

import os
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

def cpu_seconds():
    """CPU time of this process and of every child process that has ended, user and system."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


FATAL = re.compile(
    r"(timestep too small|simulation\(s\) aborted|"
    r"^error\b|\berror:|could not find|unknown subckt|no such vector|"
    r"cannot open|unable to find definition|measure .* failed|"
    r"non-increasing PWL time points)",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


def corner_environment():
    """The corner as signoff hands it to a command bench."""
    names = ["CORNER", "PROCESS", "VDD", "TEMP", "VDDQ", "RSCALE", "CSCALE", "WIRE", "HEADER", "NETLIST", "DIR"]
    missing = [name for name in names if not os.environ.get("SIGNOFF_" + name)]
    if missing:
        raise SimulationError("signoff environment incomplete: " + ", ".join("SIGNOFF_" + m for m in missing))
    corner = {name.lower(): os.environ["SIGNOFF_" + name] for name in names}
    for key in ("vdd", "temp", "vddq", "rscale", "cscale", "wire"):
        corner[key] = float(corner[key])
    return corner


def circuit(name):
    path = ROOT / "circuits" / f"{name}.sp"
    if not path.is_file():
        raise SimulationError(f"missing circuit {path}")
    return path


def transient(stop, saves, output):
    """Deck tail: a transient at the kit's time step that writes the saved vectors as columns."""
    vectors = " ".join(saves)
    return [
        f".save {vectors}",
        f".tran 0.5p {stop * 1e12:.3f}p 0 1p",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "run",
        f"wrdata {output} {vectors}",
        ".endc",
        ".end",
    ]


_PROGRESS = threading.Lock()


def progress(text):
    """A line on stderr as it happens, so that a long bench shows where it is."""
    with _PROGRESS:
        sys.stderr.write(f"# {time.strftime('%H:%M:%S')} {text}\n")
        sys.stderr.flush()


CPU_SECONDS = {}


def run(deck_text, folder, name, outputs=(), timeout=3600):
    """Write and run one deck; fail on any error, abort or missing output.

    Each run's ngspice CPU time is kept in CPU_SECONDS under its folder and name.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    errors = folder / f"{name}.err"
    progress(f"deck {name} started")

    # stderr apart, so that its notes never break a line that the deck echoes
    with open(log, "w") as handle, open(errors, "w") as error_handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=error_handle)
        timer = threading.Timer(timeout, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    CPU_SECONDS[str(folder / name)] = cpu
    progress(f"deck {name} finished, ngspice CPU time {cpu:.0f} s")

    text = log.read_text(errors="replace") + errors.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exit {process.returncode}, see {log}")
    match = FATAL.search(text)
    if match:
        raise SimulationError(f"{deck}: '{match.group(0)}' in {log} or {errors.name}")
    for output in outputs:
        if not (folder / output).is_file() or (folder / output).stat().st_size == 0:
            raise SimulationError(f"{deck}: no output {output}, see {log}")
    return log


def run_parallel(jobs, timeout=3600):
    """Run several (deck_text, folder, name, outputs) jobs as separate single-thread processes."""
    from concurrent.futures import ThreadPoolExecutor

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(run, *job, timeout=timeout) for job in jobs]
        return [future.result() for future in futures]
