"""dq_logic in Verilator, trained in closed loop around the plant."""

import json
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import asdict, dataclass, field
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer, with_timeout
from cocotb.utils import get_sim_time

from dilinkscan import ternary
from dilinkscan.characterise import Characterisation
from dilinkscan.plant import plant_for
from dilinkscan.prbs import byte_bits, is_prbs7
from dilinkscan.training import ZQ_REPLICAS

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCH_TOP = ROOT / "tests" / "logic" / "dq_bench.sv"

# Bench timing in ps. The stream bytes that tx_data takes at a clk_ser edge leave the mux trees
# TX_LATENCY later, which is long enough that the plant always holds the line bits that the next
# block of received words needs. WORD_LATENCY runs from a word's last sample to its rx_clk edge
# and must exceed two clk_word cycles, so that a code change reaches every word it affects
# before the bench plays it.
BLOCK = 32
SLOTS = BLOCK + 4
HISTORY = 2 * BLOCK + 8
# a schedule slot: a count and three deliveries of a 10-bit time and two bytes
SLOT_BITS = 80
FIRST_EDGE = 500
CYCLE = 1000
TX_LATENCY = (SLOTS + 2) * CYCLE
WORD_LATENCY = 2.5e-9
ORIGIN = FIRST_EDGE + TX_LATENCY
# The ZQ comparator's latch takes its new decision this long after zq_clk rises, late in the
# shortest high phase, so that a logic reading it early reads the previous decision.
ZQ_RESOLVE = 7500
ZQ_HIGH_MIN = 8000

# registers
CTRL, STATUS, ENABLES, SETTLE, DWELL, LOCK_DWELL, FINAL_LENGTH, ZQ_CODES = range(0, 0x20, 4)
TIMEOUT = {"enable": 0x20, "zq": 0x24, "lock": 0x28, "threshold": 0x2C, "delay": 0x30, "retrain": 0x34,
           "final": 0x38}
THR_CODES, DLY_CODE, THR_OVERRIDE, DLY_OVERRIDE, PRBS_CTRL, ERROR_COUNT, TRAIN_TIME = range(0x40, 0x5C, 4)
LOCK_RESULT, DELAY_RESULT = 0x5C, 0x60
POINTS = (0x64, 0x68, 0x6C, 0x70)
MAP = 0x80
ZQ_SETTLE, SLEW_LIMITS, ZQ_APPLIED, ZQ_UNITS, ZQ_BOUNDS_0, ZQ_BOUNDS_1 = range(0x100, 0x118, 4)
PAM3_CTRL, INVALID_PAIRS, PAM3_STATUS, ZQ_LEGS, FFE_APPLIED = 0x120, 0x124, 0x128, 0x12C, 0x130
FFE_TRAIN = 2
START, MANUAL, ZQ_BYPASS, SCAN_START = 1, 2, 4, 16
TX_USER, CHECK_ENABLE = 0x10, 0x20
READY_STATE, FAILED_STATE = 8, 9
# the margin scan's status is polled every SCAN_POLL word clocks, at most SCAN_POLLS times
SCAN_POLL = 256
SCAN_POLLS = 400
STEPS = ("enable", "zq", "lock", "threshold", "delay", "retrain", "final")
# The enable step reloads the transmit generator, which breaks the line's pattern once, within
# this many words of the start of training
RELOAD_WORDS = 200

# every output of dq_logic with its width
OUTPUTS = {"rx_word": 24, "tx_data": 32, "thr_code0": 6, "thr_code1": 6, "thr_code2": 6, "thr_code3": 6,
           "dly_code": 7, "dfe_mode": 2, "zpd": 16, "zpu": 16, "ztt": 8, "slew": 2, "zq_rpu": 8, "zq_rpu_half": 1,
           "zq_rtt": 8, "zq_rpd": 8, "zq_rpd_half": 1, "zq_zpu": 8, "zq_rsl": 5, "zq_sel": 2, "zq_swap": 1, "zq_clk": 1,
           "tx_en": 1, "rx_en": 1, "term_en": 1, "wck_en": 1, "ready": 1, "failed": 1, "prdata": 32, "pready": 1, "pslverr": 1, "dbi_dq_out": 8,
           "dbi_n_out": 1, "dbi_data_out": 8}
# far more word clocks than any training at the reset settle and dwell takes, and than one that
# trains the FFE weight and share as well
TRAINING_LIMIT = 400_000
FFE_TRAINING_LIMIT = 1_500_000


class LogicError(RuntimeError):
    """A build or a simulation of dq_logic failed."""


@dataclass
class Trained:
    ready: bool
    cause: int
    thr_codes: tuple
    dly_code: int
    training_bits: int
    tx_words: list = field(default_factory=list)
    line_slips: int = 0
    status: int = 0
    zpd: int | None = None
    zpu: int | None = None
    ztt: int | None = None
    slew: int | None = None
    pam3: bool = False
    weight: int | None = None
    share: int | None = None
    pair_phase: int | None = None
    zpd_leg: int | None = None
    zpu_leg: int | None = None
    line_invalid_pairs: int = 0
    tx_cycles: list = field(default_factory=list)
    ffe_train: bool = False
    applied_weight: int | None = None
    applied_share: int | None = None


def driver_units(code):
    """Units of an 8-bit driver code (a ZQ replica's), its bits weighing 1, 2, 4 and then 8 each."""
    return (code & 7) + 8 * bin(code >> 3).count("1")


def leg_units(code):
    """Units of a 16-bit leg code (zpd or zpu) over all four driver groups."""
    return sum(ternary.leg_units(code).values())


@dataclass
class Comparison:
    """One comparator clock as the ZQ cell saw it."""
    replica: str
    code: int
    zpu_units: int
    swap: int
    strong: bool


# the cocotb side

async def apb_write(dut, address, value):
    """One APB write to dq_logic (or to a top that passes its APB port through), on clk_word."""
    await RisingEdge(dut.clk_word)
    dut.psel.value, dut.pwrite.value, dut.penable.value = 1, 1, 0
    dut.paddr.value, dut.pwdata.value = address, value
    await RisingEdge(dut.clk_word)
    dut.penable.value = 1
    await RisingEdge(dut.clk_word)
    dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0


async def apb_read(dut, address):
    """One APB read, the data taken at the access phase's falling edge."""
    await RisingEdge(dut.clk_word)
    dut.psel.value, dut.pwrite.value, dut.penable.value = 1, 0, 0
    dut.paddr.value = address
    await RisingEdge(dut.clk_word)
    dut.penable.value = 1
    await FallingEdge(dut.clk_word)
    value = dut.prdata.value.to_unsigned()
    await RisingEdge(dut.clk_word)
    dut.psel.value, dut.penable.value = 0, 0
    return value


async def answer_zq_clock(dut, pins, decide):
    """The ZQ cell's latch on dq_logic's zq_clk, for ever: at each rising edge strong = decide(pins()),
    which goes out on zq_cmp ZQ_RESOLVE later; the high phase must last ZQ_HIGH_MIN and pins() must
    hold still through it, unless a reset cuts it short."""
    while True:
        await RisingEdge(dut.zq_clk)
        rose = get_sim_time("ps")
        held = pins()
        strong = decide(held)
        await Timer(ZQ_RESOLVE, "ps")
        dut.zq_cmp.value = int(strong)
        await FallingEdge(dut.zq_clk)
        # a reset may cut the high phase short
        if not dut.rst_n.value:
            continue
        if get_sim_time("ps") - rose < ZQ_HIGH_MIN:
            raise LogicError(f"zq_clk high for {get_sim_time('ps') - rose} ps")
        if pins() != held:
            raise LogicError("the ZQ codes moved while zq_clk was high")


class Harness:
    """Clocks come from dq_bench; the plant answers a block of clk_word cycles at a time."""

    def __init__(self, dut, characterisation, rx_phase=0.0, follow_ffe=False, **plant_options):
        self.dut = dut
        self.plant = plant_for(characterisation, word_latency=WORD_LATENCY + rx_phase, **plant_options)
        # With follow_ffe the plant's driver takes the weight and share that dq_logic applies;
        # without, it stays at the record's own setting, as every case did before FFE training
        self.follow_ffe = follow_ffe
        self.ffe = None
        self.origin = ORIGIN
        self.replacement = None
        self.consumed = 0
        self.codes = None
        self.pending = []
        self.ready = False
        self.failed = False
        self.cycle = 0
        self.tx_cycles = []
        self.keep_tx = False
        self.done = cocotb.triggers.Event()
        self.started_at = 0
        self.problem = None
        self.comparisons = []
        # called with the harness after each served block
        self.on_block = None

    @staticmethod
    def edge(cycle):
        return FIRST_EDGE + CYCLE * cycle

    def plant_time(self, ps):
        return (ps - self.origin) * 1e-12

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "tx_word", "zq_cmp", "dbi_data_in",
                     "dbi_dq_in"):
            getattr(dut, name).value = 0
        dut.dbi_n_in.value = 1
        if len(dut.snapshot) != 32 * HISTORY + 128 or len(dut.rx_schedule) != SLOT_BITS * SLOTS + 32:
            raise LogicError(f"dq_bench was built for another block than {BLOCK} cycles")

        # An earlier test may have run in this simulation, so the plant's line starts at the next cycle
        snapshot = dut.snapshot.value.to_unsigned()
        self.consumed = (snapshot >> 96) & 0xFFFF_FFFF
        self.origin = FIRST_EDGE + CYCLE // 2 * self.consumed + TX_LATENCY
        dut.rx_schedule.value = (snapshot & 0xFFFF_FFFF) + 2 << (SLOTS * SLOT_BITS)
        dut.zq_cmp.value = 0
        await RisingEdge(dut.clk_word)
        cocotb.start_soon(self._serve())
        cocotb.start_soon(self._comparator())
        await self._release()

    async def _release(self):
        for _ in range(40):
            await RisingEdge(self.dut.clk_word)
        self.dut.rst_n.value = 1
        for _ in range(20):
            await RisingEdge(self.dut.clk_word)

    async def restart(self, characterisation, rx_phase=0.0, **plant_options):
        """Reset dq_logic and go on with a fresh plant, whose line starts at the next tx cycle."""
        self.dut.rst_n.value = 0
        self.replacement = plant_for(characterisation, word_latency=WORD_LATENCY + rx_phase, **plant_options)
        while self.replacement is not None:
            await self.dut.wake.value_change
        await self._release()

    async def _serve(self):
        try:
            while True:
                await self.dut.wake.value_change
                self._service()
        except Exception as error:
            self.problem = error
            self.done.set()
            raise

    async def _comparator(self):
        """The ZQ cell's comparator on the plant's margin tables, latched from each zq_clk edge."""
        def decide(pins):
            strong = self.plant.zq_strong(*pins)
            self.comparisons.append(Comparison(*pins, strong))
            return strong

        try:
            await answer_zq_clock(self.dut, self._zq_pins, decide)
        except Exception as error:
            self.problem = error
            self.done.set()
            raise

    def _zq_pins(self):
        """(replica, search code, units of the cell's pull-up copy, swap) on the ZQ cell's pins; every other replica,
        and the copy outside the pull-down step, must be off."""
        dut = self.dut
        codes = {"pull_up": 2 * driver_units(dut.zq_rpu.value.to_unsigned()) + int(dut.zq_rpu_half.value),
                 "termination": dut.zq_rtt.value.to_unsigned(),
                 "pull_down": 2 * driver_units(dut.zq_rpd.value.to_unsigned()) + int(dut.zq_rpd_half.value),
                 "slew": dut.zq_rsl.value.to_unsigned()}
        replica = ZQ_REPLICAS[dut.zq_sel.value.to_unsigned()]
        # the copy's pins weigh their bits as the replicas' segments do
        copy = driver_units(dut.zq_zpu.value.to_unsigned())
        driven = [name for name, code in codes.items() if code and name != replica]
        if copy and replica != "pull_down":
            driven.append("pull-up copy")
        if driven:
            raise LogicError(f"replicas {driven} driven while zq_sel selects {replica}")
        return replica, codes[replica], copy, int(dut.zq_swap.value)

    def _service(self):
        snapshot = self.dut.snapshot.value.to_unsigned()
        cycle = snapshot & 0xFFFF_FFFF
        codes = (snapshot >> 32) & ((1 << 64) - 1)
        count = (snapshot >> 96) & 0xFFFF_FFFF
        history = snapshot >> 128
        woke = cycle + 1
        self.cycle = woke

        if self.replacement is not None:
            self.plant, self.replacement = self.replacement, None
            self.origin = FIRST_EDGE + CYCLE // 2 * self.consumed + TX_LATENCY
            self.pending = []
            self.codes = None
            self.ffe = None

        # new tx cycles of four stream bytes, oldest first
        new = count - self.consumed
        if new > HISTORY:
            raise LogicError(f"{new} tx cycles since the last look, more than {HISTORY} kept")
        fresh = (history & ((1 << (32 * new)) - 1)).to_bytes(4 * HISTORY, "little")
        fresh = np.frombuffer(fresh, dtype="<u4", count=new)[::-1].tolist()
        if self.keep_tx:
            self.tx_cycles += fresh
        self.plant.transmit_streams(fresh)
        self.consumed = count

        thr = tuple((codes >> (6 * s)) & 63 for s in range(4))
        dly = (codes >> 24) & 127
        mode = (codes >> 31) & 3
        ffe = ((codes >> 36) & 31, (codes >> 41) & 127) if self.follow_ffe else None
        self.ready = bool((codes >> 33) & 1)
        self.failed = bool((codes >> 34) & 1)
        if (codes >> 35) & 1:
            raise LogicError("rx_clk ran past the bytes the plant had given it")
        if (self.ready or self.failed) and not self.done.is_set():
            self.done.set()

        # The codes changed at the edge before the snapshot, so every word not yet played is taken back
        if (thr, dly, mode) != self.codes or ffe != self.ffe:
            committed = self.edge(woke + 1)
            for index, (edge_time, _, saved) in enumerate(self.pending):
                if edge_time > committed:
                    self.plant.restore(saved)
                    del self.pending[index:]
                    break
            if ffe != self.ffe:
                self.plant.set_ffe(*ffe)
                self.ffe = ffe
            self.plant.change_codes(self.plant_time(self.edge(cycle)), thr, dly, mode)
            self.codes = (thr, dly, mode)

        base = woke + 1
        first = FIRST_EDGE + CYCLE * base
        self.pending = [entry for entry in self.pending if entry[0] > first]
        horizon = first + CYCLE * SLOTS
        self.plant.advance(self.plant_time(horizon))
        origin = self.origin
        self.pending += [(round(delivery * 1e12) + origin, value, saved)
                         for delivery, value, saved in self.plant.receive(self.plant_time(horizon) + 0.5e-12,
                                                                          saves=True)]
        self.dut.rx_schedule.value = self._schedule(base)
        if self.on_block is not None:
            self.on_block(self)

    def _schedule(self, base):
        """Slot j: delivery count, then (rx_clk edge after the cycle's edge less 1 ps, upper byte, lower
        byte) for each."""
        slots = [0] * SLOTS
        start = FIRST_EDGE + CYCLE * base
        for edge_time, value, _ in self.pending:
            offset = edge_time - start - 1
            slot = offset // CYCLE
            if not 0 <= slot < SLOTS:
                continue
            entry = slots[slot]
            count = entry & 3
            if count == 3:
                raise LogicError("more than three received words in one clk_word cycle")
            slots[slot] = (entry + 1) | (offset - CYCLE * slot) << (2 + 26 * count) | value << (12 + 26 * count)
        packed = base << (SLOT_BITS * SLOTS)
        for index, slot in enumerate(slots):
            if slot:
                packed |= slot << (SLOT_BITS * index)
        return packed

    # APB

    async def write(self, address, value):
        await apb_write(self.dut, address, value)

    async def read(self, address):
        return await apb_read(self.dut, address)

    # training

    async def configure(self, settle=None, dwell=None, lock_dwell=None, final_length=None, timeouts=None,
                        zq_bypass=True, zq_settle=None, slew_limits=None):
        for address, value in ((SETTLE, settle), (DWELL, dwell), (LOCK_DWELL, lock_dwell),
                               (FINAL_LENGTH, final_length), (ZQ_SETTLE, zq_settle)):
            if value is not None:
                await self.write(address, value)
        if slew_limits is not None:
            await self.write(SLEW_LIMITS, sum(int(limit) << (8 * k) for k, limit in enumerate(slew_limits)))
        for step, value in (timeouts or {}).items():
            await self.write(TIMEOUT[step], value)
        await self.write(CTRL, ZQ_BYPASS if zq_bypass else 0)

    async def set_pam3(self, weight, share, on=True, ffe_train=False):
        """PAM3 mode on or off, with its FFE weight in 32nds, mid share in 64ths and FFE training on or off."""
        if not (0 <= weight < ternary.STEPS and 0 <= share <= ternary.SHARE_STEPS):
            raise LogicError(f"FFE weight {weight} or mid share {share} out of range")
        await self.write(PAM3_CTRL, int(on) | FFE_TRAIN * bool(ffe_train) | weight << 8 | share << 16)
        if hasattr(self.plant, "set_driver"):
            self.plant.set_driver(on)

    async def train(self, limit=TRAINING_LIMIT, zq_bypass=True):
        """Start training and wait, at most `limit` word clocks, for READY or FAILED."""
        self.done.clear()
        self.ready = self.failed = False
        self.started_at = self.plant.line_bits
        self.comparisons = []
        await self.write(CTRL, START | (ZQ_BYPASS if zq_bypass else 0))
        # ready and failed of an earlier run reach the snapshot until three clocks after the write
        for _ in range(4):
            await RisingEdge(self.dut.clk_word)
        if not self.problem:
            self.done.clear()
        try:
            await with_timeout(self.done.wait(), limit, "ns")
        except cocotb.triggers.SimTimeoutError:
            raise LogicError(f"training neither READY nor FAILED after {limit} word clocks") from None
        if self.problem:
            raise LogicError(f"plant stopped: {self.problem!r}")
        return await self.result()

    async def result(self):
        status = await self.read(STATUS)
        thr = await self.read(THR_CODES)
        dly = await self.read(DLY_CODE)
        time = await self.read(TRAIN_TIME)
        applied = await self.read(ZQ_APPLIED)
        control = await self.read(PAM3_CTRL)
        pam3_status = await self.read(PAM3_STATUS)
        legs = await self.read(ZQ_LEGS)
        ffe_applied = await self.read(FFE_APPLIED)
        return Trained(ready=(status & 0xF) == READY_STATE and bool(status >> 4 & 1), cause=status >> 8 & 0xF,
                       thr_codes=tuple(thr >> (8 * s) & 63 for s in range(4)), dly_code=dly & 127,
                       training_bits=16 * time, line_slips=len(self.line_slips()), status=status,
                       zpd=applied & 0xFF, zpu=applied >> 8 & 0xFF, ztt=applied >> 16 & 0xFF, slew=applied >> 24 & 3,
                       pam3=bool(control & 1), weight=control >> 8 & 31, share=control >> 16 & 127,
                       pair_phase=pam3_status >> 1 & 1, zpd_leg=legs & 0xFFFF, zpu_leg=legs >> 16,
                       line_invalid_pairs=getattr(self.plant, "invalid_pairs", 0),
                       ffe_train=bool(control & FFE_TRAIN), applied_weight=ffe_applied >> 8 & 31,
                       applied_share=ffe_applied >> 16 & 127)

    async def zq_result(self):
        """Units and boundaries of the last ZQ run, and which replicas it found."""
        units = await self.read(ZQ_UNITS)
        first, second = await self.read(ZQ_BOUNDS_0), await self.read(ZQ_BOUNDS_1)
        status = await self.read(STATUS)
        return {"units": {"pull_up": units & 63, "termination": units >> 16 & 255, "pull_down": units >> 8 & 63,
                          "slew": units >> 24 & 31},
                "boundaries": {"pull_up": (first & 127, first >> 8 & 127),
                               "termination": (first >> 16 & 255, first >> 24 & 255),
                               "pull_down": (second & 127, second >> 8 & 127),
                               "slew": (second >> 16 & 31, second >> 24 & 31)},
                "found": tuple(ZQ_REPLICAS[k] for k in range(4) if status >> (20 + k) & 1)}

    def line_slips(self, after_words=RELOAD_WORDS):
        """Line bits where the transmitted PRBS7 broke off, later than the reload that starts training."""
        return [bit for bit in self.plant.slips if bit > self.started_at + 16 * after_words]

    async def points(self):
        """Scan points of each step in the last run."""
        words = [await self.read(address) for address in POINTS]
        counts = [word >> shift & 0x1FF for word in words for shift in (0, 16)]
        return dict(zip(STEPS, counts))

    async def read_map(self):
        """Margin map: rows threshold code 4 t, columns delay code 8 d, 4-bit counts."""
        cells = [[0] * 16 for _ in range(16)]
        for n in range(32):
            word = await self.read(MAP + 4 * n)
            for j in range(8):
                cells[n // 2][8 * (n % 2) + j] = word >> (4 * j) & 0xF
        return cells

    async def scan_map(self, slicer, zq_bypass=True, polls=SCAN_POLLS, poll=SCAN_POLL):
        """Margin map of one slicer, its scan started and read through the registers."""
        await self.write(CTRL, SCAN_START | slicer << 8 | (ZQ_BYPASS if zq_bypass else 0))
        for _ in range(polls):
            await ClockCycles(self.dut.clk_word, poll)
            status = await self.read(STATUS)
            if status >> 13 & 1 and (status & 0xF) == READY_STATE:
                return await self.read_map()
        raise LogicError(f"the margin scan of slicer {slicer} did not end within {polls * poll} word clocks")

    async def capture_streams(self, cycles_wanted):
        """tx_data of each clk_ser cycle (a, b, a_post and b_post from byte 0 up) in the order they
        leave, from the next block on."""
        self.tx_cycles = []
        self.keep_tx = True
        while len(self.tx_cycles) < cycles_wanted:
            if self.problem:
                raise LogicError(f"plant stopped: {self.problem!r}")
            await self.dut.wake.value_change
        self.keep_tx = False
        return list(self.tx_cycles[:cycles_wanted])

    async def capture_tx(self, bytes_wanted):
        """Stream a's bytes, which carry the bits in NRZ, in the order they leave."""
        return [cycle & 0xFF for cycle in await self.capture_streams(bytes_wanted)]


@cocotb.test()
async def lane_training(dut):
    """Train from reset on the characterisation in LOGICTRAIN_PLANT and write the outcome."""
    options = json.loads(os.environ.get("LOGICTRAIN_OPTIONS", "{}"))
    zq_bypass = options.pop("zq_bypass", True)
    harness = Harness(dut, Characterisation.from_json(os.environ["LOGICTRAIN_PLANT"]),
                      rx_phase=options.pop("rx_phase", 0.0), zq_offset=options.pop("zq_offset", 0.0))
    await harness.start()
    await harness.configure(zq_bypass=zq_bypass, **options)
    trained = await harness.train(zq_bypass=zq_bypass)
    if trained.ready:
        trained.tx_words = await harness.capture_tx(TX_WORDS)
        if not is_prbs7(byte_bits(trained.tx_words)):
            raise LogicError("the tx_data words after READY are not PRBS7")
    Path(os.environ["LOGICTRAIN_RESULT"]).write_text(json.dumps(asdict(trained)) + "\n")


@cocotb.test()
async def training_pam3(dut):
    """Train in PAM3 from reset on the characterisation in LOGICTRAIN_PLANT and write the outcome."""
    options = json.loads(os.environ.get("LOGICTRAIN_OPTIONS", "{}"))
    weight, share = options.pop("weight"), options.pop("share")
    zq_bypass = options.pop("zq_bypass", True)
    ffe_train = options.pop("ffe_train", False)
    harness = Harness(dut, Characterisation.from_json(os.environ["LOGICTRAIN_PLANT"]),
                      rx_phase=options.pop("rx_phase", 0.0), zq_offset=options.pop("zq_offset", 0.0),
                      follow_ffe=ffe_train)
    await harness.start()
    await harness.configure(zq_bypass=zq_bypass, **options)
    await harness.set_pam3(weight, share, ffe_train=ffe_train)
    trained = await harness.train(limit=FFE_TRAINING_LIMIT if ffe_train else TRAINING_LIMIT, zq_bypass=zq_bypass)
    if trained.ready:
        trained.tx_cycles = await harness.capture_streams(TX_WORDS)
        if not is_prbs7(coded_bits(trained.tx_cycles)):
            raise LogicError("the symbols sent after READY are not PRBS7 in 3b2s")
    Path(os.environ["LOGICTRAIN_RESULT"]).write_text(json.dumps(asdict(trained)) + "\n")


def coded_bits(cycles):
    """Bits of tx_data cycles sent in PAM3, decoded from streams a and b in pairs from the first symbol."""
    cycles = np.asarray(cycles, dtype=np.uint32)
    streams = np.unpackbits(cycles.view(np.uint8).reshape(-1, 4), axis=1, bitorder="little")
    bits, _ = ternary.decode(streams[:, 0:8].ravel().astype(np.int8) + streams[:, 8:16].ravel())
    return bits


# building and running

TX_WORDS = 32


def rtl_sources(rtl=RTL):
    sources = sorted(Path(rtl).glob("*.sv"))
    if not any(source.name == "dq_logic.sv" for source in sources):
        raise LogicError(f"no dq_logic.sv in {rtl}")
    return sources


def build(folder, rtl=RTL, runtime_from=None, readable=(), jobs=4):
    """Verilate dq_logic inside dq_bench once into folder; a failed build raises.

    We call Verilator as cocotb's runner does, except that only dq_bench's own signals (and the
    sequencer's signals named in readable) are made public and the model is compiled at -O2, which
    together run the bench about twice as fast. Verilator's own runtime does not depend on the
    design, so a second build can take its objects from runtime_from.
    """
    import cocotb_tools.config

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    control = folder / "public.vlt"
    control.write_text('`verilator_config\npublic_flat_rw -module "dq_bench" -var "*"\n'
                       + "".join(f'public_flat_rd -module "training_sequencer" -var "{name}"\n'
                                 for name in readable))
    libraries = cocotb_tools.config.libs_dir
    verilate = ["verilator", "-cc", "--exe", "-Mdir", str(folder), "--top-module", "dq_bench", "--vpi",
                "--prefix", "Vtop", "-o", "dq_bench",
                "-LDFLAGS", f"-Wl,-rpath,{libraries} -L{libraries} -lcocotbvpi_verilator",
                "--timing", "--no-sched-zero-delay", "-Wno-fatal", "--timescale", "1ps/1ps", f"-GBLOCK={BLOCK}",
                str(cocotb_tools.config.share_dir / "lib" / "verilator" / "verilator.cpp"),
                *map(str, rtl_sources(rtl)), str(BENCH_TOP), str(control)]
    compile_model = ["make", "-j", str(jobs), "-C", str(folder), "-f", "Vtop.mk", "OPT_FAST=-O2"]
    for runtime in sorted(Path(runtime_from).glob("verilated*.o")) if runtime_from else []:
        shutil.copy2(runtime, folder / runtime.name)
        compile_model += ["-o", runtime.name]
    log_path = folder / "build.log"
    with open(log_path, "w") as log:
        for command in (verilate, compile_model):
            try:
                done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, check=False)
            except OSError as error:
                raise LogicError(f"{command[0]} did not run: {error}") from None
            if done.returncode:
                raise LogicError(f"{command[0]} failed with code {done.returncode}; see {log_path}")
    if not (folder / "dq_bench").exists():
        raise LogicError(f"Verilator left no dq_bench in {folder}; see {log_path}")
    return folder


RUNNER = """
import sys
from cocotb_tools.runner import get_runner
get_runner(sys.argv[1]).test(test_module=sys.argv[2], hdl_toplevel=sys.argv[3], testcase=sys.argv[4].split(","),
                             build_dir=sys.argv[5], test_dir=sys.argv[6], results_xml=sys.argv[7],
                             hdl_toplevel_lang="verilog", timescale=("1ps", "1ps"))
"""


def run(build_dir, module, testcases, folder, env=None, simulator="verilator", toplevel="dq_bench",
        limit_seconds=1800, progress=False):
    """Run cocotb tests one after another in one simulation, in a child process.

    The child's output goes to run.log, and with progress its stderr stays the bench's own, so that
    the progress lines of decks that a test runs reach the terminal as they happen.
    Returns {test: (passed, message)}; a test that left no result failed.
    """
    testcases = [testcases] if isinstance(testcases, str) else list(testcases)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    environment = dict(os.environ, **(env or {}))
    environment["PYTHONPATH"] = os.pathsep.join([str(ROOT), str(ROOT / "tests" / "logic"),
                                                 environment.get("PYTHONPATH", "")])
    environment.setdefault("OPENBLAS_NUM_THREADS", "1")
    environment["COCOTB_RANDOM_SEED"] = "1"
    with open(folder / "run.log", "w") as log:
        try:
            subprocess.run([sys.executable, "-c", RUNNER, simulator, module, toplevel, ",".join(testcases),
                            str(Path(build_dir).resolve()), str(folder.resolve()), str(results.resolve())],
                           cwd=folder, env=environment, stdout=log, stderr=None if progress else subprocess.STDOUT,
                           timeout=limit_seconds, check=False)
        except subprocess.TimeoutExpired:
            return {case: (False, f"no result within {limit_seconds} s") for case in testcases}
    return read_results(results, testcases)


def read_results(path, testcases):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        return {case: (False, f"no results ({error})") for case in testcases}
    verdicts = {}
    for testcase in testcases:
        cases = [case for case in root.iter("testcase") if case.get("name") == testcase]
        if len(cases) != 1:
            verdicts[testcase] = (False, f"{len(cases)} results")
            continue
        failure = cases[0].find("failure")
        if failure is None:
            failure = cases[0].find("error")
        if failure is not None:
            verdicts[testcase] = (False, failure.get("message") or "failed")
        elif cases[0].find("skipped") is not None:
            verdicts[testcase] = (False, "skipped")
        else:
            verdicts[testcase] = (True, "passed")
    return verdicts


def train(characterisation, folder, testcase="lane_training", **options):
    """Build dq_logic in folder, train it round a plant of the characterisation, return Trained.

    Training calibrates ZQ on the characterisation's ZQ tables when zq_bypass=False is among
    the options, and otherwise takes the codes held in ZQ_CODES.
    """
    if not options.get("zq_bypass", True) and characterisation.zq is None:
        raise LogicError("ZQ calibration asked for on a characterisation without ZQ tables")
    folder = Path(folder)
    build_dir = folder / "verilator"
    if not (build_dir / "dq_bench").exists():
        build(build_dir)
    plant_file = folder / "plant.json"
    characterisation.to_json(plant_file)
    result = folder / "trained.json"
    result.unlink(missing_ok=True)
    passed, message = run(build_dir, "dilinkscan.logictrain", testcase, folder / "run",
                          env={"LOGICTRAIN_PLANT": str(plant_file.resolve()),
                               "LOGICTRAIN_RESULT": str(result.resolve()),
                               "LOGICTRAIN_OPTIONS": json.dumps(options)})[testcase]
    if not passed or not result.exists():
        raise LogicError(f"training run failed: {message}; see {folder / 'run' / 'run.log'}")
    data = json.loads(result.read_text())
    data["thr_codes"] = tuple(data["thr_codes"])
    return Trained(**data)


def train_pam3(characterisation, folder, weight=None, share=None, **options):
    """Build dq_logic in folder and train it in PAM3 round a plant of the characterisation's pam3 section.

    weight (in 32nds) and share (in 64ths) default to those at which the section's edges were taken. With
    ffe_train=True among the options the logic trains both, on a plant that follows them. Returns
    Trained with its pair phase, leg codes and the tx_data cycles that followed READY.
    """
    section = getattr(characterisation, "pam3", None)
    if section is None:
        raise LogicError(f"the characterisation at {characterisation.corner} holds no pam3 section")
    weight = section.weight if weight is None else weight
    share = section.share if share is None else share
    return train(characterisation, folder, testcase="training_pam3", weight=int(weight), share=int(share),
                 **options)
