"""Datasheet plots of dq_logic trained on a plant fixture: the margin map and the training trace."""

import argparse
import json
import os
import sys
import time
from pathlib import Path

import cocotb
from cocotb.utils import get_sim_time

from dilinkscan import logictrain
from dilinkscan.characterise import Characterisation
from dilinkscan.logicbench import cpu_seconds
from dilinkscan.logictrain import (CYCLE, DELAY_RESULT, FIRST_EDGE, LOCK_RESULT, ROOT, TRAIN_TIME, Harness,
                                   LogicError, driver_units, leg_units)
from dilinkscan.training import ZQ_REPLICAS

# STATUS.state values
STEP_NAMES = {0: "IDLE", 1: "ENABLE", 2: "ZQ", 3: "LOCK", 4: "THRESHOLD", 5: "DELAY", 6: "RETRAIN", 7: "FINAL",
              8: "READY", 9: "FAILED", 10: "SCAN"}
TRAINING_STEPS = ("ENABLE", "ZQ", "LOCK", "THRESHOLD", "DELAY", "RETRAIN", "FINAL")
COUNTED_STEPS = ("LOCK", "THRESHOLD", "DELAY", "RETRAIN", "FINAL")
SLICER_NAMES = ("e+", "e\u2212", "o+", "o\u2212")
REPLICA_NAMES = {"pull_up": "pull-up", "termination": "termination", "pull_down": "pull-down", "slew": "slew"}

# the sequencer's scan point phase in which its error count is final
DONE_PHASE = 6
# the sequencer signals that the plots read besides the ports
INTERNALS = ("step", "phase", "errors")
LARGEST_PNG = 150_000


class TraceError(ValueError):
    """A trace sample is out of order or names no sequencer step."""


class Trace:
    """Samples of dq_logic against clk_word cycles, each with the sequencer's step at that cycle."""

    def __init__(self, samples=()):
        self.samples = []
        for sample in samples:
            values = dict(sample)
            self.add(values.pop("cycle"), values.pop("step"), **values)

    def add(self, cycle, step, **values):
        if isinstance(cycle, bool) or not isinstance(cycle, int):
            raise TraceError(f"cycle {cycle!r} is not a whole clk_word cycle")
        if step not in STEP_NAMES:
            raise TraceError(f"step {step!r} at cycle {cycle} is no sequencer state")
        if self.samples and cycle < self.samples[-1]["cycle"]:
            raise TraceError(f"sample at cycle {cycle} after one at {self.samples[-1]['cycle']}")
        self.samples.append(dict(values, cycle=cycle, step=step))

    def boundaries(self):
        """(step name, first cycle, end cycle) of each run of one step, the last ending at the last sample."""
        if not self.samples:
            raise TraceError("no samples")
        runs = []
        for sample in self.samples:
            name = STEP_NAMES[sample["step"]]
            if runs and runs[-1][0] == name:
                continue
            if runs:
                runs[-1][2] = sample["cycle"]
            runs.append([name, sample["cycle"], None])
        runs[-1][2] = self.samples[-1]["cycle"]
        return [tuple(run) for run in runs]

    def training_span(self):
        """First cycle of ENABLE and first cycle of the READY or FAILED that ends that run."""
        steps = self.boundaries()
        starts = [index for index, (name, _, _) in enumerate(steps) if name == "ENABLE"]
        if not starts:
            raise TraceError("the trace holds no ENABLE step")
        for name, first, _ in steps[starts[0]:]:
            if name in ("READY", "FAILED"):
                return steps[starts[0]][1], first
        raise TraceError("the trace ends before READY or FAILED")

    def of_kind(self, kind):
        return [sample for sample in self.samples if sample.get("kind") == kind]


# the cocotb side

def now_cycle():
    return int(get_sim_time("ps") - FIRST_EDGE) // CYCLE


def ports(dut):
    """Codes on dq_logic's outputs, the drivers' codes in units and the ZQ search code as the ZQ cell sees it."""
    values = {f"thr{s}": getattr(dut, f"thr_code{s}").value.to_unsigned() for s in range(4)}
    values["dly"] = dut.dly_code.value.to_unsigned()
    values["mode"] = dut.dfe_mode.value.to_unsigned()
    values["zpu"] = leg_units(dut.zpu.value.to_unsigned())
    values["zpd"] = leg_units(dut.zpd.value.to_unsigned())
    values["ztt"] = dut.ztt.value.to_unsigned()
    values["slew"] = dut.slew.value.to_unsigned()
    replica = dut.zq_sel.value.to_unsigned()
    values["replica"] = ZQ_REPLICAS[replica]
    values["search"] = (2 * driver_units(dut.zq_rpu.value.to_unsigned()) + int(dut.zq_rpu_half.value),
                        dut.zq_rtt.value.to_unsigned(),
                        2 * driver_units(dut.zq_rpd.value.to_unsigned()) + int(dut.zq_rpd_half.value),
                        dut.zq_rsl.value.to_unsigned())[replica]
    values["swap"] = int(dut.zq_swap.value)
    values["ready"] = int(dut.ready.value)
    return values


def internal(dut, name):
    return getattr(dut.dut.sequencer, name).value.to_unsigned()


async def watch_steps(dut, trace):
    while True:
        await dut.dut.sequencer.step.value_change
        trace.add(now_cycle(), internal(dut, "step"), kind="step", **ports(dut))


async def watch_points(dut, trace):
    """Each scan point as it ends, with the sequencer's count and the comparator's latched decision."""
    while True:
        await dut.dut.sequencer.phase.value_change
        if internal(dut, "phase") == DONE_PHASE:
            trace.add(now_cycle(), internal(dut, "step"), kind="point", errors=internal(dut, "errors"),
                      strong=int(dut.zq_cmp.value), **ports(dut))


@cocotb.test()
async def datasheet_run(dut):
    """Train on the fixture in LOGICPLOTS_FIXTURE while tracing, then scan every slicer's map."""
    characterisation = Characterisation.from_json(os.environ["LOGICPLOTS_FIXTURE"])
    zq_bypass = characterisation.zq is None
    harness = Harness(dut, characterisation)
    await harness.start()
    await harness.configure(zq_bypass=zq_bypass)

    # trace from the start of training to READY
    trace = Trace()
    harness.on_block = lambda _: trace.add(now_cycle(), internal(dut, "step"), kind="block", **ports(dut))
    watchers = [cocotb.start_soon(watch_steps(dut, trace)), cocotb.start_soon(watch_points(dut, trace))]
    trained = await harness.train(zq_bypass=zq_bypass)
    harness.on_block = None
    for watcher in watchers:
        watcher.cancel()
    if not trained.ready:
        raise LogicError(f"training ended in state {trained.status & 0xF} with cause {trained.cause}, not READY")

    # TRAIN_TIME counts the same clocks as the trace, and a mismatch means the time base is off
    train_time = await harness.read(TRAIN_TIME)
    enable, ready = trace.training_span()
    if abs(ready - enable - train_time) > 2:
        raise LogicError(f"the trace spans {ready - enable} clocks of training, TRAIN_TIME {train_time}")
    # and the points register counts exactly the points that the trace caught
    counted = {name.upper(): count for name, count in (await harness.points()).items()}
    caught = {name: 0 for name in counted}
    for sample in trace.of_kind("point"):
        if enable <= sample["cycle"] <= ready:
            caught[STEP_NAMES[sample["step"]]] += 1
    if caught != counted:
        raise LogicError(f"the trace caught scan points {caught}, the points register counts {counted}")
    lock = await harness.read(LOCK_RESULT)
    run = await harness.read(DELAY_RESULT)
    units = (await harness.zq_result())["units"] if not zq_bypass else None

    maps = [await harness.scan_map(slicer, zq_bypass) for slicer in range(4)]
    record = {"corner": characterisation.corner, "zq_bypass": zq_bypass, "thr_codes": list(trained.thr_codes),
              "dly_code": trained.dly_code, "zpu": driver_units(trained.zpu), "zpd": driver_units(trained.zpd),
              "ztt": trained.ztt, "slew": trained.slew, "zq_units": units, "train_time": train_time,
              "lock": [lock & 127, lock >> 8 & 63], "delay_run": [run & 127, run >> 8 & 127],
              "maps": maps, "samples": trace.samples}
    Path(os.environ["LOGICPLOTS_RESULT"]).write_text(json.dumps(record) + "\n")


# building and running

def build(folder, rtl=logictrain.RTL):
    """dq_bench with the sequencer's step, phase and count readable too, which costs the model little speed."""
    folder = Path(folder).resolve()
    (folder / "dq_bench").unlink(missing_ok=True)
    return logictrain.build(folder, rtl, readable=INTERNALS, jobs=2)


def load_fixture(cases, corner):
    """The plant fixture of a corner, which must exist, parse and be of that corner."""
    path = Path(cases) / f"plant_{corner}.json"
    if not path.is_file():
        raise LogicError(f"no plant fixture {path}")
    try:
        characterisation = Characterisation.from_json(path)
    except (OSError, ValueError) as error:
        raise LogicError(f"{path}: {error}") from None
    if characterisation.corner != corner:
        raise LogicError(f"{path} holds the {characterisation.corner} corner, not {corner}")
    return path


def shown_path(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def collect(corner, cases, work):
    """Build, train and scan in Verilator; returns the run's record."""
    fixture = load_fixture(cases, corner)
    folder = Path(work) / corner
    build_dir = build(folder / "verilator")
    result = folder / "trace.json"
    result.unlink(missing_ok=True)
    passed, message = logictrain.run(build_dir, "dilinkscan.logicplots", "datasheet_run", folder / "run",
                                     env={"LOGICPLOTS_FIXTURE": str(fixture.resolve()),
                                          "LOGICPLOTS_RESULT": str(result.resolve())})["datasheet_run"]
    if not passed or not result.exists():
        raise LogicError(f"the run failed: {message}; see {folder / 'run' / 'run.log'}")
    record = json.loads(result.read_text())
    record["fixture"] = shown_path(fixture)
    return record


# plots

def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def _save(figure, path):
    from dilinkscan.plots import save_small

    save_small(figure, path)
    size = Path(path).stat().st_size
    if size > LARGEST_PNG:
        raise LogicError(f"{path} is {size} bytes, over {LARGEST_PNG}")
    return size


def plot_margin_map(record, path):
    """The four slicers' maps as read through MAP_0 to MAP_31, each with its trained point."""
    import numpy as np
    from matplotlib.colors import BoundaryNorm, ListedColormap

    plt = _pyplot()
    maps = np.asarray(record["maps"])
    if maps.shape != (4, 16, 16) or maps.min() < 0 or maps.max() > 15:
        raise LogicError(f"margin maps of shape {maps.shape} and counts {maps.min()} to {maps.max()}")
    colours = plt.get_cmap("inferno_r")(np.linspace(0.08, 0.95, 16))
    colours[0] = (1.0, 1.0, 1.0, 1.0)
    palette = ListedColormap(colours)
    norm = BoundaryNorm(np.arange(-0.5, 16.5), 16)

    figure, grid = plt.subplots(2, 2, figsize=(6.4, 5.9), dpi=110, sharex=True, sharey=True)
    for slicer, axes in enumerate(grid.flat):
        # cell (t, d) holds threshold code 4 t at delay code 8 d, so each is drawn centred on its codes
        image = axes.imshow(maps[slicer], origin="lower", extent=(-4, 124, -2, 62), aspect="auto", cmap=palette,
                            norm=norm, interpolation="nearest")
        threshold = record["thr_codes"][slicer]
        axes.plot(record["dly_code"], threshold, marker="P", markersize=9, color="tab:cyan", markeredgecolor="black")
        opened = int(np.count_nonzero(maps[slicer] == 0))
        axes.set_title(f"{SLICER_NAMES[slicer]} (thr_code{slicer} = {threshold}), {opened} cells open", fontsize=7.5)
        axes.tick_params(labelsize=7)
        axes.set_xticks(range(0, 128, 16))
        axes.set_yticks(range(0, 64, 8))
    for axes in grid[1]:
        axes.set_xlabel("delay code (dly_code)", fontsize=8)
    for axes in grid[:, 0]:
        axes.set_ylabel("threshold code", fontsize=8)
    figure.suptitle(f"dq_logic margin map at {record['corner']}, read through the registers after training\n"
                    f"plant fixture {record['fixture']}, trained delay code {record['dly_code']}", fontsize=8.5)
    figure.text(0.02, 0.01, "Each cell counts the slicer's own errors over DWELL = 16 words at threshold code 4t and "
                "delay code 8d,\nsaturating at 15. The plus marks the trained threshold and delay codes.", fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 0.9, 1))
    bar = figure.add_axes((0.91, 0.12, 0.02, 0.74))
    scale = figure.colorbar(image, cax=bar, ticks=[0, 3, 6, 9, 12, 15])
    scale.set_label("errors in the cell (15 = 15 or more)", fontsize=7)
    scale.ax.tick_params(labelsize=7)
    return _save(figure, path)


def _label_steps(axes, steps):
    """Shaded bands on the step bar, each named inside when the name fits and above the bar when not."""
    renderer = axes.figure.canvas.get_renderer()
    left, right = axes.get_xlim()
    for index, (name, first, end) in enumerate(steps):
        axes.axvspan(first, end, color="0.82" if index % 2 else "0.93", linewidth=0)
        middle = 0.5 * (first + end)
        label = axes.text(middle, 0.5, name, ha="center", va="center", fontsize=6.5)
        room = axes.transData.transform((end, 0))[0] - axes.transData.transform((first, 0))[0]
        if label.get_window_extent(renderer).width < room - 3:
            continue
        label.remove()
        align = "left" if middle < left + 0.1 * (right - left) else "right" if middle > right - 0.1 * (
            right - left) else "center"
        axes.text(middle, 1.25, name, ha=align, va="bottom", fontsize=6.5)
        axes.plot([middle, middle], [1.0, 1.25], color="black", linewidth=0.5, clip_on=False)


def plot_training_trace(record, path):
    """Codes and scan point counts against time through the sequencer's steps."""
    import numpy as np

    plt = _pyplot()
    trace = Trace(record["samples"])
    enable, ready = trace.training_span()
    steps = [(name, first, end) for name, first, end in trace.boundaries()
             if name in TRAINING_STEPS and enable <= first < ready]
    if [name for name, _, _ in steps][-1:] != ["FINAL"]:
        raise LogicError(f"training steps {[name for name, _, _ in steps]} do not end in FINAL")

    def micro(cycles):
        return (np.asarray(cycles, dtype=float) - enable) * CYCLE * 1e-6

    span = [sample for sample in trace.samples if enable <= sample["cycle"] <= ready]
    times = micro([sample["cycle"] for sample in span])
    steps_us = [(name, float(micro(first)), float(micro(end))) for name, first, end in steps]
    zq_steps = [step for step in steps_us if step[0] == "ZQ"]

    heights = [0.25, 1.5, 1.1, 1.4]
    figure = plt.figure(figsize=(6.4, 8.6 if zq_steps else 6.6), dpi=110)
    outer = figure.add_gridspec(2 if zq_steps else 1, 1, height_ratios=[1.5, sum(heights)] if zq_steps else [1],
                                hspace=0.3, left=0.1, right=0.97, top=0.93, bottom=0.07)
    lower = outer[-1].subgridspec(len(heights), 1, height_ratios=heights, hspace=0.1)

    # ZQ comparisons, each at its search code
    if zq_steps:
        zq_axes = figure.add_subplot(outer[0])
        _, zq_first, zq_end = zq_steps[0]
        points = [sample for sample in trace.of_kind("point") if STEP_NAMES[sample["step"]] == "ZQ"]
        for index, replica in enumerate(ZQ_REPLICAS):
            chosen = [sample for sample in points if sample["replica"] == replica]
            if not chosen:
                continue
            colour = f"C{index}"
            x = micro([sample["cycle"] for sample in chosen])
            y = [sample["search"] for sample in chosen]
            strong = np.array([sample["strong"] for sample in chosen], dtype=bool)
            units = record["zq_units"][replica]
            zq_axes.plot(x, y, color=colour, linewidth=0.6)
            zq_axes.scatter(x[strong], np.asarray(y)[strong], s=12, color=colour, zorder=3,
                            label=f"{REPLICA_NAMES[replica]}: {units} units")
            zq_axes.scatter(x[~strong], np.asarray(y)[~strong], s=12, facecolor="white", edgecolor=colour, zorder=3)
        zq_axes.set_xlim(zq_first - 0.02 * (zq_end - zq_first), zq_end + 0.02 * (zq_end - zq_first))
        zq_axes.set_ylabel("ZQ search code\n(drivers in half units)", fontsize=7.5)
        zq_axes.set_xlabel("time from the start of training (µs), ZQ calibration only; a filled point reads "
                           "the replica stronger than its target", fontsize=7)
        zq_axes.legend(fontsize=6.5, loc="upper left", ncol=4, frameon=False, handletextpad=0.2, columnspacing=1.0)
        zq_axes.set_ylim(-10, 320)
        zq_axes.tick_params(labelsize=7)

    # the step bar and the panels that share its time axis
    bar = figure.add_subplot(lower[0])
    threshold_axes = figure.add_subplot(lower[1], sharex=bar)
    delay_axes = figure.add_subplot(lower[2], sharex=bar)
    error_axes = figure.add_subplot(lower[3], sharex=bar)
    end = float(micro(ready))
    bar.set_xlim(-0.01 * end, 1.01 * end)
    bar.set_ylim(0, 1)
    bar.set_yticks([])
    bar.tick_params(labelbottom=False, bottom=False)
    _label_steps(bar, steps_us)

    for axes in (threshold_axes, delay_axes, error_axes):
        for index, (_, first, last) in enumerate(steps_us):
            axes.axvspan(first, last, color="0.82" if index % 2 else "0.93", linewidth=0)
        axes.axvline(end, color="black", linewidth=0.6)
        axes.tick_params(labelsize=7)
    for axes in (threshold_axes, delay_axes):
        axes.tick_params(labelbottom=False)

    for slicer in range(4):
        threshold_axes.plot(times, [sample[f"thr{slicer}"] for sample in span], drawstyle="steps-post",
                            linewidth=0.7, color=f"C{slicer}",
                            label=f"{SLICER_NAMES[slicer]}, trained {record['thr_codes'][slicer]}")
    threshold_axes.set_ylim(-2, 82)
    threshold_axes.set_yticks(range(0, 64, 16))
    threshold_axes.set_ylabel("threshold code", fontsize=7.5)
    threshold_axes.legend(fontsize=6.5, loc="upper left", ncol=4, frameon=True, framealpha=0.85)

    delay_axes.plot(times, [sample["dly"] for sample in span], drawstyle="steps-post", linewidth=0.7, color="C4")
    delay_axes.set_ylim(-4, 165)
    delay_axes.set_yticks(range(0, 128, 32))
    delay_axes.set_ylabel("delay code", fontsize=7.5)
    delay_axes.text(0.01, 0.95, f"trained delay code {record['dly_code']} (run {record['delay_run'][0]} to "
                    f"{record['delay_run'][1]})", transform=delay_axes.transAxes, fontsize=6.5, va="top",
                    bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.85, "pad": 1})

    points = [sample for sample in trace.of_kind("point")
              if STEP_NAMES[sample["step"]] in COUNTED_STEPS and enable <= sample["cycle"] <= ready]
    counts = np.array([sample["errors"] for sample in points])
    error_axes.scatter(micro([sample["cycle"] for sample in points]), counts, s=4, color="C3", linewidths=0)
    error_axes.set_yscale("symlog", linthresh=1)
    error_axes.set_ylim(-0.3, max(10.0, 2.0 * counts.max()) if counts.size else 10.0)
    error_axes.set_ylabel("errors in each scan point", fontsize=7.5)
    error_axes.set_xlabel("time from the start of training (µs, 1000 clk_word cycles)", fontsize=7.5)

    zq_text = "ZQ bypassed (the fixture holds no ZQ tables)" if record["zq_bypass"] else \
        f"ZQ codes pull-up {record['zpu']}, termination {record['ztt']}, pull-down {record['zpd']} units, " \
        f"slew setting {record['slew']}"
    figure.suptitle(f"dq_logic training trace at {record['corner']}, plant fixture {record['fixture']}\n"
                    f"READY after {ready - enable:,} clk_word cycles; {zq_text}", fontsize=8)
    return _save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, help="tt, ss or ff")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the two PNGs")
    parser.add_argument("--cases", type=Path, default=ROOT / "tests" / "cases", help="folder of the plant fixtures")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "logicplots",
                        help="folder for the Verilator build and the run")
    arguments = parser.parse_args(argv)
    started = time.time()
    try:
        record = collect(arguments.corner, arguments.cases, arguments.work)
        arguments.out.mkdir(parents=True, exist_ok=True)
        outputs = (arguments.out / f"margin_map_{arguments.corner}.png",
                   arguments.out / f"training_trace_{arguments.corner}.png")
        sizes = (plot_margin_map(record, outputs[0]), plot_training_trace(record, outputs[1]))
    except (LogicError, TraceError) as error:
        print(f"logicplots {arguments.corner}: {error}", file=sys.stderr)
        return 1
    codes = ", ".join(map(str, record["thr_codes"]))
    print(f"{arguments.corner}: thresholds {codes}, delay {record['dly_code']}, READY after "
          f"{record['train_time']} clk_word cycles")
    for output, size in zip(outputs, sizes):
        print(f"{arguments.corner}: wrote {shown_path(output)} ({size} bytes)")
    print(f"{arguments.corner}: {time.time() - started:.1f} s wall, {cpu_seconds():.1f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
