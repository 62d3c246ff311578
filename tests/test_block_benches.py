import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
VDD = 0.7


def control_block(bench, start=None, stop=None):
    text = (ROOT / "benches" / bench).read_text()
    block = text[text.index(".control"):text.index(".endc")]
    if start is not None:
        block = block[block.index(start):block.index(stop)]
    return block


def composed(block, name):
    match = re.search(rf"^compose {name} values (.+)$", block, re.MULTILINE)
    return np.array([int(value) for value in match.group(1).split()])


def run(tmp_path, lines, control, stop):
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(["measurement check", "Vdd vdd 0 0.7", *lines, f".tran 1p {stop * 1e12:.0f}p",
                               ".control", "set num_threads=1", "run", control, ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in figures.items()}


def pwl(name, node, edges, levels):
    """Levels switching with 10 ps ramps centred on the given times."""
    points = [f"0 {levels[0]}"]
    for time, before, after in zip(edges, levels[:-1], levels[1:]):
        if before != after:
            points.append(f"{(time - 5e-12) * 1e12:.3f}p {before} {(time + 5e-12) * 1e12:.3f}p {after}")
    return f"V{name} {node} 0 PWL({' '.join(points)})"


# PAM3 serialiser bench: skew, DCD and errors of the four outputs

MUX_OUTPUTS = ("qa", "qb", "qpa", "qpb")
MUX_FIRST = 350e-12


def mux_figures(tmp_path, delay=lambda stream, k: 0.0, flip=None, missing=None):
    control = control_block("mux_tree_pam3.sp").replace(".control", "").replace("tran 1p 8400p", "")
    expected = composed(control, "expected").reshape(4, -1)

    # the trees' clk8 rises 100 ps after the start, so the bench takes bit 0 to leave at 350 ps
    lines = [".subckt clocks", "Vclk8 tree_clk8 0 PULSE(0 0.7 95p 10p 10p 52.5p 125p)", ".ends clocks", "Xtx clocks"]
    for stream, name in enumerate(MUX_OUTPUTS):
        bits = expected[stream].copy()
        if flip is not None and flip[0] == name:
            bits[flip[1]] ^= 1
        if name == missing:
            bits[:] = 0
        edges = [MUX_FIRST + k * UI + 25e-12 + delay(name, k) for k in range(1, len(bits))]
        lines.append(pwl(name, name, edges, [f"{VDD * bit:g}" for bit in bits]))
    return run(tmp_path, lines, control, 8400e-12)


def test_mux_bench_reads_aligned_streams_as_clean(tmp_path):
    figures = mux_figures(tmp_path)
    assert figures["errors"] == 0
    assert figures["skew_ps"] < 0.05
    for name in MUX_OUTPUTS:
        assert figures[f"dcd_{name}_ps"] < 0.05


def test_mux_bench_skew_is_the_late_stream(tmp_path):
    figures = mux_figures(tmp_path, lambda stream, k: 1.5e-12 if stream == "qpb" else 0.0)
    assert figures["skew_ps"] == pytest.approx(1.5, abs=0.05)
    assert figures["errors"] == 0


@pytest.mark.parametrize("first, second", [("qb", "qpa"), ("qpa", "qb")])
def test_mux_bench_skew_takes_the_larger_spread_in_either_half(tmp_path, first, second):
    def delay(stream, k):
        if stream == first and k < 64:
            return 1.2e-12
        if stream == second and k >= 64:
            return 0.6e-12
        return 0.0
    assert mux_figures(tmp_path, delay)["skew_ps"] == pytest.approx(1.2, abs=0.05)


@pytest.mark.parametrize("late", [0.3e-12, -0.3e-12])
def test_mux_bench_dcd_is_twice_the_odd_edge_shift(tmp_path, late):
    figures = mux_figures(tmp_path, lambda stream, k: late if stream == "qb" and k % 2 else 0.0)
    assert figures["dcd_qb_ps"] == pytest.approx(0.6, abs=0.05)
    assert figures["dcd_qa_ps"] < 0.05


def test_mux_bench_counts_a_wrong_bit(tmp_path):
    assert mux_figures(tmp_path, flip=("qpa", 40))["errors"] >= 1


def test_mux_bench_fails_a_dead_output(tmp_path):
    figures = mux_figures(tmp_path, missing="qa")
    assert figures["errors"] > 10
    assert figures["dcd_qa_ps"] >= 1000


# dfe bench: the PAM3 case's four decisions

DFE_OUTPUTS = (("pam3_d_even", "ep", "e"), ("pam3_d_even_lower", "em", "e"), ("pam3_d_odd", "op", "o"),
               ("pam3_d_odd_lower", "om", "o"))


def dfe_figures(tmp_path, swap=False, late=0, dead_clock=False):
    control = "let half = 0.35\n" + control_block("dfe_select.sp", "* PAM3: slicer k", "let loop_ps")
    control += 'echo "pam3_errors = $&pam3_errors"\n'
    clocks = {"e": 135e-12, "o": 197.5e-12}
    lines = []
    for phase, rise in clocks.items():
        if dead_clock and phase == "o":
            lines.append("Vclk_o pam3_clk_o 0 0")
        else:
            lines.append(f"Vclk_{phase} pam3_clk_{phase} 0 PULSE(0 0.7 {(rise - 7.5e-12) * 1e12:g}p 15p 15p 47.5p 125p)")
    for node, name, phase in DFE_OUTPUTS:
        if swap and name in ("ep", "em"):
            name = {"ep": "em", "em": "ep"}[name]
        sent = composed(control, f"sent_{name}")

        # sample k decides on clock edge k and is held until 30 ps after edge k + 1
        edges = [clocks[phase] + (k + late) * 125e-12 + 30e-12 for k in range(1, len(sent))]
        lines.append(pwl(node, node, edges, [f"{VDD * bit:g}" for bit in sent]))
    return run(tmp_path, lines, control, 6500e-12)


def test_dfe_bench_reads_the_four_patterns_as_clean(tmp_path):
    assert dfe_figures(tmp_path)["pam3_errors"] == 0


def test_dfe_bench_catches_swapped_upper_and_lower_outputs(tmp_path):
    assert dfe_figures(tmp_path, swap=True)["pam3_errors"] > 10


def test_dfe_bench_catches_decisions_a_clock_late(tmp_path):
    assert dfe_figures(tmp_path, late=1)["pam3_errors"] > 10


def test_dfe_bench_fails_without_a_clock(tmp_path):
    assert dfe_figures(tmp_path, dead_clock=True)["pam3_errors"] >= 4 * 49
