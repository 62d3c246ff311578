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


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_corners_fail_unless_named(monkeypatch, tmp_path, capsys, corner):
    signoff_corner(monkeypatch, tmp_path, corner)
    monkeypatch.delenv(pam3lane.CORNERS_VARIABLE, raising=False)
    monkeypatch.setattr(pam3lane, "characterise_pam3", lambda *args: pytest.fail("characterised"))
    assert pam3lane.main() == 1
    assert f"not run at {corner}" in capsys.readouterr().err


@pytest.mark.parametrize("corner, named", [("tt", None), ("ss", "tt,ss,ff"), ("ff", "ff")])
def test_named_corner_runs(monkeypatch, tmp_path, corner, named):
    signoff_corner(monkeypatch, tmp_path, corner)
    if named is None:
        monkeypatch.delenv(pam3lane.CORNERS_VARIABLE, raising=False)
    else:
        monkeypatch.setenv(pam3lane.CORNERS_VARIABLE, named)

    class Reached(Exception):
        pass

    def characterised(*args):
        raise Reached

    monkeypatch.setattr(pam3lane, "characterise_pam3", characterised)
    with pytest.raises(Reached):
        pam3lane.main()


def test_empty_corner_list_runs_nowhere(monkeypatch, tmp_path, capsys):
    signoff_corner(monkeypatch, tmp_path, "tt")
    monkeypatch.setenv(pam3lane.CORNERS_VARIABLE, "")
    monkeypatch.setattr(pam3lane, "characterise_pam3", lambda *args: pytest.fail("characterised"))
    assert pam3lane.main() == 1
    assert "not run at tt" in capsys.readouterr().err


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
