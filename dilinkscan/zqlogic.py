"""The zqlogic bench: dq_logic's own ZQ step in Icarus against the nominal ZQ cell on transistors.

The cell's code, select and swap pins are driven bit for bit from dq_logic's ports, as the chip
wires them (WIRING), and every rising edge of zq_clk runs one comparison deck of the zq cell with
those levels; its latched zq_cmp goes back to dq_logic. When the step is over, the driver and the
termination run their impedance sweeps with the codes on dq_logic's zpd, zpu, ztt and slew pins.
"""

import json
import os
import shutil
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Timer

from dilinkscan import logicbench, logictrain, spice, training, zq
from dilinkscan.logictrain import LogicError

# The chip's wiring: each code, select and swap pin of the zq cell and the bit of dq_logic's port
# that drives it. zq_clk drives the cell's clk, and the cell's zq_cmp drives dq_logic's zq_cmp.
WIRING = {
    **{f"rpu{bit}": ("zq_rpu", bit) for bit in range(8)}, "rpu_half": ("zq_rpu_half", 0),
    **{f"rtt{bit}": ("zq_rtt", bit) for bit in range(8)},
    **{f"rpd{bit}": ("zq_rpd", bit) for bit in range(8)}, "rpd_half": ("zq_rpd_half", 0),
    **{f"rsl{bit}": ("zq_rsl", bit) for bit in range(5)},
    **{f"zpu{bit}": ("zq_zpu", bit) for bit in range(8)},
    "sel0": ("zq_sel", 0), "sel1": ("zq_sel", 1), "swap": ("zq_swap", 0),
}

# dq_logic's clocks in ps; rx_clk starts at its own phase, as the WCK side does after power-up
WORD_PS = 1000
SER_PS = 500
RX_PHASE_PS = 137
RESET_CLOCKS = 40
# STATUS is read every POLL word clocks, at most POLLS times: far more than the enable step and 80
# comparisons of ZQ_SETTLE + 15 word clocks each at the reset values take
POLL = 64
POLLS = 400
# the leg codes follow new units a few clocks later
LEG_CLOCKS = 16
FAILED_STATE = logictrain.FAILED_STATE


class BenchError(RuntimeError):
    pass


# pins

def pin_levels(values, wiring=WIRING):
    """0 or 1 on each cell pin from dq_logic's port values {port: int}; a port missing fails."""
    levels = {}
    for pin, (port, bit) in wiring.items():
        if port not in values:
            raise BenchError(f"no value of dq_logic's {port} for the cell's {pin}")
        levels[pin] = (int(values[port]) >> bit) & 1
    if set(levels) != set(zq.CELL_PORTS[1:]):
        raise BenchError(f"the wiring leaves {sorted(set(zq.CELL_PORTS[1:]) - set(levels))} of the cell undriven")
    return levels


def copy_units(levels):
    """Units of the cell's pull-up copy on its zpu pins, which weigh 1, 2 and 4 and then 8 each."""
    weights = zq.port_weights("pull_up")
    return sum(weights[f"rpu{bit}"] for bit, port in enumerate(zq.COPY_PORTS) if levels[port])


def search_code(levels, replica):
    """The replica's search code as the cell's pins carry it: half units for the driver replicas."""
    weights = zq.port_weights(replica)
    total = sum(weight for port, weight in weights.items() if levels[port])
    return round(2 * total) if replica in ("pull_up", "pull_down") else int(total)


def port_values(dut, ports):
    """{port: int} read from the simulator; a bit that is X or Z fails."""
    values = {}
    for port in ports:
        text = str(getattr(dut, port).value)
        if any(character not in "01" for character in text):
            raise BenchError(f"dq_logic's {port} reads {text}")
        values[port] = int(text, 2)
    return values


# the cocotb side

def nominal_mismatch():
    return {name: 0.0 for name in zq.mismatch_parameters()}


class CellAnswer:
    """The zq cell on transistors, answering each rising edge of zq_clk on dq_logic's zq_cmp."""

    def __init__(self, dut, corner, folder):
        self.dut = dut
        self.comparator = zq.Comparator(corner, folder, {0: nominal_mismatch()})
        self.ports = sorted({port for port, _ in WIRING.values()})
        self.comparisons = []
        self.problem = None

    def pins(self):
        return pin_levels(port_values(self.dut, self.ports))

    def decide(self, levels):
        replica = training.ZQ_REPLICAS[levels["sel0"] + 2 * levels["sel1"]]
        decision = self.comparator.run_levels({0: levels})[0]
        self.comparisons.append({"replica": replica, "code": search_code(levels, replica),
                                 "copy_units": copy_units(levels), "swap": levels["swap"], "strong": decision})
        return decision

    async def serve(self):
        try:
            await logictrain.answer_zq_clock(self.dut, self.pins, self.decide)
        except Exception as error:
            self.problem = error
            raise


@cocotb.test()
async def zq_step(dut):
    """dq_logic from reset through its ZQ step on the transistor cell; the result goes to ZQLOGIC_RESULT."""
    corner = spice.corner_environment()
    answer = CellAnswer(dut, corner, Path(os.environ["ZQLOGIC_FOLDER"]) / "comparisons")
    for name in ("rst_n", "tx_word", "rx_data", "rx_lower", "zq_cmp", "psel", "penable", "pwrite", "paddr",
                 "pwdata", "dbi_data_in", "dbi_dq_in"):
        getattr(dut, name).value = 0
    dut.dbi_n_in.value = 1
    Clock(dut.clk_word, WORD_PS, unit="ps").start()
    Clock(dut.clk_ser, SER_PS, unit="ps").start()
    await Timer(RX_PHASE_PS, unit="ps")
    Clock(dut.rx_clk, SER_PS, unit="ps").start()
    await ClockCycles(dut.clk_word, RESET_CLOCKS)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk_word, 20)
    cocotb.start_soon(answer.serve())

    # Every register at its reset value but the lock step's time-out, so that training stops
    # with lock_timeout as soon as the ZQ step is over
    await logictrain.apb_write(dut, logictrain.TIMEOUT["lock"], 0)
    await logictrain.apb_write(dut, logictrain.CTRL, logictrain.START)
    status = 0
    for _ in range(POLLS):
        await ClockCycles(dut.clk_word, POLL)
        if answer.problem:
            raise BenchError(f"the cell stopped: {answer.problem!r}")
        status = await logictrain.apb_read(dut, logictrain.STATUS)
        if status & 0xF == FAILED_STATE:
            break
    else:
        raise BenchError(f"training not FAILED after {POLLS * POLL} word clocks (state {status & 0xF})")
    await ClockCycles(dut.clk_word, LEG_CLOCKS)
    status = await logictrain.apb_read(dut, logictrain.STATUS)
    units = await logictrain.apb_read(dut, logictrain.ZQ_UNITS)
    applied = await logictrain.apb_read(dut, logictrain.ZQ_APPLIED)
    pins = port_values(dut, ("zpd", "zpu", "ztt", "slew"))
    result = {
        "cause": training.CAUSES.get(status >> 8 & 0xF, str(status >> 8 & 0xF)),
        "found": [replica for k, replica in enumerate(training.ZQ_REPLICAS) if status >> (20 + k) & 1],
        "units": {"pull_up": units & 63, "pull_down": units >> 8 & 63, "termination": units >> 16 & 255,
                  "slew": units >> 24 & 31},
        "applied": applied,
        "pins": pins,
        "comparisons": answer.comparisons,
        "decks": answer.comparator.decks,
        "fallbacks": answer.comparator.fallbacks,
    }
    Path(os.environ["ZQLOGIC_RESULT"]).write_text(json.dumps(result) + "\n")


# the bench

def read_result(path):
    """The ZQ step's result; a missing or incomplete file, or a step that did not find every replica, fails."""
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"no ZQ step result in {path} ({error})") from None
    missing = [key for key in ("cause", "found", "units", "pins", "comparisons") if key not in result]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    if result["found"] != list(training.ZQ_REPLICAS) or result["cause"] != "lock_timeout":
        raise BenchError(f"the ZQ step found {result['found']} and training ended with {result['cause']}")
    if sorted(result["pins"]) != ["slew", "zpd", "zpu", "ztt"]:
        raise BenchError(f"{path}: pins {sorted(result['pins'])}")
    return result


def copy_range(comparisons):
    """Smallest and largest units of the pull-up copy over the pull-down step's comparisons."""
    copies = [entry["copy_units"] for entry in comparisons if entry["replica"] == "pull_down"]
    if not copies:
        raise BenchError("no pull-down comparison")
    return min(copies), max(copies)


def main(argv=None):
    corner = spice.corner_environment()
    folder = Path(corner["dir"]).resolve()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"zqlogic bench failed: {tool} is not on PATH", file=sys.stderr)
            return 1
    result_path = folder / "zq_step.json"
    result_path.unlink(missing_ok=True)
    try:
        icarus = logicbench.build_icarus(folder / "icarus")
        passed, message = logictrain.run(icarus, "dilinkscan.zqlogic", "zq_step", folder / "run",
                                         env={"ZQLOGIC_RESULT": str(result_path), "ZQLOGIC_FOLDER": str(folder)},
                                         simulator="icarus", toplevel="dq_logic", progress=True)["zq_step"]
        if not passed:
            raise BenchError(f"the ZQ step did not end: {message}; see {folder / 'run' / 'run.log'}")
        result = read_result(result_path)
        pins = result["pins"]
        copies = copy_range(result["comparisons"])
        driver_codes = [(pins["zpd"], pins["zpu"], pins["slew"])]
        spice.run(zq.impedance_deck(corner, driver_codes, [pins["ztt"]]), folder / "impedance", "impedance",
                  ["pull_down.txt", "pull_up.txt", "termination.txt"])
        found = zq.impedances(folder / "impedance", corner["vddq"], 1, 1)
    except (BenchError, LogicError, spice.SimulationError, zq.MeasurementError, ValueError) as error:
        print(f"zqlogic bench failed: {error}", file=sys.stderr)
        return 1

    units = result["units"]
    rpd, rpu, rtt = (zq.worst(found[leg]) for leg in ("pull_down", "pull_up", "termination"))
    print(f"# dq_logic's ZQ step: {len(result['comparisons'])} comparisons in {result['decks']} decks; units "
          f"pull-up {units['pull_up']}, termination {units['termination']}, pull-down {units['pull_down']}, "
          f"slew {units['slew']}; the cell's copy carried {copies[0]} to {copies[1]} units in the pull-down "
          f"search; pins zpd {pins['zpd']:#06x}, zpu {pins['zpu']:#06x}, ztt {pins['ztt']}, slew {pins['slew']}")
    print(f"zpu_units = {units['pull_up']}")
    print(f"zpd_units = {units['pull_down']}")
    print(f"ztt_code = {units['termination']}")
    print(f"copy_units_min = {copies[0]}")
    print(f"copy_units_max = {copies[1]}")
    print(f"comparisons = {len(result['comparisons'])}")
    zq.print_impedances(rpd, rpu, rtt)
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
