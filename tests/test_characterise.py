import numpy as np
import pytest

from dilinkscan import characterise
from dilinkscan.characterise import PERIOD, SLICER_NODES, UI

VDD = 0.7
CORNER = {"vdd": VDD, "vddq": VDD}


def dac_log(values):
    return "\n".join(f"dac_map {code} {value:.6f} 6.3e-06" for code, value in enumerate(values)) + "\n"


def test_dac_map_reads_every_code():
    values = 0.325 + 0.005 * np.arange(64)
    assert np.allclose(characterise.parse_dac_map("noise\n" + dac_log(values)), values)


@pytest.mark.parametrize("damage", ["drop", "repeat", "garble", "fall", "false point"])
def test_dac_map_rejects_damage(damage):
    lines = dac_log(0.325 + 0.005 * np.arange(64)).splitlines()
    if damage == "drop":
        del lines[17]
    elif damage == "repeat":
        lines.append(lines[3])
    elif damage == "garble":
        lines[40] = "dac_map 40 0.52x 6.3e-06"
    elif damage == "fall":
        lines[40] = "dac_map 40 0.1 6.3e-06"
    else:
        lines[31] = "dac_map 31 0.4848 7.1e+06"
    with pytest.raises(ValueError):
        characterise.parse_dac_map("\n".join(lines))


def test_trip_point_interpolates():
    values = np.linspace(0.40, 0.60, 21)
    decisions = (values > 0.455).astype(int)
    assert characterise.trip_point(values, decisions) == pytest.approx(0.455)


def test_trip_point_needs_one_rising_change():
    values = np.linspace(0.40, 0.60, 5)
    with pytest.raises(ValueError):
        characterise.trip_point(values, [1, 1, 0, 0, 0])
    with pytest.raises(ValueError):
        characterise.trip_point(values, [0, 1, 0, 1, 1])


def ideal_slicer_run(offsets, delays, clock_latency=25e-12, reference=0.49):
    """Waveforms of an ideal bench run: each slicer decides inp against ref + offset at clock + delay."""
    _, _, _, stop = characterise.slicer_schedule()
    t = np.arange(0.0, stop, 0.25e-12)
    points = characterise.input_points(0.7 * VDD)
    inp = np.interp(t, [p[0] for p in points], [p[1] for p in points])

    first = characterise.SETTLE_CYCLES * PERIOD + clock_latency
    phase_e = ((t - first) % PERIOD) < UI
    wave = {"time": t, "v(inp)": inp,
            "v(clk_e)": np.where(phase_e, VDD, 0.0), "v(clk_o)": np.where(phase_e, 0.0, VDD)}
    edges = {"clk_e": first + PERIOD * np.arange(int(stop / PERIOD) + 1)}
    edges["clk_o"] = edges["clk_e"] + UI
    for name, offset, delay in zip(SLICER_NODES, offsets, delays):
        clock = characterise.CLOCK_OF[name]
        out_p = np.zeros_like(t)
        out_n = np.zeros_like(t)
        for edge in edges[clock]:
            decision = np.interp(edge + delay, t, inp) > reference + offset
            window = (t >= edge + 10e-12) & (t < edge + UI - 5e-12)
            (out_p if decision else out_n)[window] = VDD
        wave[f"v({name}_p)"] = out_p
        wave[f"v({name}_n)"] = out_n
        wave[f"v(ref_{name})"] = np.full_like(t, reference)
    return wave


@pytest.mark.parametrize("latency", [22e-12, 37e-12])
def test_slicers_known_offsets_and_instants(latency):
    offsets = (0.026, -0.004, 0.011, -0.031)
    delays = (3e-12, 1e-12, 6e-12, 2e-12)
    results = characterise.analyse_slicers(ideal_slicer_run(offsets, delays, clock_latency=latency), CORNER)
    for name, offset, delay in zip(SLICER_NODES, offsets, delays):
        assert results[name]["offset"] == pytest.approx(offset, abs=1.2e-3)
        assert results[name]["sampling_delay"] == pytest.approx(delay, abs=1.5e-12)


def test_slicers_with_outputs_swapped_fail():
    wave = ideal_slicer_run((0.0, 0.0, 0.0, 0.0), (2e-12,) * 4)
    wave["v(ep_p)"], wave["v(ep_n)"] = wave["v(ep_n)"], wave["v(ep_p)"]
    with pytest.raises(ValueError):
        characterise.analyse_slicers(wave, CORNER)


def test_slicers_with_a_missing_trace_fail():
    wave = ideal_slicer_run((0.0, 0.0, 0.0, 0.0), (2e-12,) * 4)
    del wave["v(om_n)"]
    with pytest.raises(KeyError):
        characterise.analyse_slicers(wave, CORNER)
