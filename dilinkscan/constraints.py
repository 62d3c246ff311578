"""dq_logic's SDC checked on the floorplan's netlist: the endpoints no clock reaches."""
import os
import resource
import sys
import time
from pathlib import Path

from dilinkscan import flow

STAGES = ("synth", "do-2_1_floorplan")


def main():
    if "FLOW_HOME" not in os.environ:
        print("constraints bench: FLOW_HOME is not set", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/constraints_bench")).resolve()
    work = folder / "work"
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "flow.log"
    log.write_text("")

    started = time.time()
    cpu = sum(flow.run_stage(stage, work, log, label="constraints") for stage in STAGES)
    wall = time.time() - started

    unconstrained = flow.read_unconstrained(flow.paths(work)["constraints"])

    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"# synthesis and floorplan of dq_logic on asap7, wall time {wall:.0f} s, "
          f"CPU time {cpu + own.ru_utime + own.ru_stime:.0f} s")
    print(f"unconstrained_endpoints = {unconstrained}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
