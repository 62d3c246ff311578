import numpy as np
import pytest

from dilinkscan import logicbench, logictrain, ternary
from dilinkscan.characterise import Characterisation
from dilinkscan.prbs import prbs

RESULTS = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="train_tt" classname="cases" file="cases.py" lineno="1" time="1" sim_time_ns="1" ratio_time="1"/>
    <testcase name="train_ss" classname="cases" file="cases.py" lineno="1" time="1" sim_time_ns="1" ratio_time="1">
      <failure message="thresholds (1, 2, 3, 4), reference (1, 2, 3, 5)"/>
    </testcase>
    <testcase name="train_ff" classname="cases" file="cases.py" lineno="1" time="1" sim_time_ns="1" ratio_time="1">
      <error message="plant stopped"/>
    </testcase>
    <testcase name="line_prbs" classname="cases" file="cases.py" lineno="1" time="1" sim_time_ns="1" ratio_time="1">
      <skipped/>
    </testcase>
  </testsuite>
</testsuites>
"""


def test_results_read_each_verdict(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    verdicts = logictrain.read_results(path, ["train_tt", "train_ss", "train_ff", "line_prbs", "bus_inversion"])
    assert verdicts["train_tt"] == (True, "passed")
    assert verdicts["train_ss"] == (False, "thresholds (1, 2, 3, 4), reference (1, 2, 3, 5)")
    assert verdicts["train_ff"] == (False, "plant stopped")
    assert verdicts["line_prbs"][0] is False
    assert verdicts["bus_inversion"] == (False, "0 results")


@pytest.mark.parametrize("text", [None, "", RESULTS[:200]])
def test_missing_or_garbled_results_fail_every_case(tmp_path, text):
    path = tmp_path / "results.xml"
    if text is not None:
        path.write_text(text)
    verdicts = logictrain.read_results(path, ["train_tt", "train_ss"])
    assert [passed for passed, _ in verdicts.values()] == [False, False]


def test_fault_patch_says_what_it_is_and_swaps_the_halves(tmp_path):
    first = logicbench.FAULT.read_text().splitlines()[0]
    assert "deliberate test bug" in first
    rtl = logicbench.patched_rtl(tmp_path / "copy", logicbench.FAULT)
    clean = (logictrain.RTL / "deser8to16.sv").read_text()
    patched = (rtl / "deser8to16.sv").read_text()
    assert "{byte_in, earlier}" in clean and "{earlier, byte_in}" in patched
    assert clean.replace("{byte_in, earlier}", "{earlier, byte_in}") == patched


def test_a_patch_that_does_not_apply_fails(tmp_path):
    patch = tmp_path / "broken.patch"
    patch.write_text("--- a/rtl/deser8to16.sv\n+++ b/rtl/deser8to16.sv\n@@ -1,1 +1,1 @@\n-no such line\n+other\n")
    with pytest.raises(logictrain.LogicError):
        logicbench.patched_rtl(tmp_path / "copy", patch)


def test_every_case_is_in_one_group(monkeypatch):
    monkeypatch.syspath_prepend(str(logictrain.ROOT / "tests" / "logic"))
    import cases

    tests = {name for name, value in vars(cases).items() if type(value).__name__ == "TestGenerator"}
    assert len(logicbench.CASES) == len(set(logicbench.CASES))
    assert set(logicbench.CASES) == tests


def test_no_case_name_ends_in_another(monkeypatch):
    # cocotb picks tests by a regex that matches any name ending in the one asked for
    monkeypatch.syspath_prepend(str(logictrain.ROOT / "tests" / "logic"))
    import cases

    names = [name for name, value in vars(cases).items() if type(value).__name__ == "TestGenerator"]
    names += ["lane_training", "training_pam3"]
    clashes = [(short, name) for short in names for name in names if name != short and name.endswith(short)]
    assert not clashes, f"case names that select others too: {clashes}"


def test_coded_bits_decode_the_streams_from_the_first_symbol():
    bits = np.resize(prbs(7, 127), 192)
    symbols = ternary.encode(bits)
    a, b = ternary.thermometer(symbols)
    packed = [np.packbits(stream.reshape(-1, 8), axis=1, bitorder="little").ravel().astype(np.int64)
              for stream in (a, b)]
    cycles = (packed[0] | packed[1] << 8 | 0xFFFF << 16).tolist()
    assert np.array_equal(logictrain.coded_bits(cycles), bits)
    # one symbol later the pairs straddle the words' pairs
    later = ternary.encode(bits)[1:-1]
    a, b = ternary.thermometer(np.concatenate([later, [ternary.HIGH, ternary.HIGH]]))
    packed = [np.packbits(stream.reshape(-1, 8), axis=1, bitorder="little").ravel().astype(np.int64)
              for stream in (a, b)]
    assert not np.array_equal(logictrain.coded_bits((packed[0] | packed[1] << 8).tolist()), bits)


def test_leg_units_add_every_group():
    assert logictrain.leg_units(ternary.leg_code(35, ternary.PULL_UP, 8, 33)) == 35
    assert logictrain.leg_units(ternary.leg_code(35, ternary.PULL_DOWN, 8, 33)) == 35
    assert logictrain.leg_units(ternary.leg_code(20, ternary.PULL_DOWN)) == 20
    with pytest.raises(ValueError):
        logictrain.leg_units(1 << 16)


def test_train_pam3_needs_a_pam3_section(tmp_path):
    record = Characterisation.from_json(logictrain.ROOT / "tests" / "cases" / "plant_tt.json")
    with pytest.raises(logictrain.LogicError, match="pam3"):
        logictrain.train_pam3(record, tmp_path)


def test_pam3_fault_patch_says_what_it_is_and_drops_the_swap(tmp_path):
    patch = logictrain.ROOT / "tests" / "faults" / "pam3_post_inversion.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    rtl = logicbench.patched_rtl(tmp_path / "copy", patch)
    clean = (logictrain.RTL / "pam3_encoder.sv").read_text()
    patched = (rtl / "pam3_encoder.sv").read_text()
    swapped = "{~{a[14:0], previous_a}, ~{b[14:0], previous_b}, b, a}"
    assert swapped in clean
    assert clean.replace(swapped, "{~{b[14:0], previous_b}, ~{a[14:0], previous_a}, b, a}") == patched


def fake_logic(monkeypatch, tmp_path, failing=()):
    ran = []

    def run(build, module, cases, folder, **options):
        cases = [cases] if isinstance(cases, str) else list(cases)
        ran.extend(cases)
        return {case: (case not in failing, "failed" if case in failing else "passed") for case in cases}

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logicbench.shutil, "which", lambda tool: "/usr/bin/" + tool)
    monkeypatch.setattr(logictrain, "build", lambda folder, rtl=None, **options: folder)
    monkeypatch.setattr(logictrain, "run", run)
    return ran


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line and not line.startswith("#"))


def test_guards_run_the_guard_cases_alone(tmp_path, monkeypatch, capsys):
    ran = fake_logic(monkeypatch, tmp_path)
    assert logicbench.main(["--guards"]) == 0
    assert sorted(ran) == sorted(logicbench.GUARDS)
    assert figures(capsys.readouterr().out) == {"failures": "0", "cases_run": str(len(logicbench.GUARDS))}


def test_a_failed_guard_counts_once(tmp_path, monkeypatch, capsys):
    fake_logic(monkeypatch, tmp_path, failing=("pam3_post_streams",))
    logicbench.main(["--guards"])
    assert figures(capsys.readouterr().out) == {"failures": "1", "cases_run": str(len(logicbench.GUARDS))}


def test_guards_are_cases_of_the_bench_and_exclude_only():
    assert set(logicbench.GUARDS) <= set(logicbench.CASES) and len(set(logicbench.GUARDS)) == len(logicbench.GUARDS)
    with pytest.raises(SystemExit):
        logicbench.main(["--guards", "--only", "train_tt"])


def test_the_reset_test_builds_the_rtl_that_the_cases_build(tmp_path, monkeypatch, capsys):
    fake_logic(monkeypatch, tmp_path)
    built = {}

    def build_icarus(folder, rtl=logictrain.RTL):
        built["icarus"] = rtl
        return folder

    def build(folder, rtl=None, **options):
        built.setdefault("verilator", rtl)
        return folder

    monkeypatch.setattr(logicbench, "build_icarus", build_icarus)
    monkeypatch.setattr(logictrain, "build", build)
    other = tmp_path / "rtl"
    logicbench.main(["--only", "train_tt", logicbench.RESET_CASE, "--rtl", str(other)])
    assert built == {"verilator": other, "icarus": other}
