"""The logic bench: dq_logic's closed-loop cases in Verilator, its reset test in Icarus, its planted slip."""

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from dilinkscan import logictrain
from dilinkscan.logictrain import ROOT, LogicError
from dilinkscan.spice import cpu_seconds

# cases that share one simulation, one after another
GROUPS = {
    "rules": ("train_tt", "train_ss", "train_ff", "offset_60mv", "edge_between_columns", "rtl_matches_reference",
              "zero_settle", "error_map"),
    "failures": ("cant_calibrate_offset", "cant_calibrate_closed_eye",
                 *(f"timeout_{step}" for step in logictrain.STEPS)),
    "phases": tuple(f"start_phase_{step}" for step in range(8)),
    "ports": ("bus_inversion", "line_prbs", "crossing_worst_phase", "pam3_line_streams", "pam3_post_streams"),
    "zq": ("zq_tt", "zq_ss", "zq_ff", "zq_comparator_offset", "zq_no_code", "zq_unit_steps"),
    "pam3": ("pam3_training_tt", "pam3_either_pair_phase", "pam3_offset_61mv", "pam3_eye_cut_0", "pam3_eye_cut_127",
             "pam3_closed_eye", "pam3_reference_codes", "pam3_mode_switch", "pam3_round_trip"),
    "ffe": ("ffe_nrz_tt", "ffe_nrz_ss", "ffe_nrz_ff", "ffe_pam3_tt", "ffe_pam3_ss", "ffe_pam3_ff",
            "ffe_weight_zero_kept", "ffe_share_from_0", "ffe_share_from_64"),
}
CASES = tuple(case for group in GROUPS.values() for case in group)
# The cases that the planted logic slips fail: swapped halves of the 8:16 stage fail training at tt,
# and post streams inverted without the swap fail the post-stream check. The logicguards bench runs
# these alone, so that each slip reruns a short bench.
GUARDS = ("train_tt", "pam3_post_streams")
FAULT = ROOT / "tests" / "faults" / "logic_deser_order.patch"
FAULT_CASE = "train_tt"
RESET_CASE = "reset_outputs"


def build_icarus(folder, rtl=logictrain.RTL):
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "build.log"
    try:
        get_runner("icarus").build(sources=logictrain.rtl_sources(rtl), hdl_toplevel="dq_logic", build_dir=folder,
                                   timescale=("1ps", "1ps"), build_args=["-g2012"], always=True, log_file=log)
    except (subprocess.CalledProcessError, RuntimeError, SystemExit) as error:
        raise LogicError(f"Icarus build failed ({error}); see {log}") from None
    return folder


def patched_rtl(folder, patch):
    """A copy of rtl/ with the patch applied, as patch -p1 applies it at the project's root."""
    copy = Path(folder).resolve()
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(logictrain.RTL, copy / "rtl")
    done = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=copy,
                          capture_output=True, text=True, check=False)
    if done.returncode:
        raise LogicError(f"{patch.name} does not apply: {done.stdout.strip()} {done.stderr.strip()}")
    return copy / "rtl"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", nargs="*", help="run these cases alone, while working")
    parser.add_argument("--guards", action="store_true", help="run only the cases that guard the planted slips")
    parser.add_argument("--cases", type=Path, default=ROOT / "tests" / "cases",
                        help="folder of the plant fixtures")
    parser.add_argument("--rtl", type=Path, default=logictrain.RTL, help="folder of the RTL sources")
    arguments = parser.parse_args(argv)
    if arguments.guards:
        if arguments.only:
            parser.error("--guards and --only choose the cases in two ways; give one")
        arguments.only = list(GUARDS)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    environment = {"LOGIC_CASES": str(arguments.cases.resolve()), "OPENBLAS_NUM_THREADS": "1"}

    for tool in ("verilator", "iverilog", "vvp", "patch"):
        if shutil.which(tool) is None:
            print(f"# {tool} is not on PATH, so the logic bench cannot run")
            return 1

    groups = {name: [case for case in group if not arguments.only or case in arguments.only]
              for name, group in GROUPS.items()}
    run_fault = not arguments.only or "fault_deser_order" in arguments.only
    run_reset = not arguments.only or RESET_CASE in arguments.only
    failures, ran = 0, 0
    started = time.time()

    spent = [cpu_seconds()]

    # The ZQ cases take their corner's synthetic tables where a fixture holds none, and say so
    for fixture in sorted(arguments.cases.glob("plant_*.json")):
        if "zq" not in json.loads(fixture.read_text()):
            print(f"# {fixture.name} holds no ZQ tables, so the ZQ cases run on synthetic ones", flush=True)

    def verdict(name, passed, message):
        nonlocal failures, ran
        ran += 1
        failures += not passed
        first_line = message.splitlines()[0] if message else ""
        print(f"# {'pass' if passed else 'FAIL'} {name}: {first_line}", flush=True)

    def spent_on(what):
        now = cpu_seconds()
        print(f"# {what}: {now - spent[0]:.1f} CPU s", flush=True)
        spent[0] = now

    # closed-loop cases on one Verilator build
    broken = False
    try:
        build = logictrain.build(folder / "verilator", arguments.rtl)
    except LogicError as error:
        build, broken = None, True
        print(f"# {error}")
    spent_on("Verilator build")
    for name, group in groups.items():
        if not group:
            continue
        if build is None:
            for case in group:
                verdict(case, False, "no Verilator build")
            continue
        for case, outcome in logictrain.run(build, "cases", group, folder / name, env=environment).items():
            verdict(case, *outcome)
        spent_on(f"{name} cases")

    # the planted slip must fail a case
    if run_fault:
        try:
            fault_build = logictrain.build(folder / "fault" / "verilator", patched_rtl(folder / "fault", FAULT),
                                           runtime_from=build)
        except LogicError as error:
            verdict("fault_deser_order", False, f"cannot build the patched copy: {error}")
        else:
            passed, message = logictrain.run(fault_build, "cases", FAULT_CASE, folder / "fault" / FAULT_CASE,
                                             env=environment)[FAULT_CASE]
            caught = not passed and "no results" not in message and "no result within" not in message
            verdict("fault_deser_order", caught,
                    f"{FAULT.name} {'fails' if caught else 'does not fail'} {FAULT_CASE} ({message})")
        spent_on("planted slip, build and run")

    # reset in Icarus
    unknown = None
    if run_reset:
        result = folder / "reset" / "unknown_bits.json"
        result.unlink(missing_ok=True)
        try:
            icarus = build_icarus(folder / "icarus", arguments.rtl)
        except LogicError as error:
            broken = True
            verdict(RESET_CASE, False, str(error))
        else:
            passed, message = logictrain.run(icarus, "reset", RESET_CASE, folder / "reset", simulator="icarus",
                                             toplevel="dq_logic",
                                             env=dict(environment, RESET_RESULT=str(result)))[RESET_CASE]
            verdict(RESET_CASE, passed, message)
            if result.exists():
                unknown = json.loads(result.read_text())["unknown_bits"]
        spent_on("reset test in Icarus")

    print(f"# CPU time of the logic bench: {cpu_seconds():.0f} s (builds, simulations and this process), "
          f"wall time {time.time() - started:.0f} s")
    print(f"failures = {failures}")
    print(f"cases_run = {ran}")
    if run_reset:
        # an unread count stands as every output bit unknown
        print(f"reset_unknown_bits = {unknown if unknown is not None else sum(logictrain.OUTPUTS.values())}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
