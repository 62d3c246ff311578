import math

import pytest

from dilinkscan import sweeps
from dilinkscan.sweeps import Configuration, Job, Point, Row

RUN_LOG = """
No. of Data Rows : 9836
supply              =  6.650000e-01 from=  0.000000e+00 to=  1.000125e-09
pad_max             =  4.655955e-01 at=  1.156875e-09
resolve_ps = 12.253
kickback_mv = 0.2517
Resolve_PS = 1.5e+01
Note: Simulation executed from .control section
"""

RESOLVE = Row("slicer_resolution", "strongarm.resolve_ps", maximum=25, unit="ps")
KICKBACK = Row("slicer_kickback", "strongarm.kickback_mv", maximum=5, unit="mV")
SWING = Row("wckrx_swing", "wckrx.swing_v", minimum=0.3, unit="V", at={"rscale": [0.85, 1.15]})
RISE = Row("driver_rise", "driver.rise_ps", minimum=15, maximum=25, unit="ps")
PULLDOWN = Row("driver_pulldown_min", "driver.rpd_min_ohm", minimum=36, unit="ohm", corners=("tt",))
RANGE = Row("wck_range", "wck.range_ps", minimum=69, unit="ps", at={"wire": [1, 2]})


def configuration(*rows):
    return Configuration(benches=[{"name": row.bench} for row in rows], rows=list(rows), corners=[], cells=[],
                         schematic="circuits/{cell}.sp")


# figure lines

def test_figures_from_known_text():
    found = sweeps.parse_figures(RUN_LOG, ["resolve_ps", "kickback_mv", "supply"])
    assert found["resolve_ps"] == [12.253, 15.0]
    assert found["kickback_mv"] == [0.2517]
    assert found["supply"] == [0.665]
    assert "pad_max" not in found


@pytest.mark.parametrize("line", ["resolve_ps = nan", "resolve_ps = failed", "resolve_ps =", "resolve_ps = $&resolve_ps",
                                  "resolve_ps = inf"])
def test_garbled_figure_line_fails(line):
    with pytest.raises(sweeps.FigureError):
        sweeps.parse_figures(RUN_LOG + line + "\n", ["resolve_ps"])


def test_garbled_line_of_another_name_is_left_alone():
    assert sweeps.parse_figures("margin = failed\nresolve_ps = 9\n", ["resolve_ps"]) == {"resolve_ps": [9.0]}


def test_run_folder_names():
    assert sweeps.folder_condition("ss_temp_0.0_rscale_0.85", "ss") == {"temp": 0.0, "rscale": 0.85}
    assert sweeps.folder_condition("ff_temp_-40_vdd_0.665", "ff") == {"temp": -40.0, "vdd": 0.665}
    assert sweeps.folder_condition("tt", "tt") == {}
    for name, corner in (("ss_temp", "ss"), ("ss_temp_cold", "ss"), ("ff_temp_0", "ss")):
        with pytest.raises(sweeps.SweepError):
            sweeps.folder_condition(name, corner)


# limits

def test_limit_with_max():
    assert sweeps.judge(RESOLVE, [Point({}, {"resolve_ps": [25.0]})]).met
    missed = sweeps.judge(RESOLVE, [Point({}, {"resolve_ps": [25.01]})])
    assert not missed.met and missed.failed and missed.text() == "missed"


def test_limit_with_min():
    assert sweeps.judge(SWING, [Point({}, {"swing_v": [0.3]})]).met
    assert not sweeps.judge(SWING, [Point({}, {"swing_v": [0.29]})]).met


def test_limit_with_both():
    for value, met in ((14.9, False), (15.0, True), (20.0, True), (25.0, True), (25.1, False)):
        assert sweeps.judge(RISE, [Point({}, {"rise_ps": [value]})]).met is met
    assert RISE.limit_text() == "15 to 25 ps"
    assert RESOLVE.limit_text() == "at most 25 ps"
    assert SWING.limit_text() == "at least 0.3 V"


def test_stretch_miss_gates_nothing():
    stretch = Row("eye_width_stretch", "model.eye_width_ui", minimum=0.35, stretch=True)
    verdict = sweeps.judge(stretch, [Point({}, {"eye_width_ui": [0.3]})])
    assert not verdict.met and not verdict.failed


def test_missing_figure_fails():
    verdict = sweeps.judge(KICKBACK, [Point({}, {"resolve_ps": [12.0]})])
    assert verdict.failed and verdict.value is None and verdict.problem == "no figure printed"


def test_missing_at_one_of_several_runs_fails():
    points = [Point({"rscale": 0.85}, {"swing_v": [0.4]}), Point({"rscale": 1.15}, {})]
    assert sweeps.judge(SWING, points).failed


def test_broken_run_and_no_run_fail():
    assert sweeps.judge(RESOLVE, [Point({}, problem="crashed")]).failed
    assert sweeps.judge(RESOLVE, []).problem == "did not run"


# worst

@pytest.mark.parametrize("values", [[3.0, 1.0], [1.0, 3.0]])
def test_worst_of_min_and_max_rows_in_both_orders(values):
    assert sweeps.worst(SWING, values) == 1.0
    assert sweeps.worst(RESOLVE, values) == 3.0


@pytest.mark.parametrize("values, expected", [([16.0, 24.5], 24.5), ([24.5, 16.0], 24.5), ([14.5, 26.0], 26.0),
                                              ([26.0, 14.5], 26.0), ([15.2, 24.0], 15.2), ([24.0, 15.2], 15.2)])
def test_worst_of_a_window_in_both_orders(values, expected):
    assert sweeps.worst(RISE, values) == expected


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_runs_names_its_run(order):
    points = [Point({"rscale": 0.85}, {"swing_v": [0.36]}), Point({"rscale": 1.15}, {"swing_v": [0.31]})][::order]
    verdict = sweeps.judge(SWING, points)
    assert verdict.value == 0.31 and verdict.where == "rscale 1.15"


# row selection

def test_rows_by_corner():
    assert sweeps.applies(PULLDOWN, "tt", {})
    assert not sweeps.applies(PULLDOWN, "ss", {})
    assert sweeps.applies(RESOLVE, "ff", {})


def test_rows_by_at():
    assert sweeps.applies(SWING, "tt", {"rscale": 0.85})
    assert sweeps.applies(SWING, "ss", {"rscale": 1.15})
    assert not sweeps.applies(SWING, "tt", {"rscale": 1.0})
    assert not sweeps.applies(SWING, "tt", {})
    assert not sweeps.applies(RESOLVE, "tt", {"rscale": 0.85})


def test_wire_is_set_for_every_row():
    assert sweeps.applies(RANGE, "tt", {"wire": 2.0})
    assert sweeps.applies(RESOLVE, "tt", {"wire": 2.0})
    assert sweeps.applies(SWING, "tt", {"wire": 2.0, "rscale": 0.85})


def test_wire_changes_pair_runs_and_keep_at_values():
    config = configuration(SWING)
    wire1 = Job("wckrx", "tt", {"wire": 1}, None, [], points=[
        Point({"rscale": 0.85, "wire": 1.0}, {"swing_v": [0.36]}), Point({"rscale": 1.15, "wire": 1.0}, {"swing_v": [0.39]})])
    wire2 = Job("wckrx", "tt", {"wire": 2}, None, [], points=[
        Point({"rscale": 0.85, "wire": 2.0}, {"swing_v": [0.29]}), Point({"rscale": 1.15, "wire": 2.0}, {"swing_v": [0.40]})])
    changes = sweeps.wire_changes(config, "tt", "wckrx", (wire1, wire2), True)
    assert [(change.condition["rscale"], change.wire1.value, change.wire2.value) for change in changes] == [
        (0.85, 0.36, 0.29), (1.15, 0.39, 0.40)]
    assert changes[0].failed and not changes[1].failed
    assert changes[0].change_text().startswith("-0.07")


def test_wire_changes_fail_every_row_of_a_lost_run():
    config = configuration(RESOLVE, KICKBACK)
    good = Job("strongarm", "tt", {"wire": 1}, None, [], points=[Point({"wire": 1.0}, {"resolve_ps": [10.0], "kickback_mv": [0.3]})])
    lost = Job("strongarm", "tt", {"wire": 2}, None, [], problem="did not run (signoff sim exit 2)")
    changes = sweeps.wire_changes(config, "tt", "strongarm", (good, lost), True)
    assert len(changes) == 2 and all(change.failed for change in changes)
    assert all(change.wire2.problem.startswith("did not run") for change in changes)


def test_wire_changes_skip_rows_of_other_corners():
    config = configuration(PULLDOWN)
    job = Job("driver", "ss", {}, None, [], points=[Point({}, {"rpd_min_ohm": [48.0]})])
    assert sweeps.wire_changes(config, "ss", "driver", (job, job), False) == []
    assert len(sweeps.wire_changes(config, "tt", "driver", (job, job), False)) == 1


def test_row_with_no_run_at_its_at_values_fails():
    config = configuration(SWING)
    job = Job("wckrx", "tt", {}, None, [], points=[Point({}, {"swing_v": [0.4]})])
    changes = sweeps.wire_changes(config, "tt", "wckrx", (job, job), False)
    assert len(changes) == 1 and changes[0].failed


def test_crossing_holds_every_row_of_a_failed_bench():
    config = configuration(RESOLVE, KICKBACK)
    job = Job("strongarm", "ss", {"temp": 0}, None, [], problem="did not run (signoff sim exit 2)")
    verdicts = sweeps.crossing_verdicts(config, job)
    assert [verdict.row.name for verdict in verdicts] == ["slicer_resolution", "slicer_kickback"]
    assert all(verdict.failed for verdict in verdicts)


def test_crossing_holds_rows_of_other_corners():
    config = configuration(PULLDOWN)
    job = Job("driver", "ss", {"temp": 0}, None, [], points=[Point({"temp": 0.0}, {"rpd_min_ohm": [35.0]})])
    verdicts = sweeps.crossing_verdicts(config, job)
    assert len(verdicts) == 1 and verdicts[0].failed and verdicts[0].value == 35.0 and verdicts[0].where == "—"


# run folders

def run_folder(tmp_path, name, text, log="run.log"):
    folder = tmp_path / "spec" / "strongarm" / name
    folder.mkdir(parents=True)
    (folder / log).write_text(text)
    return folder


def read(tmp_path, returncode, log_text="SIGNOFF ERROR: the deck never uses {rscale}\n"):
    signoff_log = tmp_path / "call.signoff.log"
    signoff_log.write_text(log_text)
    job = Job("strongarm", "ss", {"temp": 0}, tmp_path, [], returncode=returncode)
    sweeps.read_points(job, configuration(RESOLVE, KICKBACK), signoff_log)
    return job


def test_points_from_a_run_folder(tmp_path):
    run_folder(tmp_path, "ss_temp_0.0", RUN_LOG)
    job = read(tmp_path, 0)
    assert job.problem is None
    assert job.points[0].condition == {"temp": 0.0}
    assert job.points[0].figures == {"resolve_ps": [12.253, 15.0], "kickback_mv": [0.2517]}


def test_signoff_error_is_a_run_that_did_not_happen(tmp_path):
    job = read(tmp_path, 2)
    assert job.problem.startswith("did not run") and "never uses" in job.problem


def test_no_run_folder_fails(tmp_path):
    assert read(tmp_path, 1).problem.startswith("did not run")


def test_ngspice_error_is_a_crash(tmp_path):
    run_folder(tmp_path, "ss_temp_0.0", RUN_LOG + "doAnalyses: TRAN:  Timestep too small\n")
    assert read(tmp_path, 1).points[0].problem.startswith("crashed")


def test_traceback_in_a_command_bench_is_a_crash(tmp_path):
    run_folder(tmp_path, "ss_temp_0.0", "resolve_ps = 3\nTraceback (most recent call last):\n", log="command.log")
    assert read(tmp_path, 1).points[0].problem.startswith("crashed")


def test_unreadable_figure_fails_the_run(tmp_path):
    run_folder(tmp_path, "ss_temp_0.0", RUN_LOG + "kickback_mv = nan\n")
    assert "unreadable" in read(tmp_path, 1).points[0].problem


def test_exit_1_with_every_row_met_fails(tmp_path):
    run_folder(tmp_path, "ss_temp_0.0", RUN_LOG)
    assert read(tmp_path, 1).problem.startswith("failed")


def test_exit_1_explained_by_a_miss(tmp_path):
    run_folder(tmp_path, "ss_temp_0.0", RUN_LOG.replace("kickback_mv = 0.2517", "kickback_mv = 7.5"))
    job = read(tmp_path, 1)
    assert job.problem is None and not sweeps.judge(KICKBACK, job.points).met


# configuration

def test_configuration_and_include(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "main.toml").write_text(
        'include = "signoff/locked.toml"\n[library]\ncells = ["delay_line"]\n'
        '[[bench]]\nname = "strongarm"\ndeck = "benches/slicer.sp"\n'
        '[[spec]]\nname = "wckrx_swing"\nfigure = "wckrx.swing_v"\nmin = 0.3\nunit = "V"\nat = {rscale = [0.85, 1.15]}\n')
    (tmp_path / "signoff" / "locked.toml").write_text(
        '[[corner]]\nname = "tt"\n[[spec]]\nname = "wck_step_slow"\nfigure = "wck.step_ps"\nmax = 4\n'
        'corners = ["ss"]\nat = {wire = 2}\n')
    config = sweeps.load_config("signoff/main.toml", tmp_path)
    rows = {row.name: row for row in config.rows}
    assert rows["wckrx_swing"].at == {"rscale": [0.85, 1.15]}
    assert rows["wck_step_slow"].corners == ("ss",) and rows["wck_step_slow"].at == {"wire": [2.0]}
    assert config.cells == ["delay_line"] and [corner["name"] for corner in config.corners] == ["tt"]
    assert math.isclose(rows["wck_step_slow"].maximum, 4)


def test_wire_reach_ignores_comments(tmp_path):
    for folder in ("benches", "circuits"):
        (tmp_path / folder).mkdir()
    (tmp_path / "benches" / "loaded.sp").write_text("loaded\n.include circuits/line.sp\nXline a b line\n")
    (tmp_path / "benches" / "plain.sp").write_text("plain\n* a comment on wire load\nR1 a b 100 ; wire\n")
    (tmp_path / "circuits" / "line.sp").write_text(".subckt line a b\nC1 a 0 {0.15f*cscale*wire}\n.ends\n")
    (tmp_path / "circuits" / "delay_line.sp").write_text(".subckt delay_line a b\nC1 a 0 {0.15f*wire}\n.ends\n")
    config = Configuration([], [], [], ["delay_line"], "circuits/{cell}.sp")
    assert sweeps.reaches_wire(config, {"deck": "benches/loaded.sp"}, tmp_path)
    assert not sweeps.reaches_wire(config, {"deck": "benches/plain.sp"}, tmp_path)
    assert sweeps.reaches_wire(config, {"command": "x", "cell": ["delay_line"]}, tmp_path)
    assert not sweeps.reaches_wire(config, {"command": "x", "cell": "line_missing"}, tmp_path)


def test_missing_tool_stops_the_sweep(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(sweeps.shutil, "which", lambda tool: None if tool == "signoff" else "/usr/bin/" + tool)
    assert sweeps.main(["crossings", "--doc", str(tmp_path / "crossings.rst")]) == 2
    assert "signoff" in capsys.readouterr().err
    assert not (tmp_path / "crossings.rst").exists()


# the pam3 bench at the crossings

def test_pam3_runs_at_each_crossing_corner_as_any_bench(tmp_path):
    jobs = sweeps.crossing_jobs(sweeps.CROSSINGS, ["pam3", "zq"], tmp_path)
    for crossing in sweeps.CROSSINGS:
        pam3, zq = jobs[crossing.name]
        assert pam3.command[pam3.command.index("--corner") + 1] == crossing.corner
        assert pam3.command == zq.command[:3] + ["pam3"] + zq.command[4:-1] + [str(tmp_path / crossing.name / "pam3")]
    assert {jobs[name][0].corner for name in jobs} == {"ss", "ff"}


def test_command_text_is_the_command():
    job = Job("pam3", "ff", {"temp": 105}, None, ["signoff", "sim", "x"])
    assert sweeps.command_text(job) == "signoff sim x"


def test_run_job_records_a_failed_bench(tmp_path):
    import sys

    job = Job("pam3", "ff", {}, tmp_path / "pam3", [sys.executable, "-c", "import sys; sys.exit(3)"])
    sweeps.run_job(job, configuration(RESOLVE))
    assert job.returncode == 3
    assert job.problem.startswith("did not run")


# keeping a document's figures

CASES = __import__("pathlib").Path(__file__).parent / "cases"
EYE = Row("pam3_eye_height_slow", "pam3.eye_height_mv", minimum=30, unit="mV", corners=("ss",))
LANE = configuration(SWING, RISE, EYE)
LANE.benches.append({"name": "driver"})


def unmarked():
    return (CASES / "crossings_unmarked.rst").read_text()


def pam3_jobs(tmp_path, values):
    chosen = sweeps.CROSSINGS[:2]
    jobs = sweeps.crossing_jobs(chosen, ["pam3"], tmp_path)
    for crossing, value in zip(chosen, values):
        job = jobs[crossing.name][0]
        job.revision = "abc1234"
        job.points = [Point(dict(crossing.at), {"eye_height_mv": [value]})]
    return chosen, jobs


def test_unmarked_document_reads_as_one_part():
    (part,) = sweeps.read_doc(unmarked(), LANE)
    assert part.benches == ["wckrx", "driver"]
    assert part.lines[0] == ".. runs of wckrx driver"
    assert "The figures of wckrx and driver come from commit d3eca00" in " ".join(part.lines)
    assert any(line.startswith("- ``signoff sim") for line in part.lines)
    cold = {verdict.row.name: verdict for verdict in part.verdicts["ss_cold"]}
    assert cold["wckrx_swing"].value == 0.3591 and cold["wckrx_swing"].met and cold["wckrx_swing"].where == "rscale 0.85"
    assert cold["no row"].problem.startswith("did not run") and cold["no row"].row.bench == "driver"
    hot = {verdict.row.name: verdict for verdict in part.verdicts["ff_hot_low"]}
    assert hot["wckrx_swing"].value == 0.2939 and hot["wckrx_swing"].failed
    assert hot["driver_rise"].value is None and hot["driver_rise"].problem.startswith("crashed")


def test_kept_values_are_held_to_the_rows_again():
    tighter = Row("wckrx_swing", "wckrx.swing_v", minimum=0.36, unit="V", at={"rscale": [0.85, 1.15]})
    config = configuration(tighter, RISE)
    (part,) = sweeps.read_doc(unmarked(), config)
    assert not next(v for v in part.verdicts["ss_cold"] if v.row.name == "wckrx_swing").met


def test_document_with_a_new_part_reads_back_the_same(tmp_path):
    kept = sweeps.read_doc(unmarked(), LANE)
    chosen, jobs = pam3_jobs(tmp_path, [25.0, 41.0])
    new = sweeps.run_part(LANE, chosen, ["pam3"], jobs, 2, "``sweeps``", reused=False)
    text = sweeps.crossings_doc(LANE, kept + [new], [])
    assert sweeps.crossings_doc(LANE, sweeps.read_doc(text, LANE), []) == text
    assert "The figures of pam3 come from commit abc1234" in text
    assert "DILINKSCAN" not in text
    lines = text.splitlines()
    section = lines.index("PAM3 lane")
    assert lines[section + 1] == "---------"
    assert lines[section + 3] == sweeps.CROSSINGS[0].title and set(lines[section + 4]) == {"~"}
    # the ss miss leads its table; the block tables stay above the PAM3 section
    assert lines.index("ss at 0 °C") < section
    assert "Of 6 rows held, 2 were met, 2 missed and 2 got no value." in " ".join(lines)


def test_rerun_bench_replaces_its_kept_rows(tmp_path):
    chosen, jobs = pam3_jobs(tmp_path, [35.0, 36.0])
    first = sweeps.crossings_doc(LANE, [sweeps.run_part(LANE, chosen, ["pam3"], jobs, 2, "``a``", False)], [])
    chosen, jobs = pam3_jobs(tmp_path, [12.0, 36.0])
    (old,) = sweeps.read_doc(first, LANE)
    again = sweeps.run_part(LANE, chosen, ["pam3"], jobs, 2, "``b``", False)
    assert [v.value for v in old.verdicts["ss_cold"]] == [35.0]
    assert [v.value for v in again.verdicts["ss_cold"]] == [12.0] and again.verdicts["ss_cold"][0].failed


def test_reused_runs_name_each_command_and_commit(tmp_path):
    chosen, jobs = pam3_jobs(tmp_path, [35.0, 36.0])
    jobs[chosen[1].name][0].revision = "def5678"
    part = sweeps.run_part(LANE, chosen, ["pam3"], jobs, 2, "``c``", reused=True)
    bullets = [line for line in part.lines if line.startswith("- ")]
    assert len(bullets) == 2
    assert bullets[0].startswith("- ``signoff sim") and bullets[0].endswith("(commit abc1234)")
    assert "pam3 --corner ss --at temp=0" in bullets[0]
    assert "--at temp=105" in bullets[1] and bullets[1].endswith("(commit def5678)")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Of 4 rows held", "Of four rows held"),
    lambda text: text.replace("     - 0.3591\n", ""),
    lambda text: text.replace("0.3591", "0.35.91"),
    lambda text: text.replace("wckrx_swing", "wckrx_gain", 1),
    lambda text: text.replace("The tables come from", "Tables from"),
    lambda text: text.replace("with BENCH each of", "for"),
])
def test_garbled_document_fails(change):
    with pytest.raises(sweeps.SweepError):
        sweeps.read_doc(change(unmarked()), LANE)


# run records

def test_run_record_gives_the_commit_and_the_exit(tmp_path):
    job = Job("strongarm", "ss", {"temp": 0}, tmp_path / "strongarm", ["signoff", "sim"])
    run_folder(tmp_path / "strongarm", "ss_temp_0.0", RUN_LOG)
    (tmp_path / "strongarm.signoff.log").write_text("SIGNOFF FAIL\n")
    (tmp_path / "strongarm.run.json").write_text('{"commit": "abc1234", "command": "signoff sim", "returncode": 0}')
    sweeps.reuse_job(job, configuration(RESOLVE, KICKBACK), "ignored")
    assert job.revision == "abc1234" and job.returncode == 0 and job.problem is None
    assert job.points[0].figures["resolve_ps"] == [12.253, 15.0]


def test_run_without_record_needs_a_commit(tmp_path):
    job = Job("strongarm", "ss", {"temp": 0}, tmp_path / "strongarm", ["signoff", "sim"])
    run_folder(tmp_path / "strongarm", "ss_temp_0.0", RUN_LOG)
    (tmp_path / "strongarm.signoff.log").write_text("figures\nSIGNOFF PASS\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.reuse_job(job, configuration(RESOLVE, KICKBACK))
    sweeps.reuse_job(job, configuration(RESOLVE, KICKBACK), "fed9876")
    assert job.revision == "fed9876" and job.returncode == 0 and job.problem is None


@pytest.mark.parametrize("record", ['{"commit": "abc1234", "command": "signoff sim --corner ff"}', "{commit", "[]"])
def test_record_of_another_run_or_garbled_fails(tmp_path, record):
    job = Job("strongarm", "ss", {"temp": 0}, tmp_path / "strongarm", ["signoff", "sim"])
    (tmp_path / "strongarm.signoff.log").write_text("SIGNOFF PASS\n")
    (tmp_path / "strongarm.run.json").write_text(record)
    with pytest.raises(sweeps.SweepError):
        sweeps.reuse_job(job, configuration(RESOLVE, KICKBACK))


@pytest.mark.parametrize("text, code", [("x\nSIGNOFF PASS\n", 0), ("SIGNOFF OPEN: 2 pending\n", 0), ("SIGNOFF FAIL\n\n", 1),
                                        ("SIGNOFF ERROR: bad\n", 2), ("SIGNOFF PASS\nTraceback\n", None), ("", None),
                                        ("row x: missed\nNot a sign-off. Schematic of pad\n", 0)])
def test_exit_from_the_last_verdict_line(text, code):
    assert sweeps.verdict_code(text) == code


def test_run_that_never_ended_is_no_value(tmp_path):
    job = Job("strongarm", "ss", {"temp": 0}, tmp_path / "strongarm", ["signoff", "sim"])
    run_folder(tmp_path / "strongarm", "ss_temp_0.0", RUN_LOG)
    (tmp_path / "strongarm.signoff.log").write_text("")
    sweeps.reuse_job(job, configuration(RESOLVE, KICKBACK), "fed9876")
    assert job.problem.startswith("did not end")
    assert all(verdict.failed for verdict in sweeps.crossing_verdicts(configuration(RESOLVE, KICKBACK), job))


def test_run_job_leaves_a_record(tmp_path):
    import json
    import sys

    job = Job("pam3", "ff", {}, tmp_path / "pam3", [sys.executable, "-c", "raise SystemExit(1)"], revision="abc1234")
    sweeps.run_job(job, configuration(RESOLVE))
    record = json.loads((tmp_path / "pam3.run.json").read_text())
    assert record["commit"] == "abc1234" and record["returncode"] == 1 and record["command"] == sweeps.command_text(job)


# wire 2: jobs, reuse and the document's parts

LEGACY_WIRE2 = """.. Generated by dilinkscan/sweeps.py (make wire2). Rerun the target rather than editing this file.

Wire loads doubled
==================

The tables come from commit 578b5ea, with uncommitted changes to 2 files, through ``python3 -m
dilinkscan.sweeps wire2 --jobs 5``, which ran

for CORNER each of tt and ss and BENCH each of wck and strongarm, at most 5 at a time.

The benches strongarm hold no net
that carries wire, and signoff refuses --at wire for a deck that never uses it.

At tt
-----

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - At
     - Wire 1
     - Wire 2
     - Change
     - Limit
     - Verdict at wire 2
   * - wck_range
     - wck.range_ps
     - —
     - 191.1
     - 176
     - -15.1 (-7.9 %)
     - at least 69 ps
     - met

At ss
-----

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - At
     - Wire 1
     - Wire 2
     - Change
     - Limit
     - Verdict at wire 2
   * - wck_range
     - wck.range_ps
     - —
     - 315.4
     - 290.3
     - -25.1 (-8.0 %)
     - at least 69 ps
     - met

Benches without wire load
-------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Row
     - Figure
     - At
     - Wire 1
     - Wire 2
     - Change
     - Limit
     - Verdict at wire 2
   * - ss
     - slicer_resolution
     - strongarm.resolve_ps
     - —
     - 13.2
     - same run
     - no wire load
     - at most 25 ps
     - met
   * - tt
     - gone_row
     - strongarm.gone_ps
     - —
     - 1
     - same run
     - no wire load
     - at most 25 ps
     - met
"""

EYE = Row("pam3_eye", "pam3.eye_height_mv", minimum=30, unit="mV")


def wire_configuration():
    config = configuration(RANGE, RESOLVE, EYE)
    config.corners = [{"name": "tt"}, {"name": "ss"}]
    return config


def test_wire_jobs_run_pam3_at_both_wires_and_a_plain_bench_once(tmp_path):
    runs = sweeps.wire_jobs(["tt", "ss"], ["pam3", "strongarm"], {"pam3": True, "strongarm": False}, tmp_path)
    assert set(runs) == {("tt", "pam3", 1), ("tt", "pam3", 2), ("ss", "pam3", 1), ("ss", "pam3", 2),
                         ("tt", "strongarm", None), ("ss", "strongarm", None)}
    assert runs["ss", "pam3", 2].command[:6] == ["signoff", "sim", sweeps.CONFIG, "pam3", "--corner", "ss"]
    assert runs["ss", "pam3", 2].command[-4:] == ["-j", "1", "--out", str(tmp_path / "ss" / "pam3_wire2")]
    assert "wire=2" in runs["ss", "pam3", 2].command and "--at" not in runs["tt", "strongarm", None].command


CLOSING = "row a, met on the schematic: 1 (at least 0) at tt\nNot a sign-off. Schematic of slicer; runs in x\n"


def test_recorded_exit_and_closing_line():
    assert sweeps.recorded_exit("x\n# signoff sim exit 0\n# signoff sim exit 1\n") == 1
    assert sweeps.recorded_exit("# signoff sim exit 2\n") == 2
    assert sweeps.recorded_exit(CLOSING) is None and sweeps.recorded_exit("") is None
    assert sweeps.closed(CLOSING) and sweeps.closed(CLOSING + "# signoff sim exit 1\n")
    assert not sweeps.closed(CLOSING + "row b, met\n") and not sweeps.closed("deck pam3 started\n")
    assert not sweeps.closed("")


def test_reuse_reads_an_earlier_run_and_never_starts_it_again(tmp_path):
    import sys

    def job():
        return Job("strongarm", "ss", {}, tmp_path / "strongarm", [sys.executable, "-c", "raise SystemExit(3)"])

    ended = job()
    run_folder(ended.out, "ss", RUN_LOG)
    log = tmp_path / "strongarm.signoff.log"
    log.write_text("# signoff sim exit 1\n")
    sweeps.run_job(ended, configuration(RESOLVE, KICKBACK), reuse=True)
    assert ended.reused and not ended.unrecorded and ended.returncode == 1
    assert ended.points[0].figures["resolve_ps"] == [12.253, 15.0]

    log.write_text(CLOSING)
    by_hand = job()
    sweeps.run_job(by_hand, configuration(RESOLVE, KICKBACK), reuse=True)
    assert by_hand.reused and by_hand.unrecorded and by_hand.returncode == 0 and by_hand.problem is None

    log.write_text("deck started\n")
    unfinished = job()
    sweeps.run_job(unfinished, configuration(RESOLVE, KICKBACK), reuse=True)
    assert unfinished.reused and unfinished.returncode is None and unfinished.problem.startswith("did not finish")
    assert log.read_text() == "deck started\n"

    log.unlink()
    fresh = job()
    sweeps.run_job(fresh, configuration(RESOLVE, KICKBACK), reuse=True)
    assert not fresh.reused and fresh.returncode == 3 and fresh.problem.startswith("did not run")
    assert log.read_text().endswith("# signoff sim exit 3\n")


def test_legacy_document_reads_as_one_part():
    parts, lines = sweeps.read_wire2_doc(LEGACY_WIRE2)
    assert len(parts) == 1
    part = parts[0]
    assert (part.commit, part.uncommitted, part.workers) == ("578b5ea", 2, 5)
    assert part.invocation == "python3 -m dilinkscan.sweeps wire2 --jobs 5"
    assert part.corners == ["tt", "ss"] and part.benches == ["wck", "strongarm"] and part.unswept == ["strongarm"]
    assert [(line.corner, line.reached, line.cells["Row"]) for line in lines] == [
        ("tt", True, "wck_range"), ("ss", True, "wck_range"), ("ss", False, "slicer_resolution"),
        ("tt", False, "gone_row")]
    assert all(line.cells["Commit"] == "578b5ea" for line in lines)


def test_document_without_its_sweep_fails():
    with pytest.raises(sweeps.SweepError):
        sweeps.read_wire2_doc(LEGACY_WIRE2.replace("The tables come from commit", "The tables are from"))


def test_table_without_a_wire_column_fails():
    with pytest.raises(sweeps.SweepError):
        sweeps.read_wire2_doc(LEGACY_WIRE2.replace("     - Wire 2\n", "     - Wire two\n"))


def line_of(verdict, wire1="1", wire2="2"):
    return sweeps.Line("tt", True, {"Wire 1": wire1, "Wire 2": wire2, "Verdict at wire 2": verdict})


def test_line_states():
    assert line_of("met").state == "met"
    assert line_of("missed").state == "missed"
    assert line_of("missed (stretch, gates nothing)").state == "met"
    assert line_of("met", wire2="same run").state == "met"
    assert line_of("did not run", wire2="did not run").state == "broken"
    assert line_of("met, wire 1 gave no value", wire1="no figure printed").state == "broken"


def pam3_change(corner, wire1, wire2):
    return sweeps.Change(EYE, corner, {}, sweeps.judge(EYE, [Point({}, {"eye_height_mv": [wire1]})]),
                         sweeps.judge(EYE, [Point({}, {"eye_height_mv": [wire2]})]), True)


def test_a_partial_sweep_replaces_its_own_lines_and_keeps_the_rest():
    config = wire_configuration()
    parts, lines = sweeps.read_wire2_doc(LEGACY_WIRE2)
    part = sweeps.WirePart("5e93f29", "python3 -m dilinkscan.sweeps wire2 --bench pam3 --corner tt", ["tt"],
                       ["pam3"], [], 1, "build/wire2")
    merged_parts, merged = sweeps.merge_lines(config, part, [pam3_change("tt", 66.4, 25.0)], parts, lines)
    assert [found.commit for found in merged_parts] == ["578b5ea", "5e93f29"]
    assert [(line.corner, line.cells["Row"], line.cells["Commit"]) for line in merged] == [
        ("tt", "wck_range", "578b5ea"), ("ss", "wck_range", "578b5ea"), ("ss", "slicer_resolution", "578b5ea"),
        ("tt", "pam3_eye", "5e93f29")]
    assert merged[-1].state == "missed" and merged[-1].cells["Wire 2"] == "25"

    # a later sweep of wck at both corners leaves the first part only its strongarm line
    again = sweeps.WirePart("abc1234", "python3 -m dilinkscan.sweeps wire2 --bench wck", ["tt", "ss"], ["wck"], [], 2,
                        "build/wire2")
    change = sweeps.Change(RANGE, "ss", {}, sweeps.judge(RANGE, [Point({}, {"range_ps": [300.0]})]),
                           sweeps.judge(RANGE, [Point({}, {"range_ps": [280.0]})]), True)
    final_parts, final = sweeps.merge_lines(config, again, [change], merged_parts, merged)
    assert [found.commit for found in final_parts] == ["578b5ea", "5e93f29", "abc1234"]
    assert [line.cells["Row"] for line in final] == ["slicer_resolution", "pam3_eye", "wck_range"]


def test_wire2_document_reads_back_as_written():
    config = wire_configuration()
    parts, lines = sweeps.read_wire2_doc(LEGACY_WIRE2)
    part = sweeps.WirePart("5e93f29", "python3 -m dilinkscan.sweeps wire2 --bench pam3 --corner tt", ["tt"], ["pam3"],
                       [], 1, "build/wire2", reused=["pam3 tt wire=2"], unrecorded=["pam3 tt wire=2"])
    parts, lines = sweeps.merge_lines(config, part, [pam3_change("tt", 66.4, 25.0)], parts, lines)
    text = sweeps.wire2_doc(config, parts, lines, ["pam3 at ss"])
    assert "Of 4 rows held at wire 2, 3 were met, 1 missed and 0 got no value" in text
    assert "No sweep here ran pam3 at ss" in text and "DILINKSCAN" not in text
    assert "read them instead of running them again" in text and "started by hand" in text
    assert text.index("pam3_eye") < text.index("wck_range")
    read_parts, read_lines = sweeps.read_wire2_doc(text)
    assert read_parts == parts
    assert [(line.corner, line.reached, line.cells) for line in read_lines] == \
        [(line.corner, line.reached, line.cells) for line in sorted(lines, key=lambda line: (
            not line.reached, ["tt", "ss"].index(line.corner) if line.reached else 0, line.state == "met"))]


def test_datasheet_reads_a_merged_document(tmp_path):
    from dilinkscan import datasheet

    config = wire_configuration()
    parts, lines = sweeps.read_wire2_doc(LEGACY_WIRE2)
    part = sweeps.WirePart("5e93f29", "x", ["tt"], ["pam3"], [], 1, "build/wire2")
    parts, lines = sweeps.merge_lines(config, part, [pam3_change("tt", 66.4, 25.0)], parts, lines)
    path = tmp_path / "wire2.rst"
    path.write_text(sweeps.wire2_doc(config, parts, lines, []))
    wire2 = datasheet.read_wire2(path)
    assert wire2.cell(datasheet.Row("pam3_eye", "pam3.eye_height_mv", minimum=30), ["tt"]) == "25 (tt), missed"
    assert wire2.cell(datasheet.Row("wck_range", "wck.range_ps", minimum=69), ["tt", "ss"]) == "176 (tt)"


def test_unheld_benches_and_rows():
    config = wire_configuration()
    config.rows.append(Row("slicer_kickback", "strongarm.kickback_mv", maximum=5, unit="mV"))
    config.rows.append(Row("eye_slow", "pam3.eye_height_mv", minimum=30, corners=("ss",)))
    _, lines = sweeps.read_wire2_doc(LEGACY_WIRE2)
    never_run, newer = sweeps.unheld(config, ["wck", "strongarm", "pam3"], ["tt", "ss"], lines)
    # the legacy tt line of strongarm is a row that has gone, so the bench counts as run there
    assert never_run == ["pam3 at tt", "pam3 at ss"]
    assert newer == ["slicer_resolution at tt", "slicer_kickback at tt and ss"]
    config.rows[:] = [row for row in config.rows if row.bench != "pam3"]
    assert sweeps.unheld(config, ["wck", "strongarm", "pam3"], ["tt", "ss"], lines)[0] == []
