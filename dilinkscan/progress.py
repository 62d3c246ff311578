"""Follow the progress lines of every bench under a signoff folder while signoff runs.

signoff prints a bench's output only when the bench ends, so `make` runs this beside it to show
each deck's start, end and CPU time as it happens.
"""

import argparse
import os
import re
import sys
import time
from pathlib import Path

PROGRESS = re.compile(r"^# \d\d:\d\d:\d\d ")


def new_lines(folder, seen):
    """Progress lines added to any command.log under folder since the last call, as (bench, line)."""
    folder = Path(folder)
    found = []
    for log in sorted(folder.glob("**/command.log")):
        try:
            size = log.stat().st_size
        except FileNotFoundError:
            continue
        start = seen.get(log, 0)
        # signoff empties a folder before it runs again, so a shorter log is a new one
        if size < start:
            start = 0
        if size == start:
            continue
        with open(log, "rb") as handle:
            handle.seek(start)
            chunk = handle.read(size - start)
        # keep a partly written last line for the next look
        complete = chunk.rfind(b"\n") + 1
        seen[log] = start + complete
        where = "/".join(log.relative_to(folder).parts[-3:-1])
        for line in chunk[:complete].decode(errors="replace").splitlines():
            if PROGRESS.match(line):
                found.append((where, line))
    return found


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="signoff's run folder, e.g. build/signoff/dilinkscan")
    parser.add_argument("--pid", type=int, required=True, help="follow until this process ends")
    parser.add_argument("--every", type=float, default=2.0, help="seconds between looks")
    arguments = parser.parse_args(argv)
    seen = {}
    while True:
        running = alive(arguments.pid)
        for where, line in new_lines(arguments.folder, seen):
            print(f"{where}: {line[2:]}", flush=True)
        if not running:
            return 0
        time.sleep(arguments.every)


if __name__ == "__main__":
    sys.exit(main())
