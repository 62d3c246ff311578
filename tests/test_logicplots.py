import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from dilinkscan import logicplots
from dilinkscan.logicplots import LARGEST_PNG, Trace, TraceError, load_fixture, main
from dilinkscan.logictrain import LogicError

CASES = Path(__file__).resolve().parent / "cases"

# (cycle, step, kind): idle, enable, ZQ, lock, threshold, delay, retrain, final, ready, at uneven spacing
MADE_UP = [(3, 0, "block"), (35, 0, "block"), (41, 1, "step"), (60, 1, "point"), (73, 1, "block"),
           (118, 2, "step"), (150, 2, "point"), (150, 2, "block"), (402, 3, "step"), (1301, 3, "point"),
           (1304, 4, "step"), (1310, 4, "block"), (2017, 5, "block"), (2020, 5, "step"), (3105, 6, "step"),
           (3200, 6, "point"), (4002, 7, "block"), (4330, 8, "step"), (4362, 8, "block")]


def made_up_trace(rows=MADE_UP):
    trace = Trace()
    for cycle, step, kind in rows:
        trace.add(cycle, step, kind=kind, errors=cycle % 7)
    return trace


def test_boundaries_at_the_first_sample_of_each_step():
    assert made_up_trace().boundaries() == [
        ("IDLE", 3, 41), ("ENABLE", 41, 118), ("ZQ", 118, 402), ("LOCK", 402, 1304), ("THRESHOLD", 1304, 2017),
        ("DELAY", 2017, 3105), ("RETRAIN", 3105, 4002), ("FINAL", 4002, 4330), ("READY", 4330, 4362)]
    assert made_up_trace().training_span() == (41, 4330)


def test_a_step_seen_first_by_a_block_or_by_a_step_sample():
    # the block sample at 2017 caught DELAY before the step sample at 2020, and either may come first
    later = [row if row[0] != 2017 else (2017, 4, "block") for row in MADE_UP]
    assert ("DELAY", 2020, 3105) in made_up_trace(later).boundaries()
    assert ("THRESHOLD", 1304, 2020) in made_up_trace(later).boundaries()


def test_training_span_takes_the_first_run_to_its_end():
    rows = MADE_UP[:3] + [(90, 9, "step"), (120, 1, "step"), (500, 8, "step"), (900, 1, "step"), (1000, 8, "step")]
    assert made_up_trace(rows).training_span() == (41, 90)
    assert made_up_trace(rows[3:]).training_span() == (120, 500)


def test_the_trace_survives_its_json():
    trace = made_up_trace()
    again = Trace(json.loads(json.dumps(trace.samples)))
    assert again.boundaries() == trace.boundaries()
    assert [sample["errors"] for sample in again.of_kind("point")] == [60 % 7, 150 % 7, 1301 % 7, 3200 % 7]


def test_garbled_samples_fail():
    trace = made_up_trace()
    with pytest.raises(TraceError):
        trace.add(4000, 8)
    with pytest.raises(TraceError):
        trace.add(5000, 11)
    with pytest.raises(TraceError):
        trace.add(5000.0, 8)
    with pytest.raises(TraceError):
        Trace().boundaries()
    with pytest.raises(TraceError):
        made_up_trace(MADE_UP[:-2]).training_span()
    with pytest.raises(TraceError):
        made_up_trace(MADE_UP[:2]).training_span()


def test_a_missing_fixture_fails(tmp_path, capsys):
    with pytest.raises(LogicError, match="no plant fixture"):
        load_fixture(tmp_path, "tt")
    assert main(["--corner", "tt", "--cases", str(tmp_path), "--out", str(tmp_path / "doc"),
                 "--work", str(tmp_path / "work")]) == 1
    assert "no plant fixture" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists() and not (tmp_path / "work").exists()


def test_a_garbled_or_wrong_fixture_fails(tmp_path):
    (tmp_path / "plant_tt.json").write_text('{"corner": "tt", "spu": ')
    with pytest.raises(LogicError):
        load_fixture(tmp_path, "tt")
    shutil.copy(CASES / "plant_ss.json", tmp_path / "plant_tt.json")
    with pytest.raises(LogicError, match="ss corner"):
        load_fixture(tmp_path, "tt")
    assert load_fixture(CASES, "ss") == CASES / "plant_ss.json"


def made_up_record():
    """A record as the cocotb run writes it, on the made-up steps with ZQ comparisons and counts."""
    trace = Trace()
    codes = {"thr0": 32, "thr1": 32, "thr2": 32, "thr3": 32, "dly": 0, "mode": 0, "zpu": 24, "zpd": 24, "ztt": 96,
             "slew": 1, "replica": "pull_up", "search": 0, "swap": 0, "ready": 0}
    trace.add(0, 1, kind="step", **codes)
    for index, replica in enumerate(("pull_up", "termination", "pull_down", "slew")):
        for k in range(6):
            trace.add(100 + 400 * index + 60 * k, 2, kind="point", errors=0, strong=k % 2,
                      **dict(codes, replica=replica, search=10 * k))
    trace.add(1700, 3, kind="step", **codes)
    for k in range(40):
        trace.add(1800 + 100 * k, 3, kind="point", errors=(37 * k) % 900, strong=0,
                  **dict(codes, thr0=4 * (k % 16), thr1=4 * (k % 16), thr2=4 * (k % 16), thr3=4 * (k % 16)))
    for step, first in ((4, 6000), (5, 7000), (6, 8000), (7, 9000), (8, 9300)):
        trace.add(first, step, kind="step", **dict(codes, dly=first // 100))
        trace.add(first + 50, step, kind="point", errors=first % 5, strong=0, **codes)
    cells = np.full((16, 16), 15)
    cells[6:10, 3:7] = 0
    return {"corner": "tt", "fixture": "tests/cases/plant_tt.json", "zq_bypass": False,
            "thr_codes": [30, 31, 32, 33], "dly_code": 40, "zpu": 24, "zpd": 25, "ztt": 96, "slew": 1,
            "zq_units": {"pull_up": 24, "termination": 96, "pull_down": 25, "slew": 16}, "train_time": 9300,
            "lock": [0, 32], "delay_run": [25, 62], "maps": [cells.tolist()] * 4, "samples": trace.samples}


def test_plots_of_a_made_up_run_are_small(tmp_path):
    record = made_up_record()
    for plot, name in ((logicplots.plot_margin_map, "map.png"), (logicplots.plot_training_trace, "trace.png")):
        size = plot(record, tmp_path / name)
        assert (tmp_path / name).read_bytes()[:4] == b"\x89PNG" and 0 < size < LARGEST_PNG


def test_garbled_records_fail(tmp_path):
    record = made_up_record()
    with pytest.raises(LogicError):
        logicplots.plot_margin_map(dict(record, maps=record["maps"][:3]), tmp_path / "map.png")
    with pytest.raises(LogicError):
        logicplots.plot_margin_map(dict(record, maps=[[[16] * 16] * 16] * 4), tmp_path / "map.png")
    # a run cut before its final check
    cut = [sample for sample in record["samples"] if sample["step"] not in (7, 8)] + \
        [dict(record["samples"][-1], cycle=9400)]
    with pytest.raises(LogicError):
        logicplots.plot_training_trace(dict(record, samples=cut), tmp_path / "trace.png")


def test_the_trained_point_sits_in_each_open_eye(tmp_path):
    # the whole run in Verilator at tt, about 15 CPU-s
    record = logicplots.collect("tt", CASES, tmp_path)
    assert record["fixture"] == "tests/cases/plant_tt.json"
    for slicer, cells in enumerate(np.asarray(record["maps"])):
        threshold, delay = record["thr_codes"][slicer], record["dly_code"]
        rows = {threshold // 4, -(-threshold // 4)}
        columns = {delay // 8, -(-delay // 8)}
        around = cells[sorted(rows)][:, sorted(columns)]
        assert np.all(around == 0), f"slicer {slicer}: cells around {threshold}/{delay} read {around.tolist()}"
        assert np.count_nonzero(cells == 0) < 128, f"slicer {slicer}: most of the map is open"
    steps = [name for name, _, _ in Trace(record["samples"]).boundaries()]
    assert steps[steps.index("ENABLE"):] == ["ENABLE", "ZQ", "LOCK", "THRESHOLD", "DELAY", "RETRAIN", "FINAL",
                                             "READY"]
