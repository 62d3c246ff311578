import numpy as np
import pytest

from dilinkscan import ternary, training, zq

VDDQ = 0.7
PS = 1e-12


def write_columns(path, names, columns):
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text(" " + "  ".join(names) + "\n" + "\n".join(rows) + "\n")


def sweep_voltages():
    return np.arange(0.2, VDDQ + 1e-9, zq.SWEEP_STEP)


# impedance from a sweep

def linear_sweeps(folder, pull_down_ohms, pull_up_ohms, termination_ohms):
    voltage = sweep_voltages()
    down = [voltage / ohms for ohms in pull_down_ohms]
    up = [-(VDDQ - voltage) / ohms for ohms in pull_up_ohms]
    termination = [-(VDDQ - voltage) / ohms for ohms in termination_ohms]
    write_columns(folder / "pull_down.txt", ["v-sweep"] + [f"i(vsense_driver{i})" for i in range(len(down))],
                  [voltage] + down)
    write_columns(folder / "pull_up.txt", ["v-sweep"] + [f"i(vsense_driver{i})" for i in range(len(up))],
                  [voltage] + up)
    write_columns(folder / "termination.txt",
                  ["v-sweep"] + [f"i(vsense_termination{i})" for i in range(len(termination))],
                  [voltage] + termination)


def test_linear_legs_read_their_resistance(tmp_path):
    linear_sweeps(tmp_path, [40.0], [60.0], [58.0])
    found = zq.impedances(tmp_path, VDDQ, 1, 1)
    assert zq.worst(found["pull_down"]) == pytest.approx((40.0, 40.0), rel=1e-6)
    assert zq.worst(found["pull_up"]) == pytest.approx((60.0, 60.0), rel=1e-6)
    assert zq.worst(found["termination"]) == pytest.approx((58.0, 58.0), rel=1e-6)


def test_pull_up_that_weakens_towards_the_low_pad_reads_its_spread(tmp_path):
    voltage = sweep_voltages()
    ohms = 66.0 - 12.0 * (voltage - 0.2) / (VDDQ - 0.2)
    current = -(VDDQ - voltage) / ohms
    resistance = zq.pull_up_resistance(voltage, current, VDDQ)
    assert resistance.max() == pytest.approx(66.0, rel=1e-6)
    assert resistance.min() == pytest.approx(54.0, abs=0.2)


def test_worst_is_picked_over_seeds_in_either_order():
    low_first = [np.array([38.0, 41.0]), np.array([36.5, 43.0])]
    assert zq.worst(low_first) == (36.5, 43.0)
    assert zq.worst(low_first[::-1]) == (36.5, 43.0)


def test_worst_of_nothing_or_a_nan_fails():
    with pytest.raises(zq.MeasurementError):
        zq.worst([])
    with pytest.raises(zq.MeasurementError):
        zq.worst([np.array([40.0, np.nan])])


def test_a_pull_down_that_sources_current_fails():
    voltage = sweep_voltages()
    with pytest.raises(zq.MeasurementError):
        zq.pull_down_resistance(voltage, -voltage / 40.0)


def test_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(zq.MeasurementError, match="missing"):
        zq.impedances(tmp_path, VDDQ, 1, 1)
    linear_sweeps(tmp_path, [40.0], [60.0], [60.0])
    text = (tmp_path / "pull_up.txt").read_text().splitlines()
    text[5] = text[5].replace("e-0", "x-0", 1)
    (tmp_path / "pull_up.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(zq.MeasurementError, match="not a number"):
        zq.impedances(tmp_path, VDDQ, 1, 1)


def test_truncated_sweep_fails(tmp_path):
    linear_sweeps(tmp_path, [40.0], [60.0], [60.0])
    lines = (tmp_path / "termination.txt").read_text().splitlines()
    (tmp_path / "termination.txt").write_text("\n".join(lines[:-10]) + "\n")
    with pytest.raises(zq.MeasurementError, match="points"):
        zq.impedances(tmp_path, VDDQ, 1, 1)


# edge times

def pad_wave(rise, fall, low=0.25, high=0.62):
    time = np.arange(0.0, zq.EDGE_STOP, 0.25 * PS)
    launch_rise = zq.EDGE_START + 20 * PS
    launch_fall = zq.EDGE_START + zq.EDGE_PERIOD / 2 + 20 * PS
    # linear edges, so that 20-80 % takes 0.6 of the whole ramp
    up = np.clip((time - launch_rise) / (rise / 0.6), 0.0, 1.0)
    down = np.clip((time - launch_fall) / (fall / 0.6), 0.0, 1.0)
    return time, low + (high - low) * (up - down)


def test_edge_times_of_linear_ramps():
    time, pad = pad_wave(18 * PS, 23 * PS)
    rise, fall = zq.edge_times(time, pad)
    assert rise == pytest.approx(18 * PS, abs=0.2 * PS)
    assert fall == pytest.approx(23 * PS, abs=0.2 * PS)


def test_edge_times_keep_rise_and_fall_apart():
    time, pad = pad_wave(30 * PS, 12 * PS)
    rise, fall = zq.edge_times(time, pad)
    assert rise > 2 * fall


def test_a_pad_that_never_moves_fails():
    time = np.arange(0.0, zq.EDGE_STOP, PS)
    with pytest.raises(zq.MeasurementError, match="swings"):
        zq.edge_times(time, np.full_like(time, 0.4))


def test_a_short_edge_run_fails():
    time, pad = pad_wave(18 * PS, 23 * PS)
    keep = time < zq.EDGE_START + zq.EDGE_PERIOD / 2
    with pytest.raises(zq.MeasurementError, match="ends before"):
        zq.edge_times(time[keep], pad[keep])


# comparisons and the forced reads

def write_comparison(path, finals, unresolved=(), vdd=0.7, fall=500 * PS):
    time = np.arange(0.0, fall + 150 * PS, 5 * PS)
    names, columns = ["time"], [time]
    for index, final in enumerate(finals):
        cmp = np.where(time > 150 * PS, final * vdd, (1 - final) * vdd)
        resolved = 0.0 if index in unresolved else vdd
        outp = np.where((time > 100 * PS) & (time < fall), resolved if final else 0.0, 0.0)
        outn = np.where((time > 100 * PS) & (time < fall), 0.0 if final else resolved, 0.0)
        names += [f"v(s{index}_cmp)", f"v(xs{index}.cmp_outp)", f"v(xs{index}.cmp_outn)"]
        columns += [cmp, outp, outn]
    write_columns(path, names, columns)


def test_decisions_are_read_after_the_high_phase(tmp_path):
    write_comparison(tmp_path / "cmp.txt", [1, 0, 1])
    started, decisions, resolved = zq.read_decisions(tmp_path / "cmp.txt", [0, 1, 2], 0.7, 500 * PS)
    assert decisions == {0: 1, 1: 0, 2: 1}
    assert started == {0: 0, 1: 1, 2: 0}
    assert all(resolved.values())


def test_an_unresolved_slicer_is_reported(tmp_path):
    write_comparison(tmp_path / "cmp.txt", [1, 0], unresolved=(1,))
    _, _, resolved = zq.read_decisions(tmp_path / "cmp.txt", [0, 1], 0.7, 500 * PS)
    assert resolved == {0: True, 1: False}


def test_a_mid_level_decision_or_missing_seed_fails(tmp_path):
    write_comparison(tmp_path / "cmp.txt", [1])
    text = (tmp_path / "cmp.txt").read_text().splitlines()
    fields = text[-1].split()
    fields[1] = "3.5e-01"
    text[-1] = " ".join(fields)
    (tmp_path / "cmp.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(zq.MeasurementError, match="neither"):
        zq.read_decisions(tmp_path / "cmp.txt", [0], 0.7, 500 * PS)
    write_comparison(tmp_path / "other.txt", [1])
    with pytest.raises(zq.MeasurementError, match="no v"):
        zq.read_decisions(tmp_path / "other.txt", [0, 1], 0.7, 500 * PS)


def test_forced_codes_lie_five_percent_either_side_of_the_trip():
    # 2 % a code around 100 ohm, trip between codes 9 and 10
    resistance = 100.0 * 1.02 ** -(np.arange(20) - 10)
    strong, weak = zq.forced_codes(resistance, 10)
    assert strong == 13 and weak == 6
    assert resistance[strong] <= 0.95 * resistance[10]
    assert resistance[weak] >= 1.05 * resistance[9]


def test_forced_codes_past_the_ends_are_none():
    resistance = 100.0 * 1.02 ** -(np.arange(6) - 2)
    assert zq.forced_codes(resistance, 1) == (4, None)


class ScriptedComparator:
    """Decides by the true margin plus a fixed offset whose sign turns with swap; can invert."""

    rounds = decks = sessions = failed_sessions = fallbacks = reruns = 0

    def __init__(self, tables, offset, inverted=False):
        self.compare = training.table_compare(tables, offset)
        self.inverted = inverted
        self.latched = {}

    def run(self, requests, latched=None):
        return {index: int(self.compare(*request) != self.inverted) for index, request in requests.items()}


def toy_tables():
    codes = np.arange(96)
    units = np.maximum(codes / 2, 0.01)
    pull_up = (0.35 * VDDQ * units / 30 / (1 + 0.35 * units / 30) * 2 - 0.35 * VDDQ).tolist()
    return {
        "pull_up": pull_up,
        "termination": (np.linspace(-0.3, 0.1, 256)).tolist(),
        "pull_down": [(np.linspace(-0.2, 0.2, 96) + 0.001 * (zpu - 30)).tolist() for zpu in range(48)],
        "slew": np.linspace(-0.2, 0.1, 32).tolist(),
        "reference_v": {"pull_up": 0.35, "termination": 0.4, "pull_down": 0.43, "slew": 0.37},
    }


def test_forced_reads_count_no_miss_on_a_right_comparator_and_every_read_on_a_crossed_one():
    tables = toy_tables()
    results = {0: training.zq_calibrate(training.table_compare(tables, 0.004)),
               1: training.zq_calibrate(training.table_compare(tables, -0.006))}
    assert zq.forced_reads(ScriptedComparator(tables, 0.0), tables, VDDQ, results) == []
    crossed = zq.forced_reads(ScriptedComparator(tables, 0.0, inverted=True), tables, VDDQ, results)
    assert len(crossed) == 2 * 4 * 2 * 2
    assert (1, "slew", 1, 0) in crossed


# search codes and the plant's table shape

def test_port_levels_of_a_half_unit_code():
    levels = zq.port_levels("pull_up", 2 * 13 + 1)
    assert [levels[f"rpu{bit}"] for bit in range(8)] == [1, 0, 1, 1, 0, 0, 0, 0]
    assert levels["rpu_half"] == 1
    assert levels["sel0"] == 0 and levels["sel1"] == 0
    assert not any(levels[port] for port in zq.CODE_PORTS["termination"] + zq.COPY_PORTS)


def test_port_levels_of_the_pull_down_step_carry_the_pull_up_copy():
    levels = zq.port_levels("pull_down", 60, zpu_units=31)
    copy = training.driver_code(31)
    assert [levels[f"zpu{bit}"] for bit in range(8)] == [(copy >> bit) & 1 for bit in range(8)]
    assert levels["sel1"] == 1 and levels["sel0"] == 0


def legs_folder(folder, leg_ohms, off_ohms=1e9):
    """Linear legs into zq: each code port's leg a resistor to VDDQ."""
    voltage = np.arange(0.0, VDDQ + 1e-9, zq.SWEEP_STEP)
    write_columns(folder / "off.txt", ["v-sweep", "i(vzq)"], [voltage, (VDDQ - voltage) / off_ohms])
    resistor_ports = zq.CODE_PORTS["pull_up"] + zq.CODE_PORTS["termination"]
    write_columns(folder / "resistor_legs.txt", ["v-sweep"] + [f"@r.xcal.{port}[i]" for port in resistor_ports],
                  [voltage] + [(VDDQ - voltage) / leg_ohms[port] for port in resistor_ports])
    for port in zq.CODE_PORTS["slew"]:
        write_columns(folder / f"{port}.txt", ["v-sweep", "i(vzq)"],
                      [voltage, (VDDQ - voltage) / off_ohms + (VDDQ - voltage) / leg_ohms[port]])


def test_zq_side_tables_solve_each_code_against_the_240_ohm(tmp_path):
    leg_ohms = {}
    for bit, weight in enumerate((1, 2, 4, 8, 8, 8, 8, 8)):
        leg_ohms[f"rpu{bit}"] = 4 * 240 * 24 / weight / 4
    leg_ohms["rpu_half"] = 2 * 240 * 24
    for bit in range(8):
        leg_ohms[f"rtt{bit}"] = 180.0 * 121 / (1 << bit)
    for bit in range(5):
        leg_ohms[f"rsl{bit}"] = 240.0 * 16 / (1 << bit)
    legs_folder(tmp_path, leg_ohms)
    references = {"pull_up": VDDQ / 2, "termination": VDDQ * 240 / 420, "pull_down": 0.4, "slew": VDDQ / 2}
    tables = zq.zq_side_tables(tmp_path, references)
    assert [len(tables[replica]) for replica in ("pull_up", "termination", "slew")] == [96, 256, 32]
    # 24 units is 240 ohm, 121 termination units 180 ohm, 16 slew units 240 ohm
    assert tables["pull_up"][48] == pytest.approx(0.0, abs=2e-5)
    assert tables["termination"][121] == pytest.approx(0.0, abs=2e-5)
    assert tables["slew"][16] == pytest.approx(0.0, abs=2e-5)
    assert tables["pull_up"][50] > 0 > tables["pull_up"][46]
    assert np.all(np.diff(tables["termination"]) > 0)


def test_a_missing_slew_leg_fails(tmp_path):
    legs_folder(tmp_path, {port: 1000.0 for ports in zq.CODE_PORTS.values() for port in ports})
    (tmp_path / "rsl3.txt").unlink()
    with pytest.raises(zq.MeasurementError, match="missing"):
        zq.zq_side_tables(tmp_path, {"pull_up": 0.3, "termination": 0.3, "pull_down": 0.3, "slew": 0.3})


def test_pull_down_table_has_a_row_of_96_for_every_copy_code(tmp_path):
    index = np.arange(96 * 48)
    write_columns(tmp_path / "pull_down.txt", ["v-sweep", "v(xcal.ref_pd)", "v(xcal.pd_node)"],
                  [index % 96, np.full(index.size, 0.43), 0.43 + 0.001 * (index % 96 - 60) * -1])
    table = zq.pull_down_table(tmp_path)
    assert len(table) == 48 and all(len(row) == 96 for row in table)
    assert table[0][60] == pytest.approx(0.0, abs=1e-9)
    assert table[5][70] == pytest.approx(0.01, abs=1e-9)


def test_references_are_read_from_the_log():
    text = "\n".join(f"v(xcal.{net}) = {0.3 + 0.01 * i:.6e}" for i, net in enumerate(zq.REFERENCE_NETS.values()))
    references = zq.parse_references(text)
    assert references["pull_up"] == pytest.approx(0.30) and references["slew"] == pytest.approx(0.33)
    with pytest.raises(zq.MeasurementError):
        zq.parse_references(text.replace("ref_tt", "ref_xx"))


def test_balance_meets_the_resistor_and_refuses_a_leg_that_never_does():
    voltage = np.linspace(0.0, VDDQ, 141)
    assert zq.balance(voltage, (VDDQ - voltage) / 240.0) == pytest.approx(VDDQ / 2, abs=1e-9)
    with pytest.raises(zq.MeasurementError):
        zq.balance(voltage, np.full_like(voltage, 1.0))


def test_pull_down_table_narrowed_to_the_copy_codes_found(tmp_path):
    index = np.arange(96 * 3)
    write_columns(tmp_path / "pull_down.txt", ["v-sweep", "v(xcal.ref_pd)", "v(xcal.pd_node)"],
                  [index % 96, np.full(index.size, 0.43), 0.43 - 0.001 * (index // 96)])
    table = zq.pull_down_table(tmp_path, (29, 31))
    assert len(table) == 48 and table[28] is None and table[32] is None
    assert table[31][0] == pytest.approx(0.002, abs=1e-9)
    with pytest.raises(zq.MeasurementError, match="points"):
        zq.pull_down_table(tmp_path, (29, 32))


def test_every_comparator_device_gets_its_own_mismatch():
    names = zq.mismatch_parameters()
    assert {"dvt_input", "dvt_reference", "dvt_set_n", "dvt_pre_inp0", "dvt_pre_ref3"} <= set(names)
    first, again = zq.seed_mismatch(zq.SEEDS[0]), zq.seed_mismatch(zq.SEEDS[0])
    assert first == again and first != zq.seed_mismatch(zq.SEEDS[1])
    spread = np.std([value for seed in zq.SEEDS for value in zq.seed_mismatch(seed).values()])
    assert 0.009 < spread < 0.015


# comparison decks: Newton's start and the fallback

CORNER = {"corner": "tt", "vdd": 0.7, "vddq": 0.7, "rscale": 1.0, "cscale": 1.0,
          "header": "header.spice", "netlist": "cells.spice"}


def start(replica, code, swap=0, latched=0, zpu_units=None, corner=CORNER):
    levels = zq.port_levels(replica, code, zpu_units)
    levels["swap"] = swap
    return zq.start_voltages("s3", levels, latched, corner)


def test_start_puts_zq_near_its_tap_at_the_nominal_code_and_off_it_elsewhere():
    tap = zq.REFERENCE_FRACTIONS["ref_pu"] * VDDQ
    assert start("pull_up", 48)["s3_zq"] == pytest.approx(tap, rel=0.1)
    assert start("pull_up", 24)["s3_zq"] < 0.8 * tap < 1.2 * tap < start("pull_up", 95)["s3_zq"]
    assert start("pull_up", 0)["s3_zq"] == 0.0
    tap = zq.REFERENCE_FRACTIONS["ref_pd"] * VDDQ
    assert start("pull_down", 50, zpu_units=24)["xs3.xcalibration.pd_node"] == pytest.approx(tap, rel=0.1)


def test_start_sets_the_inverters_and_the_latch_from_the_levels():
    nodes = start("termination", 0b10000001, latched=1)
    assert nodes["xs3.xcalibration.tt_gate0"] == 0.0 and nodes["xs3.xcalibration.tt_gate1"] == 0.7
    assert nodes["xs3.xcalibration.tt_gate7"] == 0.0 and nodes["xs3.xcalibration.pu_gate0"] == 0.7
    assert nodes["xs3.xcalibration.sel0_b"] == 0.0 and nodes["xs3.xcalibration.sel1_b"] == 0.7
    assert nodes["s3_cmp"] == 0.7 and nodes["xs3_load.out"] == 0.0
    nodes = start("termination", 0b10000001, latched=0)
    assert nodes["s3_cmp"] == 0.0 and nodes["xs3_load.out"] == 0.7
    assert nodes["xs3.xcomparator.sense_p"] == 0.7 and nodes["xs3.cmp_outp"] == 0.0


def test_swap_crosses_the_preamplifier_inputs_and_outputs():
    straight, crossed = start("pull_up", 95, swap=0), start("pull_up", 95, swap=1)
    zq_node, tap = straight["s3_zq"], zq.REFERENCE_FRACTIONS["ref_pu"] * VDDQ
    assert straight["xs3.xcalibration.pre_inp"] == zq_node and straight["xs3.xcalibration.pre_ref"] == tap
    assert crossed["xs3.xcalibration.pre_inp"] == tap and crossed["xs3.xcalibration.pre_ref"] == zq_node
    # a strong replica lifts pre_inp, which pulls cmp_ref down
    assert straight["xs3.cmp_ref"] < straight["xs3.cmp_inp"]
    assert crossed["xs3.cmp_ref"] > crossed["xs3.cmp_inp"]


def test_the_start_goes_into_the_deck_only_for_the_solvers_that_use_it(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt zq_calibration\n.ends\n")
    corner = {**CORNER, "netlist": str(tmp_path / "cells.spice")}
    levels = zq.port_levels("slew", 16)
    levels["swap"] = 1
    cells = {3: (levels, zq.seed_mismatch(zq.SEEDS[3]), 1)}
    first = zq.comparison_deck(corner, cells, "s3.txt", solver=0)
    last = zq.comparison_deck(corner, cells, "s3.txt", solver=len(zq.SOLVERS) - 1)
    nodesets = [line for line in first.splitlines() if line.startswith(".nodeset")]
    assert len(nodesets) == 1 and "v(s3_zq)=" in nodesets[0] and "latch)" not in nodesets[0]
    assert ".ic v(xs3.xcalibration.latch)=0.7 v(xs3.xcalibration.latch_b)=0" in first
    assert ".nodeset" not in last and ".tran 1p 310.000p 0 2.000p" in last


def seed_output(path, index, final, fall=zq.CLOCK_RISE + zq.CLOCK_EDGE + zq.CLOCK_HIGH):
    """A seed deck's wrdata file: its latch starts at 1 - final and ends at final."""
    write_comparison(path.with_suffix(".scratch"), [0] * index + [final], fall=fall)
    lines = path.with_suffix(".scratch").read_text().splitlines()
    header = lines[0].split()
    keep = [0] + [header.index(key) for key in (f"v(s{index}_cmp)", f"v(xs{index}.cmp_outp)", f"v(xs{index}.cmp_outn)")]
    path.write_text("\n".join(" ".join(line.split()[column] for column in keep) for line in lines) + "\n")


def fake_runs(monkeypatch, finals, failed_sessions=(), deck_failures=0, garbled=()):
    """spice.run that fails the sessions named and the first seed decks asked for, and otherwise writes
    each seed's output deciding finals[index]; a seed in garbled ends at mid-level."""
    calls = []

    def run(deck, folder, name, outputs):
        calls.append((name, deck))
        decks = [call for call, _ in calls if not call.startswith("session")]
        if name in failed_sessions:
            raise zq.spice.SimulationError("timestep too small")
        if not name.startswith("session") and len(decks) <= deck_failures:
            raise zq.spice.SimulationError("timestep too small")
        for output in outputs:
            index = int(output[1:-4])
            seed_output(folder / output, index, finals[index])
            if index in garbled:
                lines = (folder / output).read_text().splitlines()
                fields = lines[-1].split()
                fields[1] = f"{0.5 * CORNER['vdd']:.9e}"
                lines[-1] = " ".join(fields)
                (folder / output).write_text("\n".join(lines) + "\n")

    monkeypatch.setattr(zq.spice, "run", run)
    monkeypatch.setattr(zq, "cell_includes", lambda corner: [])
    return calls


def comparator_of(tmp_path, indices):
    return zq.Comparator(CORNER, tmp_path, {index: zq.seed_mismatch(zq.SEEDS[index]) for index in indices})


def test_session_deck_sources_each_seed_deck_in_turn():
    lines = zq.session_deck(["s1", "s4", "s6"]).splitlines()
    assert lines[0].startswith("zq comparison session")
    assert lines[1] == ".control" and lines[-2:] == [".endc", ".end"]
    assert [line for line in lines if line.startswith("source")] == ["source s1.sp", "source s4.sp", "source s6.sp"]
    assert lines.index("source s4.sp") == lines.index("source s1.sp") + 3
    assert lines[lines.index("source s1.sp") + 1:lines.index("source s4.sp")] == ["remcirc", "destroy all"]


def test_a_round_runs_in_two_sessions_and_reads_each_seed(tmp_path, monkeypatch):
    finals = {0: 1, 1: 0, 2: 0, 3: 1, 4: 1}
    calls = fake_runs(monkeypatch, finals)
    comparator = comparator_of(tmp_path, finals)
    requests = {index: ("pull_up", 40 + index, None, index % 2) for index in finals}
    assert comparator.run(requests, {index: 1 - final for index, final in finals.items()}) == finals
    sessions = dict(calls)
    assert sorted(sessions) == ["session0", "session1"]
    assert "source s0.sp\nremcirc\ndestroy all\nsource s2.sp" in sessions["session0"]
    assert "source s4.sp" in sessions["session0"]
    assert "source s1.sp" in sessions["session1"] and "source s3.sp" in sessions["session1"]
    assert "s0.sp" not in sessions["session1"]
    assert comparator.sessions == 2 and comparator.decks == 5 and comparator.failed_sessions == 0
    # each seed's deck is the one it would run alone, with the first solver
    for index, (replica, code, zpu_units, swap) in requests.items():
        levels = zq.port_levels(replica, code, zpu_units)
        levels["swap"] = swap
        alone = zq.comparison_deck(CORNER, {index: (levels, comparator.mismatches[index], 1 - finals[index])},
                                   f"s{index}.txt", zq.CLOCK_HIGH, 0)
        assert (tmp_path / "round001" / f"s{index}.sp").read_text() == alone
    assert not list((tmp_path / "round001").glob("s*.txt"))


def test_a_failed_session_runs_again_a_deck_a_seed(tmp_path, monkeypatch):
    finals = {0: 1, 1: 0, 2: 1}
    calls = fake_runs(monkeypatch, finals, failed_sessions=("session0",))
    comparator = comparator_of(tmp_path, finals)
    requests = {index: ("slew", 16, None, 1) for index in finals}
    assert comparator.run(requests, {index: 1 - final for index, final in finals.items()}) == finals
    names = [name for name, _ in calls]
    assert names.count("session0") == 1 and names.count("session1") == 1
    assert sorted(name for name in names if not name.startswith("session")) == ["s0", "s2"]
    assert comparator.failed_sessions == 1 and comparator.fallbacks == 0 and comparator.decks == 5


def test_a_deck_that_fails_is_rerun_with_the_next_solver(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, {2: 1}, failed_sessions=("session0",), deck_failures=1)
    comparator = comparator_of(tmp_path, [2])
    assert comparator.run({2: ("pull_up", 48, None, 0)}) == {2: 1}
    decks = [deck for name, deck in calls if name == "s2"]
    assert comparator.fallbacks == 1 and len(decks) == 2
    assert ".nodeset" in decks[0] and "0 3.000p" in decks[0] and "0 2.000p" in decks[1]


def test_a_deck_that_no_solver_runs_fails(tmp_path, monkeypatch):
    fake_runs(monkeypatch, {0: 1}, failed_sessions=("session0",), deck_failures=len(zq.SOLVERS))
    comparator = comparator_of(tmp_path, [0])
    with pytest.raises(zq.spice.SimulationError):
        comparator.run({0: ("slew", 16, None, 1)})


def test_a_seed_left_at_mid_level_in_a_session_fails(tmp_path, monkeypatch):
    fake_runs(monkeypatch, {0: 1, 1: 1}, garbled=(1,))
    comparator = comparator_of(tmp_path, [0, 1])
    with pytest.raises(zq.MeasurementError, match="neither"):
        comparator.run({0: ("slew", 16, None, 1), 1: ("slew", 16, None, 1)})


SMALL_DECK = """small deck {index}
V1 a 0 pwl(0 0 10p {level})
R1 a b 1k
C1 b 0 {farads}
.tran 1p 100p
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata s{index}.txt v(b)
.endc
.end
"""


def test_a_session_writes_what_each_deck_writes_alone(tmp_path):
    decks = {0: SMALL_DECK.format(index=0, level=0.7, farads="20f"), 1: SMALL_DECK.format(index=1, level=0.5, farads="50f")}
    for index, text in decks.items():
        zq.spice.run(text, tmp_path / "alone", f"s{index}", [f"s{index}.txt"])
        (tmp_path / "together" / f"s{index}.sp").parent.mkdir(exist_ok=True)
        (tmp_path / "together" / f"s{index}.sp").write_text(text)
    zq.spice.run(zq.session_deck(["s0", "s1"]), tmp_path / "together", "session0", ["s0.txt", "s1.txt"])
    for index in decks:
        alone = (tmp_path / "alone" / f"s{index}.txt").read_text()
        assert (tmp_path / "together" / f"s{index}.txt").read_text() == alone
    # a 10 ps ramp to 0.7 V through 1k and 20 fF, 20 ps later
    tau, ramp = 20e-12, 10e-12
    expected = 0.7 * (1 - tau / ramp * (np.exp(ramp / tau) - 1) * np.exp(-30e-12 / tau))
    columns = np.loadtxt(tmp_path / "together" / "s0.txt", skiprows=1)
    assert np.interp(30e-12, columns[:, 0], columns[:, 1]) == pytest.approx(expected, rel=0.01)


def test_a_session_with_a_broken_deck_fails(tmp_path):
    (tmp_path / "s0.sp").write_text(SMALL_DECK.format(index=0, level=0.7, farads="20f"))
    (tmp_path / "s1.sp").write_text(SMALL_DECK.format(index=1, level=0.7, farads="20f").replace("R1 a b 1k",
                                                                                              "X1 a b nothing"))
    with pytest.raises(zq.spice.SimulationError):
        zq.spice.run(zq.session_deck(["s0", "s1"]), tmp_path, "session0", ["s0.txt", "s1.txt"])


# the driver's NRZ leg codes

def zq_result(zpu_units, zpd_units, slew_units=16):
    return training.ZqResult(zpu_units=zpu_units, ztt=96, zpd_units=zpd_units, slew_units=slew_units,
                             comparisons=0, boundaries={})


def test_seed_codes_split_each_leg_over_the_main_groups():
    zpd, zpu, setting = zq.seed_codes(zq_result(24, 25))
    assert (zpd, zpu) == (0b0000_0001_1000_1101, 0b0000_0001_1000_1100)
    assert ternary.leg_units(zpd) == {"main_a": 13, "main_b": 12, "post_a": 0, "post_b": 0}
    assert setting == training.slew_setting(16)


@pytest.mark.parametrize("zpu_units, zpd_units", [(47, 24), (24, 47)])
def test_seed_codes_refuse_a_leg_that_the_main_groups_cannot_hold(zpu_units, zpd_units):
    with pytest.raises(ValueError):
        zq.seed_codes(zq_result(zpu_units, zpd_units))


def test_sweep_decks_drive_every_group_from_one_data_node():
    corner = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice"}
    codes = [zq.seed_codes(zq_result(24, 25)), zq.seed_codes(zq_result(46, 0))]
    impedance = zq.impedance_deck(corner, codes, [96])
    edges = zq.edge_deck(corner, codes, "edges.txt")
    assert ("Xdriver0 static_q static_q static_q static_q vdd 0 vdd vdd 0 0 0 vdd vdd 0 0 0 0 0 0 0 "
            "0 0 vdd vdd 0 0 0 vdd vdd 0 0 0 0 0 0 0 vdd 0 driver_pad0 vddq vdd 0 driver") in impedance
    assert ("Xdriver1 data1 data1 data1 data1 " + "0 " * 16 + "vdd " * 10 + "0 " * 6
            + "vdd 0 pad1 vddq vdd 0 driver") in edges


def test_impedance_sweeps_shunt_each_node_with_1_gohm_and_the_edges_with_10():
    corner = {"corner": "ff", "header": "header.spice", "netlist": "cells.spice"}
    codes = [zq.seed_codes(zq_result(19, 20))]
    assert ".option itl1=2000 rshunt=1e9" in zq.impedance_deck(corner, codes, [79])
    assert ".option itl1=2000 rshunt=1e10" in zq.edge_deck(corner, codes, "edges.txt")


# the forced reads alone

def short_bench(tmp_path, monkeypatch, inverted):
    tables = toy_tables()
    results = {index: training.zq_calibrate(training.table_compare(tables, 0.002 * (index - 3)))
               for index in range(len(zq.SEEDS))}
    monkeypatch.setattr(zq.spice, "corner_environment", lambda: {**CORNER, "dir": str(tmp_path)})
    monkeypatch.setattr(zq, "lockstep_calibrate", lambda comparator, indices: dict(results))
    monkeypatch.setattr(zq, "replica_tables", lambda corner, folder, copies=None: tables)
    monkeypatch.setattr(zq, "Comparator", lambda corner, folder, mismatches: ScriptedComparator(tables, 0.0, inverted))

    def no_driver_decks(jobs, timeout=None):
        raise AssertionError("the forced reads ran a driver or termination deck")

    monkeypatch.setattr(zq.spice, "run_parallel", no_driver_decks)


def test_forced_reads_alone_print_their_count_and_run_no_driver_deck(tmp_path, monkeypatch, capsys):
    short_bench(tmp_path, monkeypatch, inverted=False)
    assert zq.main(["--forced-reads"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "forced_reads = 0" in lines
    assert not [line for line in lines if line.startswith(("rpd_", "rpu_", "rtt_", "rise_", "fall_"))]


def test_forced_reads_alone_count_every_read_of_a_crossed_comparator(tmp_path, monkeypatch, capsys):
    short_bench(tmp_path, monkeypatch, inverted=True)
    assert zq.main(["--forced-reads"]) == 0
    assert f"forced_reads = {len(zq.SEEDS) * 4 * 2 * 2}" in capsys.readouterr().out.splitlines()


def test_impedance_figures_name_each_leg_low_then_high(capsys):
    zq.print_impedances((37.4, 40.6), (58.6, 61.6), (58.5, 61.2))
    assert capsys.readouterr().out.split("\n")[:6] == [
        "rpd_min_ohm = 37.400", "rpd_max_ohm = 40.600", "rpu_min_ohm = 58.600", "rpu_max_ohm = 61.600",
        "rtt_min_ohm = 58.500", "rtt_max_ohm = 61.200"]
