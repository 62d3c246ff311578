import numpy as np
import pytest

from dilinkscan import pam3lane, ternary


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
