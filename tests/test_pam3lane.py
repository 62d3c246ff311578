from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from dilinkscan import lane, pam3lane, ternary, training
from dilinkscan.characterise import Characterisation
from dilinkscan.plant import Pam3Plant


def signoff_corner(monkeypatch, tmp_path, corner):
    for name, value in dict(CORNER=corner, PROCESS=corner, VDD="0.7", TEMP="25", VDDQ="0.7", RSCALE="1",
                            CSCALE="1", WIRE="1", HEADER="h", NETLIST="n", DIR=str(tmp_path)).items():
        monkeypatch.setenv("SIGNOFF_" + name, value)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_every_corner_runs(monkeypatch, tmp_path, corner):
    signoff_corner(monkeypatch, tmp_path, corner)
    reached = []

    class Reached(Exception):
        pass

    def characterised(corner, folder, mismatch, weight, share):
        reached.append((corner["corner"], folder, weight, share))
        raise Reached

    monkeypatch.setattr(pam3lane, "characterise_pam3", characterised)
    with pytest.raises(Reached):
        pam3lane.main()
    assert reached == [(corner, tmp_path / "characterisation", pam3lane.FFE_WEIGHT, pam3lane.MID_SHARE[corner])]


def test_characterisation_runs_no_nrz_edge_deck(monkeypatch, tmp_path):
    record = pam3_fixture()
    bare = replace(record, victim=None, aggressors=None, pam3=None, extra={"cpu_seconds": {"slicers": 5.0}})
    asked, ran = [], []

    def characterised(corner, folder, mismatch, tables, nrz_edges=True):
        asked.append((folder, tables, nrz_edges))
        return bare

    def run(deck, folder, name, outputs=(), timeout=3600):
        ran.append((name, timeout))
        pam3lane.spice.CPU_SECONDS[str(folder / name)] = 7.0

    monkeypatch.setattr(pam3lane.zq, "replica_tables", lambda corner, folder: record.zq)
    monkeypatch.setattr(pam3lane.characterise, "characterise", characterised)
    monkeypatch.setattr(pam3lane, "edge_deck", lambda *args: "deck")
    monkeypatch.setattr(pam3lane.spice, "run", run)
    monkeypatch.setattr(pam3lane.waveform, "read_wrdata", lambda path: {})
    monkeypatch.setattr(pam3lane, "solve_edges", lambda *args: record.pam3)
    found = pam3lane.characterise_pam3({"corner": "ss"}, tmp_path, {}, pam3lane.FFE_WEIGHT, 32)
    assert asked == [(tmp_path / "nrz", record.zq, False)]
    assert ran == [("pam3_edges", pam3lane.DECK_TIMEOUT)]
    assert found.victim is None and found.aggressors is None and found.pam3 is record.pam3
    assert found.extra["cpu_seconds"] == {"slicers": 5.0, "pam3_edges": 7.0}


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_bench_trains_and_estimates_on_a_record_without_nrz_edges(monkeypatch, tmp_path, capsys, corner):
    from dilinkscan import pam3eye

    signoff_corner(monkeypatch, tmp_path, corner)
    record = replace(pam3_fixture(), victim=None, aggressors=None, corner=corner)
    record.extra["cpu_seconds"] = {"pam3_edges": 100.0}
    reference = pam3_reference(record)
    trained = SimpleNamespace(ready=True, cause=0, dly_code=reference.dly_code, thr_codes=reference.thr_codes,
                              tx_cycles=[])

    class Reached(Exception):
        pass

    def stop(*args):
        raise Reached

    estimate = pam3eye.estimate
    monkeypatch.setattr(pam3lane, "characterise_pam3", lambda *args: record)
    monkeypatch.setattr(pam3lane.logictrain, "train_pam3", lambda *args, **options: trained)
    monkeypatch.setattr(pam3eye, "estimate", lambda record, codes: estimate(record, codes, symbols=1 << 14))
    monkeypatch.setattr(pam3lane, "tx_symbols", stop)
    with pytest.raises(Reached):
        pam3lane.main()
    printed = capsys.readouterr().out
    assert "# ngspice CPU time of characterisation deck pam3_edges: 100 s" in printed
    assert "\ntraining_ready = 1" in printed and "as dq_logic does" in printed
    assert "\neye_width_ui = " in printed
    again = Characterisation.from_json(tmp_path / "characterisation.json")
    assert again.victim is None and again.corner == corner and again.pam3.weight == record.pam3.weight


def test_tx_symbols_from_streams():
    symbols = np.array([2, 1, 0, 2, 2, 0, 1, 1], dtype=np.int8)
    a, b = ternary.thermometer(symbols)
    a_post, b_post = ternary.post_streams(a, b, 1, 1)
    cycle = sum(int(np.packbits(stream, bitorder="little")[0]) << (8 * k)
                for k, stream in enumerate((a, b, a_post, b_post)))
    assert list(pam3lane.tx_symbols([cycle])) == list(symbols)
    # an uninverted post tap is refused
    wrong = sum(int(np.packbits(stream, bitorder="little")[0]) << (8 * k)
                for k, stream in enumerate((a, b, a, b)))
    with pytest.raises(ValueError):
        pam3lane.tx_symbols([wrong])
    with pytest.raises(ValueError):
        pam3lane.tx_symbols([])


def pam3_fixture(codes_up=0):
    """The synthetic PAM3 tt fixture, its DAC map raised by codes_up of its own steps."""
    record = Characterisation.from_json(Path(__file__).parent / "cases" / "pam3_plant_tt.json")
    step = float(np.mean(np.diff(record.dac_map)))
    return replace(record, dac_map=record.dac_map + codes_up * step)


def pam3_reference(record):
    return training.train(Pam3Plant(record), training.Settings(zq_bypass=False), pam3=True)


def test_dac_end_codes_known_answers(capsys):
    # e- open from 13 to 25 on the fixture's map, and 3 and 6 codes lower on a map raised by as many
    record = pam3_fixture()
    assert lane.dac_end_codes(record, pam3_reference(record), pam3=True) == 13
    assert "e- 13-25" in capsys.readouterr().out
    for up, expected in ((3, 10), (6, 7)):
        record = pam3_fixture(up)
        assert lane.dac_end_codes(record, pam3_reference(record), pam3=True) == expected


def test_dac_end_codes_says_when_the_logic_differs(capsys):
    record = pam3_fixture()
    found = pam3_reference(record)
    lane.dac_end_codes(record, found, pam3=True)
    assert "as dq_logic does" in capsys.readouterr().out
    other = SimpleNamespace(thr_codes=found.thr_codes[:3] + (found.thr_codes[3] - 1,), dly_code=found.dly_code)
    lane.dac_end_codes(record, other, pam3=True)
    assert "differs from dq_logic's codes" in capsys.readouterr().out


def test_dac_end_codes_fails_without_an_open_eye():
    record = pam3_fixture()
    shut = replace(record, dac_map=record.vddq + 0.2 + 0.001 * np.arange(64))
    with pytest.raises(ValueError):
        lane.dac_end_codes(shut, pam3_reference(record), pam3=True)


def test_decks_wait_as_long_as_the_bench():
    import tomllib
    config = tomllib.loads((Path(__file__).parent.parent / "signoff" / "dilinkscan.toml").read_text())
    bench = next(bench for bench in config["bench"] if bench["name"] == "pam3")
    assert pam3lane.DECK_TIMEOUT == bench["minutes"] * 60


# the eye plot

def eye_wave(levels):
    """A lane's waveform with flat references; the sampling edges come from a stubbed decisions()."""
    t = np.linspace(0, 36e-9, 3601)
    wave = {"time": t, "v(inp)": 0.45 + 0.05 * np.sin(t / 1e-10)}
    for name, level in zip(pam3lane.SLICERS, levels):
        wave[f"v(ref_{name})"] = np.full_like(t, level)
    return wave


def stub_record():
    return SimpleNamespace(vdd=0.7, corner="tt", sampling_delay=[2e-12, 4e-12, 10e-12, 14e-12],
                           offsets=np.array([0.001, -0.002, 0.003, -0.004]))


def plotted(monkeypatch, wave, record, count=600):
    timing = pam3lane.Timing()
    instants = timing.launch(0) + (np.arange(count) + 0.5) * pam3lane.UI
    phases = np.arange(count) % 2
    received = np.arange(count) % 3
    monkeypatch.setattr(pam3lane, "decisions", lambda wave, corner: (instants, phases, received.astype(np.int8)))
    monkeypatch.setattr(pam3lane, "main_cursor_delay", lambda record: 0.0)
    seen = {}
    monkeypatch.setattr(pam3lane.plots, "pam3_eye",
                        lambda t, v, at, symbols, thresholds, title, path: seen.update(
                            at=at, symbols=symbols, thresholds=thresholds, title=title))
    shown = pam3lane.eye_plot(wave, record, timing, "eye.png")
    return instants, seen, shown


def test_eye_plot_thresholds_and_instants_by_slicer(monkeypatch):
    wave = eye_wave([0.52, 0.43, 0.53, 0.44])
    instants, seen, shown = plotted(monkeypatch, wave, stub_record())
    assert list(seen["thresholds"]) == ["e+", "e−", "o+", "o−"]
    assert np.allclose(list(seen["thresholds"].values()), [0.521, 0.428, 0.533, 0.436])
    timing = pam3lane.Timing()
    first = int(np.argmax(instants > timing.launch(pam3lane.IDLE_SYMBOLS)))
    assert instants[first] > timing.launch(pam3lane.IDLE_SYMBOLS)
    # even edges move by the even slicers' mean delay (3 ps) and odd ones by the odd slicers' (12 ps)
    step = seen["at"][:2] - instants[first:first + 2]
    expected = [3e-12, 12e-12] if first % 2 == 0 else [12e-12, 3e-12]
    assert np.allclose(step, expected)
    # the idle symbols and the held tail are left out, and nothing else
    end = 36e-9 - pam3lane.TAIL_UI * pam3lane.UI
    assert shown == len(seen["symbols"]) == np.count_nonzero(
        (instants > timing.launch(pam3lane.IDLE_SYMBOLS)) & (instants + pam3lane.UI < end))
    assert shown < len(instants) - pam3lane.IDLE_SYMBOLS - pam3lane.TAIL_UI
    assert "at tt" in seen["title"] and f"{shown} symbols" in seen["title"]


def test_eye_plot_without_a_reference_fails(monkeypatch):
    wave = eye_wave([0.52, 0.43, 0.53, 0.44])
    del wave["v(ref_om)"]
    with pytest.raises(KeyError):
        plotted(monkeypatch, wave, stub_record())


def test_eye_plot_of_a_short_run_fails(monkeypatch):
    with pytest.raises(ValueError):
        plotted(monkeypatch, eye_wave([0.52, 0.43, 0.53, 0.44]), stub_record(), count=100)


def test_pam3_eye_png(tmp_path):
    from dilinkscan import plots

    t = np.linspace(0, 2e-9, 2001)
    plots.pam3_eye(t, np.sin(t / 1e-10), [0.5e-9, 0.6e-9, 0.7e-9], [0, 1, 2], {"e+": 0.5}, "eye", tmp_path / "e.png")
    assert (tmp_path / "e.png").read_bytes()[:4] == b"\x89PNG"
    for instants, symbols in (([0.5e-9], [0, 1]), ([0.5e-9], [3]), ([], [])):
        with pytest.raises(ValueError):
            plots.pam3_eye(t, np.sin(t / 1e-10), instants, symbols, {}, "eye", tmp_path / "f.png")


def test_pam3plot_needs_the_record_and_the_lane(tmp_path, capsys):
    from dilinkscan import pam3plot

    assert pam3plot.main([str(tmp_path), "--out", str(tmp_path / "eye.png")]) == 1
    assert "characterisation.json" in capsys.readouterr().err
    (tmp_path / "characterisation.json").write_text("{}")
    assert pam3plot.main([str(tmp_path), "--out", str(tmp_path / "eye.png")]) == 1
    assert "pam3.txt" in capsys.readouterr().err
    assert not (tmp_path / "eye.png").exists()
