import json

import pytest

from dilinkscan import training, zq, zqlogic


def port_values(**changes):
    """dq_logic's ZQ ports, every bit low but those given."""
    values = {port: 0 for port, _ in zqlogic.WIRING.values()}
    values.update(changes)
    return values


# the wiring

def test_every_cell_pin_is_wired_once():
    assert sorted(zqlogic.WIRING) == sorted(zq.CELL_PORTS[1:])


def test_pins_follow_their_port_bits():
    levels = zqlogic.pin_levels(port_values(zq_rpd=0b0011_1000, zq_rpd_half=1, zq_sel=2, zq_swap=1))
    assert [levels[f"rpd{bit}"] for bit in range(8)] == [0, 0, 0, 1, 1, 1, 0, 0]
    assert levels["rpd_half"] == 1
    assert (levels["sel0"], levels["sel1"], levels["swap"]) == (0, 1, 1)
    assert not any(levels[f"rpu{bit}"] for bit in range(8))


def test_a_missing_port_or_an_undriven_pin_fails():
    values = port_values()
    del values["zq_swap"]
    with pytest.raises(zqlogic.BenchError, match="zq_swap"):
        zqlogic.pin_levels(values)
    wiring = dict(zqlogic.WIRING)
    del wiring["rpd_half"]
    with pytest.raises(zqlogic.BenchError, match="rpd_half"):
        zqlogic.pin_levels(port_values(), wiring)


# the cell's coding

@pytest.mark.parametrize("code, units", [(0b0011_1000, 24), (0x8C, 20), (0xFF, 47), (0b0000_0111, 7), (0, 0)])
def test_copy_units_weigh_the_bits_as_the_cell_does(code, units):
    wiring = {pin: wire for pin, wire in zqlogic.WIRING.items() if not pin.startswith("zpu")}
    wiring.update({f"zpu{bit}": ("copy", bit) for bit in range(8)})
    levels = zqlogic.pin_levels(port_values(copy=code), wiring)
    assert zqlogic.copy_units(levels) == units


def test_search_codes_count_half_units_on_the_driver_replicas():
    levels = zqlogic.pin_levels(port_values(zq_rpu=training.driver_code(24), zq_rpu_half=1))
    assert zqlogic.search_code(levels, "pull_up") == 49
    levels = zqlogic.pin_levels(port_values(zq_rpd=training.driver_code(25)))
    assert zqlogic.search_code(levels, "pull_down") == 50
    levels = zqlogic.pin_levels(port_values(zq_rtt=96, zq_rsl=16))
    assert zqlogic.search_code(levels, "termination") == 96
    assert zqlogic.search_code(levels, "slew") == 16


class Signal:
    def __init__(self, text):
        self.value = text


def test_an_unknown_bit_on_a_port_fails():
    class Dut:
        zq_rpu = Signal("0011x000")
        zq_sel = Signal("10")

    assert zqlogic.port_values(Dut, ["zq_sel"]) == {"zq_sel": 2}
    with pytest.raises(zqlogic.BenchError, match="zq_rpu"):
        zqlogic.port_values(Dut, ["zq_rpu", "zq_sel"])


# the result

def comparisons(*copies):
    return ([{"replica": "pull_up", "code": 48, "copy_units": 0, "swap": 0, "strong": 1}]
            + [{"replica": "pull_down", "code": 50, "copy_units": units, "swap": 0, "strong": 0} for units in copies])


def test_copy_range_in_either_order():
    assert zqlogic.copy_range(comparisons(20, 24)) == (20, 24)
    assert zqlogic.copy_range(comparisons(24, 20)) == (20, 24)
    with pytest.raises(zqlogic.BenchError):
        zqlogic.copy_range(comparisons())


def write_result(path, **changes):
    result = {"cause": "lock_timeout", "found": list(training.ZQ_REPLICAS),
              "units": {"pull_up": 24, "pull_down": 25, "termination": 96, "slew": 16}, "applied": 0,
              "pins": {"zpd": 0x18C, "zpu": 0x18C, "ztt": 96, "slew": 1}, "comparisons": comparisons(24)}
    result.update(changes)
    path.write_text(json.dumps(result))


def test_result_read_back(tmp_path):
    write_result(tmp_path / "zq.json")
    assert zqlogic.read_result(tmp_path / "zq.json")["pins"]["zpd"] == 0x18C


def test_missing_garbled_or_unfinished_result_fails(tmp_path):
    with pytest.raises(zqlogic.BenchError, match="no ZQ step result"):
        zqlogic.read_result(tmp_path / "zq.json")
    (tmp_path / "zq.json").write_text('{"cause": "lock_')
    with pytest.raises(zqlogic.BenchError, match="no ZQ step result"):
        zqlogic.read_result(tmp_path / "zq.json")
    write_result(tmp_path / "zq.json", found=["pull_up", "termination"], cause="zq_no_code")
    with pytest.raises(zqlogic.BenchError, match="zq_no_code"):
        zqlogic.read_result(tmp_path / "zq.json")
    write_result(tmp_path / "zq.json", pins={"zpd": 0, "zpu": 0})
    with pytest.raises(zqlogic.BenchError, match="pins"):
        zqlogic.read_result(tmp_path / "zq.json")


def test_comparator_refuses_levels_that_miss_a_pin(tmp_path):
    comparator = zq.Comparator({}, tmp_path, {0: {}})
    levels = zq.request_levels(("pull_down", 50, 24, 1))
    assert levels["swap"] == 1 and levels["zpu3"] == 1
    del levels["zpu3"]
    with pytest.raises(zq.MeasurementError, match="pin levels"):
        comparator.run_levels({0: levels})
    with pytest.raises(zq.MeasurementError, match="pin levels"):
        comparator.run_levels({0: dict(zq.request_levels(("pull_up", 1, None, 0)), sel0=2)})
