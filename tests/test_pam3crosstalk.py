from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from dilinkscan import pam3crosstalk
from dilinkscan.characterise import Characterisation

CASES = Path(__file__).parent / "cases"


def section_with(rises):
    """The tt fixture's section with these half-swing rises, each fall its mirror."""
    section = Characterisation.from_json(CASES / "pam3_plant_tt.json").pam3
    return replace(section, neighbour_rise=[np.asarray(r, dtype=float) for r in rises],
                   neighbour_fall=[-np.asarray(r, dtype=float) for r in rises])


def bump(section, at, height):
    edge = np.zeros(section.length)
    edge[at] = height
    return edge


def test_a_bump_counts_once_on_each_side_of_its_pulse():
    base = Characterisation.from_json(CASES / "pam3_plant_tt.json").pam3
    spu = base.spu
    at = 6 * spu + 5
    section = section_with([bump(base, at, 0.002), bump(base, at, -0.004)])
    # the pulse holds the bump and its negative a UI later, both at the bump's phase
    assert pam3crosstalk.peak_distortion(section, at) == pytest.approx([0.004, 0.008])
    assert pam3crosstalk.peak_distortion(section, at - 3 * spu) == pytest.approx([0.004, 0.008])
    assert pam3crosstalk.peak_distortion(section, at + 1) == pytest.approx([0.0, 0.0])


def test_a_step_gives_its_height_at_every_phase():
    base = Characterisation.from_json(CASES / "pam3_plant_tt.json").pam3
    step = np.where(np.arange(base.length) >= 5 * base.spu, 0.003, 0.0)
    found = pam3crosstalk.peak_distortion(section_with([step, 2 * step]), 2)
    assert found == pytest.approx([0.003, 0.006])


@pytest.mark.parametrize("samples", [7, -7])
def test_shift_moves_only_the_neighbours(samples):
    base = Characterisation.from_json(CASES / "pam3_plant_tt.json").pam3
    at = 6 * base.spu
    rise = bump(base, at, 0.002) + np.where(np.arange(base.length) >= at + 3, 0.001, 0.0)
    section = section_with([rise, rise])
    moved = pam3crosstalk.shifted(section, samples)
    assert int(np.argmax(moved.neighbour_rise[0])) == at + samples
    assert int(np.argmin(moved.neighbour_fall[1])) == at + samples
    assert moved.neighbour_rise[0][-1] == pytest.approx(0.001)
    assert all(np.array_equal(moved.edges[key], section.edges[key]) for key in section.edges)
    assert pam3crosstalk.peak_distortion(moved, at + samples) == pytest.approx(
        pam3crosstalk.peak_distortion(section, at))


def test_bad_moves_and_samples_fail():
    base = Characterisation.from_json(CASES / "pam3_plant_tt.json").pam3
    section = section_with([bump(base, 3, 0.002), bump(base, 40, 0.002)])
    with pytest.raises(ValueError):
        pam3crosstalk.shifted(section, -5)
    with pytest.raises(ValueError):
        pam3crosstalk.shifted(section, base.length)
    with pytest.raises(ValueError):
        pam3crosstalk.peak_distortion(section, -1)
    with pytest.raises(ValueError):
        pam3crosstalk.peak_distortion(None, 10)
